* jesrange analog top

.subckt jesrange vdda vssa vddd vssd ibias sleep boost sb sc win0 win1 win2 win3 win4 win5 win6 win7
+ pd_r1_c1 pd_r1_c2 pd_r1_c3 pd_r1_c4 pd_r1_c5 pd_r1_c6 pd_r1_c7 pd_r1_c8
+ pd_r2_c1 pd_r2_c2 pd_r2_c3 pd_r2_c4 pd_r2_c5 pd_r2_c6 pd_r2_c7 pd_r2_c8
+ pd_r3_c1 pd_r3_c2 pd_r3_c3 pd_r3_c4 pd_r3_c5 pd_r3_c6 pd_r3_c7 pd_r3_c8
+ pd_r4_c1 pd_r4_c2 pd_r4_c3 pd_r4_c4 pd_r4_c5 pd_r4_c6 pd_r4_c7 pd_r4_c8
+ pd_r5_c1 pd_r5_c2 pd_r5_c3 pd_r5_c4 pd_r5_c5 pd_r5_c6 pd_r5_c7 pd_r5_c8
+ pd_r6_c1 pd_r6_c2 pd_r6_c3 pd_r6_c4 pd_r6_c5 pd_r6_c6 pd_r6_c7 pd_r6_c8
+ pd_r7_c1 pd_r7_c2 pd_r7_c3 pd_r7_c4 pd_r7_c5 pd_r7_c6 pd_r7_c7 pd_r7_c8
+ pd_r8_c1 pd_r8_c2 pd_r8_c3 pd_r8_c4 pd_r8_c5 pd_r8_c6 pd_r8_c7 pd_r8_c8

* Bias generator
Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa bias_gen

* Rows
Xrow1 pd_r1_c1 pd_r1_c2 pd_r1_c3 pd_r1_c4 pd_r1_c5 pd_r1_c6 pd_r1_c7 pd_r1_c8 win0 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow2 pd_r2_c1 pd_r2_c2 pd_r2_c3 pd_r2_c4 pd_r2_c5 pd_r2_c6 pd_r2_c7 pd_r2_c8 win1 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow3 pd_r3_c1 pd_r3_c2 pd_r3_c3 pd_r3_c4 pd_r3_c5 pd_r3_c6 pd_r3_c7 pd_r3_c8 win2 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow4 pd_r4_c1 pd_r4_c2 pd_r4_c3 pd_r4_c4 pd_r4_c5 pd_r4_c6 pd_r4_c7 pd_r4_c8 win3 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow5 pd_r5_c1 pd_r5_c2 pd_r5_c3 pd_r5_c4 pd_r5_c5 pd_r5_c6 pd_r5_c7 pd_r5_c8 win4 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow6 pd_r6_c1 pd_r6_c2 pd_r6_c3 pd_r6_c4 pd_r6_c5 pd_r6_c6 pd_r6_c7 pd_r6_c8 win5 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow7 pd_r7_c1 pd_r7_c2 pd_r7_c3 pd_r7_c4 pd_r7_c5 pd_r7_c6 pd_r7_c7 pd_r7_c8 win6 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice
Xrow8 pd_r8_c1 pd_r8_c2 pd_r8_c3 pd_r8_c4 pd_r8_c5 pd_r8_c6 pd_r8_c7 pd_r8_c8 win7 vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa row_slice

* Common node current I_C
* two 1/4 units of the WTA line: 1 uA, against the one unit of each cell's I_C/2 threshold
Xcommon_sink_1 vc vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcommon_sink_2 vc vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Common node wire, about 300 um of metal 2 across the rows
Cvc vc vssa 30f

.ends jesrange
