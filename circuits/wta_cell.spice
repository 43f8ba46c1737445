* Winner-take-all cell
.subckt wta_cell in vc win sleep vbn_wta vdda vssa

* Lazzaro pair
* 2/1 lvt: low Vgs leaves the row summer's output headroom
Xinput in vc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 lvt: same as the input, so vc follows the winner's input
Xcommon mirror in vc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy of the winner's current
* 2/2 lvt: long pfet mirror, copy error well below the I_C/2 threshold; a standard-Vt diode
* needs over 1.1 V at the slow corner, which leaves the winner's common device no drain voltage
Xmirror_diode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirror_copy compare mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Threshold at I_C/2
* 1/4: one unit of the I_C line, which sinks two units at the common node
Xthreshold compare vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park the compare node low in sleep, so the inverter draws no crowbar current
* 0.42/0.15: a switch, minimum size
Xpark compare sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Comparator inverter
* 0.42/1: weak, so the slow compare node switches it cleanly
Xinvert_n compare_n compare vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
Xinvert_p compare_n compare vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Sleep-gated output, win = not (compare_n or sleep)
* 1/0.15 and 2/0.15: minimum length, drives the sequencer's input bridge
Xout_n win compare_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_sleep_n win sleep vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_p win compare_n stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout_sleep_p stack sleep vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wta_cell
