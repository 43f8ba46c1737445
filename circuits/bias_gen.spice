* jesrange bias generator

.subckt bias_gen ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa

* Control inverters
* minimum logic devices, pfet twice the nfet
Xsleep_p sleep_n sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep_n sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sb_n drives the charge-injection dummies of 64 receptors, about 60 fF: 4 times minimum
Xsbn_p sb_n sb vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
Xsbn_n sb_n sb vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* IBIAS master
* IBIAS stays in its master through sleep, so the pin voltage never moves and the vbp
* sink keeps its current. Only the vbn_wta line is cut and grounded.
* master: two 1/4 units at 0.5 uA, the unit of the wta threshold and of I_C
Xmaster_1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmaster_2 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15 pass: no current, only the gates of the vbn_wta line
Xwta_pass ibias sleep_n vbn_wta vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sinks from the master into the pfet masters
* 1/20: a fifth of a 1/4 unit, 0.1 uA for vtp
Xsink_tp vtp vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8.9: half a 1/4 unit, 0.25 uA for vfp; 8 alone gave 11% more (tt schematic, row_op)
Xsink_fp vfp vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/14: 0.143 of a unit, 72 nA for the eight load units of vbp, on through sleep
Xsink_bp vbp_d ibias vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 1/5.6: 0.71 of a unit, 5 times the vbp sink, on only while boost is high in RESET
Xsink_boost boosted vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=5.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15 switch: small drop against the sink
Xboost_switch vbp_d boost boosted vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Receptor load line vbp
* eight units of the receptor load (two 2/16 in series) at 9 nA each, a diode on vbp_d
* The line holds its voltage on 64 load gates (about 35 pF) through sleep, because 72 nA would need
* over 100 us to bring it back from the rail. The master keeps running on its own node, so vbp_d
* meets the line at the line's value when the pass closes and puts no charge on it.
* Keep the line floating in sleep: it follows the row's load sources down and back up, and a
* master that drives it through sleep turns that return into a kick of about 100 mV.
Xload_1_1 load_1_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_1_2 vbp_d vbp_d load_1_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_2_1 load_2_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_2_2 vbp_d vbp_d load_2_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_3_1 load_3_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_3_2 vbp_d vbp_d load_3_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_4_1 load_4_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_4_2 vbp_d vbp_d load_4_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_5_1 load_5_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_5_2 vbp_d vbp_d load_5_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_6_1 load_6_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_6_2 vbp_d vbp_d load_6_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_7_1 load_7_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_7_2 vbp_d vbp_d load_7_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_8_1 load_8_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_8_2 vbp_d vbp_d load_8_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/0.15 nfet pass: vbp stays under 1.1 V at every corner
Xhold_bp vbp_d sleep_n vbp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cascode line vcas
* one unit of the load master: 9 nA into the stack, on through sleep
* vcas is held through sleep like vbp, and its master runs on vcas_d.
Xcas_src_1 cas_src_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcas_src_2 vcas_d vbp_d cas_src_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/2 diode over a 1/9 diode: copies of the receptor cascode and amplifier,
* so the amplifier drain sits one saturation voltage above its need
Xcas_top vcas_d vcas_d vamp vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcas_bottom vamp vamp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.15 pfet pass: vcas sits too high for an nfet at the slow corner
Xhold_cas vcas_d sleep vcas vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bus references: 1 uA down a res_high_po string
* four 2/8 units of vfp: 1 uA
Xref_src_1 vref2 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_2 vref2 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_3 vref2 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_4 vref2 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.35 x 301: 0.3 V at 1 uA, vref2 at 1.2 V
Xr_top vref2 xr vssa sky130_fd_pr__res_high_po w=0.35 l=301
* 0.35 x 400: 0.4 V at 1 uA, the slice's rest voltage 0.9 V at xr
Xr_mid xr vref1 vssa sky130_fd_pr__res_high_po w=0.35 l=400
* 0.35 x 502: 0.5 V at 1 uA, vref1 at 0.5 V
Xr_bottom vref1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=502

* Rectifier replicas at the rest voltage xr, 9 nA at nine times the width
* of the slice device: the same current density as 1 nA in the slice
Xrn_src_1 rn_src_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrn_src_2 vrn_d vbp_d rn_src_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18/1 lvt: nine 2/1 rectifier nfets
Xreplica_n vrn_d vrn xr vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* vrn and vrp are held through sleep like vbp: their 9 nA masters would need 100 us to restore them.
* Their masters' drains still fall in sleep, because xr dies with the bus references, and the
* lines dip by up to 0.7 V for the first 20 us of WAKE while xr returns (fast, wake_held).
* 0.42/0.15 pfet pass: vrn sits near 1.3 V, too high for an nfet at the slow corner
Xhold_rn vrn_d sleep vrn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/9 unit of the amplifier diode: 9 nA out of the pfet replica
Xrp_sink vrp_d vamp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9/1 lvt: nine 1/1 rectifier pfets
Xreplica_p vrp_d vrp xr vdda sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 0.42/0.15 nfet pass: vrp sits near 0.5 V
Xhold_rp vrp_d sleep_n vrp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp and slice masters
* 2/4 master of the clamp OTA pfet tails, 0.1 uA
Xtp vtp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/8 master of the bus1 floor, 0.25 uA
Xfp vfp vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/4 unit of vtp: 0.1 uA into the nfet tail master
Xtn_src vtn vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/4 master of the clamp OTA nfet tails
Xtn vtn vtn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/8 unit of vfp: 0.25 uA into the bus2 floor master
Xfn_src vfn vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/8 master of the bus2 floor
Xfn vfn vfn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four 2/4 units of vtp: 0.4 uA into the slice tail master
Xtail_src_1 vtail_d vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_2 vtail_d vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_3 vtail_d vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_4 vtail_d vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/2 master of the slice tails
Xtail vtail_d vtail_d vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vtail is held through sleep like vbp, and each slice cuts its own tail
* 0.42/0.15 nfet pass: vtail sits near 0.5 V
Xhold_tail vtail_d sleep_n vtail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down: the remaining lines to their off rail in sleep
* 0.42/0.15 minimum devices: the lines carry no current once their sources are off
Xoff_wta vbn_wta sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_tp vtp sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_fp vfp sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_tn vtn sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_fn vfn sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_ref2 vref2 sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_ref1 vref1 sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias_gen
