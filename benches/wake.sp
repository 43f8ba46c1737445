Whole channel wake-up on the 3 m scene at 1 nA

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/channel.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(valid) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
tran 50n 276u

let right_bit = 3
.include $ROOT/benches/wake.control
.endc
.end
