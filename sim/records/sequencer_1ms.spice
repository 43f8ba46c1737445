* jesrange sequencer with a 1 ms SLEEP

.include $ROOT/benches/sequencer.spice

* Sequencer with SLEEP of 1000 cycles for the sleep-length record
.subckt sequencer_1ms clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jesrange_seq_1ms.vvp"] delay=200n
artl [clk d_rst_n d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0]
+ [d_sleep d_boost d_sb d_sc d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_miss] rtl
xpins rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
+ d_rst_n d_win0 d_win1 d_win2 d_win3 d_win4 d_win5 d_win6 d_win7
+ d_sleep d_boost d_sb d_sc d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_miss sequencer_pins
.ends
