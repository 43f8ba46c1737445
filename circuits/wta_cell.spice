* Winner-take-all cell
.subckt wta_cell in vc win sleep vbn_wta vdda vssa

* Lazzaro pair
* 2/1 lvt: low Vgs leaves the row summer's output headroom
XM1 in vc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 lvt: same as M1, so vc follows the winner's input
XM2 mirror in vc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy of the winner's current
* 2/2 lvt: long pfet mirror, copy error well below the I_C/2 threshold; a standard-Vt diode
* needs over 1.1 V at the slow corner, which leaves the winner's M2 no drain voltage
XM3 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 compare mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Threshold at I_C/2
* 1/4: one unit of the I_C line, which sinks two units at the common node
XM5 compare vbn_wta vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park the compare node low in sleep, so the inverter draws no crowbar current
* 0.42/0.15: a switch, minimum size
XM12 compare sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Comparator inverter
* 0.42/1: weak, so the slow compare node switches it cleanly
XM6 compare_n compare vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM7 compare_n compare vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Sleep-gated output, win = not (compare_n or sleep)
* 1/0.15 and 2/0.15: minimum length, drives the sequencer's input bridge
XM8 win compare_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 win sleep vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 win compare_n stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 stack sleep vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wta_cell
