Whole channel wake-up with the full SLEEP on the 3 m scene at 1 nA

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/channel_full.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(valid) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
* Stop 45 us after the wake: the latch at 32 us and the 40 us limit are both inside.
* A 250 ns step cap keeps the run under 3 CPU-minutes.
tran 50n 450u 0 250n

let right_bit = 3
.include $ROOT/benches/wake.control
.endc
.end
