* jesrange channel bench body

* Supplies: VDDA, VDDD, and the bench's own supply for IBIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Clock and reset through a source impedance
Vclk clk_src 0 pulse 0 {vddd} 0.5u 2n 2n 498n 1u
Rclk clk_src clk 1k
Cclk clk 0 20f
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
