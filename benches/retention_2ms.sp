Row slice retention through a 2 ms sleep

.param sleep_time=2m
.include $ROOT/benches/retention_body.spice

.end
