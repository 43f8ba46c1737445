* jesrange bias generator

.subckt bias_gen ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa

* Control inverters
* minimum logic devices, pfet twice the nfet
Xsleep_p sleep_n sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep_n sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sb_n drives the charge-injection dummies of 64 receptors, about 60 fF: 4 times minimum
Xsbn_p sb_n sb vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
Xsbn_n sb_n sb vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Lines ready
* The held lines' passes close only once their masters and the rows are back. A 0.8 pF MIM ramp,
* precharged to vdda by sleep, is discharged at wake by a 1/8 sink on IBIAS (about 0.25 uA), so
* ready rises about 3 us after the wake. A second ramp of a tenth of the capacitance raises
* ladder_up once the bus reference ladder is back, 0.3 to 0.8 us after the wake.
* 0.42/0.15 minimum switches
Xramp_pre ramp sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xramp_en ramp sleep_n ramp_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/8: half a 1/4 unit of the master, about 0.25 uA
Xramp_sink ramp_sink ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 x 20 um MIM: about 0.8 pF
Xramp_cap ramp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* minimum gates: ready rises once the ramp is below the threshold, and falls with sleep at once
Xramp_a_p ramp_a ramp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xramp_a_n ramp_a ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xramp_b_p ramp_b ramp_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xramp_b_n ramp_b ramp_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ready = nor(sleep, ramp_b), pfets twice the inverter's for the stack
Xready_p1 ready_s sleep vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xready_p2 ready ramp_b ready_s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xready_n1 ready sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xready_n2 ready ramp_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xready_n_p ready_n ready vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xready_n_n ready_n ready vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The parks of the T passes close only after ready has opened the line side at sleep entry:
* park = nor(sleep_n, ready), park_n its complement; both let go at once at the wake.
Xpark_p1 park_s sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xpark_p2 park ready park_s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xpark_n1 park sleep_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_n2 park ready vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_n_p park_n park vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpark_n_n park_n park vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ladder ready: the same sink style on a 7 x 7 um MIM, about 0.1 pF
* ladder_up rises a few hundred ns after the wake and falls with sleep at once, like ready.
Xearly_pre early sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly_en early sleep_n early_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly_sink early_sink ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xearly_cap early vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xearly_a_p early_a early vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xearly_a_n early_a early vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly_b_p early_b early_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xearly_b_n early_b early_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xladder_up_p1 ladder_s sleep vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xladder_up_p2 ladder_up early_b ladder_s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xladder_up_n1 ladder_up sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xladder_up_n2 ladder_up early_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xladder_n_p ladder_up_n ladder_up vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xladder_n_n ladder_up_n ladder_up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
Xsink_tp vtp_d vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8.9: half a 1/4 unit, 0.25 uA for vfp; 8 alone gave 11% more (tt schematic, row_op)
Xsink_fp vfp_d vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* It closes at ready, once the row's loads are back and the line has returned with them.
Xhold_bp vbp_d ready vbp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
Xhold_cas vcas_d ready_n vcas vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Held lines and their passes
* Every other line is held through sleep too, and every device on it is cut at its drain, so the
* lines keep their charge and return with their loads at wake. A master whose current stops in
* sleep falls to its own rail; its pass is then a T, the master side opened by sleep and the line
* side by ready, with the middle parked on the rail that keeps the line side off, so no master
* leaks into its line in sleep or dumps its restart on it.

* Bus references: 10 uA down a res_high_po string, back in well under 1 us at wake
* forty 2/8 units of vfp: 10 uA, cut at their drain in sleep
* Units of the master's own size: a wider device bins to another threshold.
Xref_src_1 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_2 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_3 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_4 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_5 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_6 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_7 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_8 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_9 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_10 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_11 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_12 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_13 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_14 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_15 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_16 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_17 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_18 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_19 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_20 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_21 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_22 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_23 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_24 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_25 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_26 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_27 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_28 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_29 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_30 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_31 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_32 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_33 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_34 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_35 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_36 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_37 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_38 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_39 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_src_40 ref_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The ladder's units sit on a held line of their own, vlad, with a master of its own like the
* vfp master: on the vfp line they would wait for the clamp floors to return, which wait for
* the ladder, and a shared master would pass the vfp line's return on to the ladder.
* 1/8.9 sink: 0.25 uA like the vfp sink, into a 2/8 diode like the vfp master
Xsink_lad vlad_d vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlad vlad_d vlad_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_lad_m vlad_d sleep_n lad_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_lad_l lad_mid ready vlad vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_lad lad_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/0.15 cut: about 20 mV at 10 uA
Xref_cut ref_src sleep vref2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.35 x 30.1: 0.3 V at 10 uA, vref2 at 1.2 V
* A tenth of the length of the 1 uA string: the heads add about 0.4% to each body.
Xr_top vref2 xr vssa sky130_fd_pr__res_high_po w=0.35 l=30.1
* 0.35 x 40: 0.4 V at 10 uA, the slice's rest voltage 0.9 V at xr
Xr_mid xr vref1 vssa sky130_fd_pr__res_high_po w=0.35 l=40
* 0.35 x 50.2: 0.5 V at 10 uA, vref1 at 0.5 V
Xr_bottom vref1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50.2

