* jesrange channel bench without its sequencer

.include $ROOT/circuits/row_slice.spice
.include $ROOT/circuits/jesrange.spice

* KLU: a third faster than the default solver on the whole channel
.option klu

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

* Supplies: VDDA, VDDD, and the bench's own supply for IBIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Clock as a digital source
* An analog clock edge costs some 50 time points a cycle, so the sequencer's clock stays digital.
Vctl clock_control 0 0
aclock clock_control clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180 rise_delay=100p fall_delay=100p

* Reset through a source impedance
Vrst rst_src 0 pwl 0 0 2.5u 0 2.51u {vddd}
Rrst rst_src rst_n 1k
Crst rst_n 0 20f

* Analog top
Xtop vdda 0 vddd 0 ibias sleep boost sb sc win0 win1 win2 win3 win4 win5 win6 win7
+ pd_r1_c1 pd_r1_c2 pd_r1_c3 pd_r1_c4 pd_r1_c5 pd_r1_c6 pd_r1_c7 pd_r1_c8
+ pd_r2_c1 pd_r2_c2 pd_r2_c3 pd_r2_c4 pd_r2_c5 pd_r2_c6 pd_r2_c7 pd_r2_c8
+ pd_r3_c1 pd_r3_c2 pd_r3_c3 pd_r3_c4 pd_r3_c5 pd_r3_c6 pd_r3_c7 pd_r3_c8
+ pd_r4_c1 pd_r4_c2 pd_r4_c3 pd_r4_c4 pd_r4_c5 pd_r4_c6 pd_r4_c7 pd_r4_c8
+ pd_r5_c1 pd_r5_c2 pd_r5_c3 pd_r5_c4 pd_r5_c5 pd_r5_c6 pd_r5_c7 pd_r5_c8
+ pd_r6_c1 pd_r6_c2 pd_r6_c3 pd_r6_c4 pd_r6_c5 pd_r6_c6 pd_r6_c7 pd_r6_c8
+ pd_r7_c1 pd_r7_c2 pd_r7_c3 pd_r7_c4 pd_r7_c5 pd_r7_c6 pd_r7_c7 pd_r7_c8
+ pd_r8_c1 pd_r8_c2 pd_r8_c3 pd_r8_c4 pd_r8_c5 pd_r8_c6 pd_r8_c7 pd_r8_c8 jesrange

* Winner word loads: the synchroniser's first flops and their wires
Cwin0 win0 0 5f
Cwin1 win1 0 5f
Cwin2 win2 0 5f
Cwin3 win3 0 5f
Cwin4 win4 0 5f
Cwin5 win5 0 5f
Cwin6 win6 0 5f
Cwin7 win7 0 5f

* Code and flag loads: the pins of the next block
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f
Ccode7 code7 0 10f
Cvalid valid 0 10f
Cmiss miss 0 10f
