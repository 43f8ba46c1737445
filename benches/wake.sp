Whole channel wake-up on the 3 m scene at 1 nA

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/channel.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(sb) v(sc) v(valid) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
tran 50n 276u
write wake.raw v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(sleep) v(sb) v(sc)

* Find the first wake
meas tran vd find v(vddd) at=1u
let half = vd / 2
meas tran t_wake when v(sleep)=$&half fall=1
meas tran t_asleep when v(sleep)=$&half rise=2

* Time the last sample before the next sleep at which the word is not row 4 alone
let wrong = (v(win0) gt half) + (v(win1) gt half) + (v(win2) gt half) + (v(win3) lt half)
let wrong = wrong + (v(win4) gt half) + (v(win5) gt half) + (v(win6) gt half) + (v(win7) gt half)
let awake = (time ge t_wake) * (time lt t_asleep)
let t_last = vecmax(time * (wrong gt 0) * awake)
let t_valid_us = (t_last - t_wake) * 1e6
let settled = t_last lt t_asleep - 1u
echo "t_valid_us = $&t_valid_us"
echo "settled = $&settled"

* Time the valid flag, or give the run length if it never rises
let flagged = v(valid) gt half
let t_end = time[length(time) - 1]
let t_flag = vecmin(time * flagged + t_end * (flagged eq 0))
let t_code_us = (t_flag - t_wake) * 1e6
echo "t_code_us = $&t_code_us"
.endc
.end
