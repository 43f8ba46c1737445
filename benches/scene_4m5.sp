Whole channel on the 4.5 m scene

.include $ROOT/tests/cases/scene_4m5.spice
.include $ROOT/benches/scene.spice
.end
