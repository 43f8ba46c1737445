Whole channel on the 3.0 m scene

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/scene.spice
.end
