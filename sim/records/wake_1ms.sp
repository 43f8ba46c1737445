Whole channel wake-up after a 1 ms SLEEP on the 3 m scene at 1 nA

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/channel_body.spice
.include $ROOT/sim/records/sequencer_1ms.spice

Xseq clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd 0 sequencer_1ms

.control
set num_threads=1
save v(vddd) v(sleep) v(valid) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
tran 50n 1250u 0 250n

let right_bit = 3
.include $ROOT/benches/wake.control

.endc
.end