* Rectifier replicas at the rest voltage xr, 9 nA at nine times the width
* of the slice device: the same current density as 1 nA in the slice
* Each replica is a diode on its own master node. Their masters die with xr in sleep:
* the nfet replica is cut at its source, so its master rests at vdda and comes down onto
* the returned xr only once the ladder is up (ladder_up); the pfet replica rests at vssa.
Xrn_src_1 rn_src_mid vbp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrn_src_2 vrn_d vbp_d rn_src_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18/1 lvt: nine 2/1 rectifier nfets
Xreplica_n rn_cut vrn_d xr vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 1/0.15 pfet cut at the drain, no drop at 9 nA
* An nfet cut at the source, near 1 V, would not conduct at the slow corner.
Xrn_cut vrn_d ladder_up_n rn_cut vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet T: vrn sits near 1.3 V, too high for an nfet at the slow corner
* Close the rectifier lines' passes at ladder_up, not at ready. The slices' x nodes float to vdda
* in sleep and carry the floating vrn and vrp lines with them, and x comes back only as fast as
* the lines do, so the masters must take the lines early.
Xpass_rn_m vrn_d sleep rn_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_rn_l rn_mid ladder_up_n vrn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_rn rn_mid park vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/9 unit of the amplifier diode: 9 nA out of the pfet replica
Xrp_sink vrp_d vamp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9/1 lvt: nine 1/1 rectifier pfets
Xreplica_p vrp_d vrp_d xr vdda sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* nfet T: vrp sits near 0.5 V
Xpass_rp_m vrp_d sleep_n rp_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_rp_l rp_mid ladder_up vrp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_rp rp_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp and slice masters
* 2/4 master of the clamp OTA pfet tails, 0.1 uA
Xtp vtp_d vtp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_tp_m vtp_d sleep_n tp_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_tp_l tp_mid ready vtp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_tp tp_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/8 master of the bus1 floor, 0.25 uA
Xfp vfp_d vfp_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_fp_m vfp_d sleep_n fp_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_fp_l fp_mid ready vfp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_fp fp_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The nfet masters take their currents from the held vtp and vfp lines, so they are back within
* a few hundred ns of the wake. Each source is cut at its drain in sleep.
* 0.42/0.15 pfet cuts: no drop at these currents
* 2/4 unit of vtp: 0.1 uA into the nfet tail master
Xtn_src tn_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtn_cut tn_src sleep vtn_d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/4 master of the clamp OTA nfet tails
Xtn vtn_d vtn_d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_tn_m vtn_d sleep_n tn_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_tn_l tn_mid ready vtn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_tn tn_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/8 unit of vlad, a copy of vfp: 0.25 uA into the bus2 floor master
* On the vlad line it is back with the ladder, before the vfp line's floors return.
Xfn_src fn_src vlad vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfn_cut fn_src sleep vfn_d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/8 master of the bus2 floor
Xfn vfn_d vfn_d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_fn_m vfn_d sleep_n fn_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_fn_l fn_mid ready vfn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_fn fn_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four 2/4 units of vtp: 0.4 uA into the slice tail master
Xtail_src_1 tail_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_2 tail_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_3 tail_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_src_4 tail_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_cut tail_src sleep vtail_d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 8/2 master of the slice tails
Xtail vtail_d vtail_d vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet T: vtail sits near 0.5 V
Xpass_tail_m vtail_d sleep_n tail_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhold_tail tail_mid ready vtail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_tail tail_mid park_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down: the remaining lines to their off rail in sleep
* 0.42/0.15 minimum devices: the lines carry no current once their sources are off
Xoff_wta vbn_wta sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_ref2 vref2 sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_ref1 vref1 sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias_gen
