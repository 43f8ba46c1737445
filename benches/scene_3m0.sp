Whole channel on the 3 m scene

.include $ROOT/circuits/row_slice.spice
.include $ROOT/circuits/jesrange.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel.spice
.include $ROOT/tests/cases/scene_3m0.spice

* KLU: twice as fast as the default solver on the whole channel
.option klu

Xseq clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd 0 sequencer_short

.control
set num_threads=1
save v(vddd) v(sleep) v(sb) v(sc) v(boost) v(xtop.vc) v(xtop.xrow4.sml) v(xtop.xrow3.sml) v(xtop.xrow5.sml) v(xtop.xrow4.vo4) v(xtop.xrow4.vo5) v(xtop.xrow1.sml) v(valid) v(miss) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
tran 50n 264u
rusage totiter traniter tranpoints tranaccept tranrejected time loadtime
write channel.raw
.include $ROOT/benches/latch.control
.endc
.end
