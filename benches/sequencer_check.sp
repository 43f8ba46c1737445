sequencer check

.include $ROOT/benches/sequencer.spice

* Supplies
vddd vddd 0 {vddd}
vssd vssd 0 0

* Digital clock, reset through a source impedance
vctl clock_control 0 0
aclock clock_control clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180 rise_delay=100p fall_delay=100p
vrst rst_src 0 pwl 0 0 2.5u 0 2.51u {vddd}
rrst rst_src rst_n 1k
crst rst_n 0 20f

* Winner word
* Row 4 (win3) holds from before the first WAKE (225.5 to 257.5 us) until after its latch.
* Rows 4 and 6 (win3, win5) hold together across the whole second WAKE (291.5 to 323.5 us).
.param t_one_hot=215u t_off=262u t_two_hot=281u t_two_off=328u
vwin3 win3_src 0 pwl 0 0 {t_one_hot} 0 {t_one_hot+20n} {vddd} {t_off} {vddd} {t_off+20n} 0
+ {t_two_hot} 0 {t_two_hot+20n} {vddd} {t_two_off} {vddd} {t_two_off+20n} 0
vwin5 win5_src 0 pwl 0 0 {t_two_hot} 0 {t_two_hot+20n} {vddd} {t_two_off} {vddd} {t_two_off+20n} 0
rwin3 win3_src win3 10k
rwin5 win5_src win5 10k
cwin3 win3 0 20f
cwin5 win5 0 20f
rwin0 win0 0 10k
rwin1 win1 0 10k
rwin2 win2 0 10k
rwin4 win4 0 10k
rwin6 win6 0 10k
rwin7 win7 0 10k

* Sequencer with shortened SLEEP and ADAPT
xseq clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd sequencer_short

* Switch and bias loads of the analog top
csleep sleep 0 200f
csb sb 0 200f
cboost boost 0 50f
csc sc 0 200f

.control
set num_threads=1
save v(rst_n) v(vddd) v(sleep) v(boost) v(sb) v(sc) v(valid) v(miss)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 10n 350u

* Find the frame edges
meas tran vd find v(vddd) at=10u
let half = vd / 2
meas tran t_reset_end when v(sb)=$&half fall=1
meas tran t_boost_end when v(boost)=$&half fall=1
meas tran t_wake1 when v(sleep)=$&half fall=1
meas tran t_wake2 when v(sleep)=$&half fall=2
meas tran t_wake3 when v(sleep)=$&half fall=3
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_miss when v(miss)=$&half rise=1

* Report RESET and boost
meas tran boost_start find v(boost) at=50u
let reset_end_us = t_reset_end * 1e6
let boost_end_us = t_boost_end * 1e6
let boost_lead_us = (t_reset_end - t_boost_end) * 1e6
let boost_high = boost_start gt half
echo "reset_end_us = $&reset_end_us"
echo "boost_high = $&boost_high"
echo "boost_end_us = $&boost_end_us"
echo "boost_lead_us = $&boost_lead_us"

* Report WAKE and frame lengths
let wake_us = (t_valid - t_wake1) * 1e6
let wake_miss_us = (t_miss - t_wake2) * 1e6
let frame_adapt_us = (t_wake2 - t_wake1) * 1e6
let frame_plain_us = (t_wake3 - t_wake2) * 1e6
echo "wake_us = $&wake_us"
echo "wake_miss_us = $&wake_miss_us"
echo "frame_adapt_us = $&frame_adapt_us"
echo "frame_plain_us = $&frame_plain_us"

* Read the code and flags after each latch
let code_low = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half)
let code_word = code_low + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
let valid_bit = v(valid) gt half
let miss_bit = v(miss) gt half
let t_read1 = t_valid + 1.5u
let t_read2 = t_miss + 1.5u
meas tran code find code_word at=$&t_read1
meas tran miss_with_valid find miss_bit at=$&t_read1
meas tran code_after_miss find code_word at=$&t_read2
meas tran valid_after_miss find valid_bit at=$&t_read2

* Sample sleep, sb and sc in each state
let state_word = 100 * (v(sleep) gt half) + 10 * (v(sb) gt half) + (v(sc) gt half)
let t_reset = 100u
let t_sleep = t_wake1 - 5u
let t_wake = t_wake1 + 2u
let t_latch = t_valid + 0.5u
let t_gap_in = t_valid + 1.5u
let t_adapt = t_valid + 5u
let t_gap_out = t_valid + 12.5u
let t_hold = t_valid + 13.5u
let t_plain_hold = t_miss + 1.5u
let t_plain_sleep = t_miss + 2.5u
meas tran state_reset find state_word at=$&t_reset
meas tran state_sleep find state_word at=$&t_sleep
meas tran state_wake find state_word at=$&t_wake
meas tran state_latch find state_word at=$&t_latch
meas tran state_gap_in find state_word at=$&t_gap_in
meas tran state_adapt find state_word at=$&t_adapt
meas tran state_gap_out find state_word at=$&t_gap_out
meas tran state_hold find state_word at=$&t_hold
meas tran state_plain_hold find state_word at=$&t_plain_hold
meas tran state_plain_sleep find state_word at=$&t_plain_sleep

* Check sb and sc are never high together after RESET
* The window opens 5 ns after the fall of sb, once its buffer has pulled the 200 fF load down.
let overlap = v(sb) * v(sc) / vd
let t_after_reset = t_reset_end + 5n
meas tran overlap_v max overlap from=$&t_after_reset to=350u
let overlap_mv = overlap_v * 1e3
echo "overlap_mv = $&overlap_mv"
.endc
.end
