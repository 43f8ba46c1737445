Row slice retention through a 200 us sleep

.param sleep_time=200u
.include $ROOT/benches/retention_body.spice

.end
