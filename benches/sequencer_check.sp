sequencer check

.include $ROOT/benches/sequencer.spice

* Supplies
vddd vddd 0 {vddd}
vssd vssd 0 0

* Clock and reset through a source impedance
vclk clk_src 0 pulse 0 {vddd} 0.5u 2n 2n 498n 1u
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl 0 0 2.5u 0 2.51u {vddd}
rrst rst_src rst_n 1k
crst rst_n 0 20f

* Winner word
.param t_one_hot=230u t_off=239u t_two_hot=276u t_two_off=285u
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
+ sleep sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd sequencer_short

* Switch and bias loads of the analog top
csleep sleep 0 200f
csb sb 0 200f
csc sc 0 200f

.control
set num_threads=1
save v(clk) v(rst_n) v(vddd) v(sleep) v(sb) v(sc) v(valid) v(miss) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 10n 320u

* Find the frame edges
meas tran vd find v(vddd) at=10u
let half = vd / 2
meas tran t_reset_end when v(sb)=$&half fall=1
meas tran t_wake1 when v(sleep)=$&half fall=1
meas tran t_wake2 when v(sleep)=$&half fall=2
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_miss when v(miss)=$&half rise=1
let t_code_us = (t_valid - t_wake1) * 1e6
echo "t_code_us = $&t_code_us"
let t_wake1_us = t_wake1 * 1e6
let t_wake2_us = t_wake2 * 1e6
echo "t_wake1_us = $&t_wake1_us"
echo "t_wake2_us = $&t_wake2_us"

* Read the code after each latch
let t_read1 = t_valid + 1.5u
let t_read2 = t_miss + 1.5u
let code1_at = 0
let code2_at = 0
let bit = 0
while bit < 8
  meas tran level1 find v(code$&bit) at=$&t_read1
  meas tran level2 find v(code$&bit) at=$&t_read2
  let code1_at = code1_at + (level1 gt half) * 2^bit
  let code2_at = code2_at + (level2 gt half) * 2^bit
  let bit = bit + 1
end
echo "code = $&code1_at"
echo "code_after_miss = $&code2_at"
meas tran valid_level find v(valid) at=$&t_read2
let valid_after_miss = valid_level gt half
echo "valid_after_miss = $&valid_after_miss"

* Sample sleep, sb and sc in each state
let instants = vector(6)
let instants[0] = 100u
let instants[1] = t_wake1 - 5u
let instants[2] = t_wake1 + 2u
let instants[3] = t_valid + 0.5u
let instants[4] = t_valid + 1.5u
let instants[5] = t_valid + 5u
let n = 0
while n < 6
  let at = instants[n]
  meas tran lsleep find v(sleep) at=$&at
  meas tran lsb find v(sb) at=$&at
  meas tran lsc find v(sc) at=$&at
  let state = 100 * (lsleep gt half) + 10 * (lsb gt half) + (lsc gt half)
  echo "state$&n = $&state"
  let n = n + 1
end

* Check sb and sc are never high together after RESET
let overlap = v(sb) * v(sc) / vd
meas tran overlap_v max overlap from=$&t_reset_end+5n to=320u
.endc
.end
