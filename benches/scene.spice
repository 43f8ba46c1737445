* jesrange scene bench body

.include $ROOT/benches/channel.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(valid) v(miss) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* A 250 ns step cap keeps the run under 3 CPU-minutes; the clock still sets a point every 0.5 us.
tran 50n 264u 0 250n
let wake_number = 1
.include $ROOT/benches/latch.control
.endc
