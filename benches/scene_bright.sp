Whole channel on the 3 m scene at a 4.5 nA background

.include $ROOT/tests/cases/scene_bright.spice
.include $ROOT/benches/scene.spice
.end
