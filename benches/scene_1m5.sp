Whole channel on the 1.5 m scene

.include $ROOT/tests/cases/scene_1m5.spice
.include $ROOT/benches/scene.spice
.end
