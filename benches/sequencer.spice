* jesrange sequencer harness

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Bridges and pin buffers
.subckt sequencer_pins rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
+ d_rst_n d_win0 d_win1 d_win2 d_win3 d_win4 d_win5 d_win6 d_win7
+ d_sleep d_boost d_sb d_sc d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_miss

* Sense the inputs at half the logic supply; clk is a digital node
ain [%vd(rst_n vssd) %vd(win0 vssd) %vd(win1 vssd) %vd(win2 vssd) %vd(win3 vssd)
+ %vd(win4 vssd) %vd(win5 vssd) %vd(win6 vssd) %vd(win7 vssd)]
+ [d_rst_n d_win0 d_win1 d_win2 d_win3 d_win4 d_win5 d_win6 d_win7] sense
.model sense adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* Drive the outputs
aout [d_sleep d_boost d_sb d_sc d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_miss]
+ [sleep_d boost_d sb_d sc_d code0 code1 code2 code3 code4 code5 code6 code7 valid miss] drive
.model drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=300p t_fall=300p

* Buffer the switch and bias controls
xbuf_sleep sleep_d vssd vssd vddd vddd sleep sky130_fd_sc_hd__buf_2
xbuf_boost boost_d vssd vssd vddd vddd boost sky130_fd_sc_hd__buf_2
xbuf_sb sb_d vssd vssd vddd vddd sb sky130_fd_sc_hd__buf_2
xbuf_sc sc_d vssd vssd vddd vddd sc sky130_fd_sc_hd__buf_2
.ends

* Sequencer with the frame lengths of the architecture
* Let the outputs leave 200 ns after the clock edge: with the extracted row slice ngspice cuts
* a time step back by up to 65 ns, and a shorter delay voids the run with a time reversal.
.subckt sequencer clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jesrange_seq.vvp"] delay=200n
artl [clk d_rst_n d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0]
+ [d_sleep d_boost d_sb d_sc d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_miss] rtl
xpins rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
+ d_rst_n d_win0 d_win1 d_win2 d_win3 d_win4 d_win5 d_win6 d_win7
+ d_sleep d_boost d_sb d_sc d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_miss sequencer_pins
.ends

* Sequencer with SLEEP of 20 cycles and ADAPT of 10 cycles for short benches
.subckt sequencer_short clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jesrange_seq_short.vvp"] delay=200n
artl [clk d_rst_n d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0]
+ [d_sleep d_boost d_sb d_sc d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_miss] rtl
xpins rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd vssd
+ d_rst_n d_win0 d_win1 d_win2 d_win3 d_win4 d_win5 d_win6 d_win7
+ d_sleep d_boost d_sb d_sc d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_miss sequencer_pins
.ends
