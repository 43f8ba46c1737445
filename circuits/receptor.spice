* adaptive photoreceptor

.subckt receptor pd vo sb sb_n sc vbp vcas asleep awake vdda vssa

* photodiode
* One 3 x 3 um kit unit, the device and size that Magic extracts from the drawn unit.
* Two units do not fit the 30 um pixel pitch with their deep n-well spacing.
Xdiode vssa pd sky130_fd_pr__model__parasitic__diode_ps2dn area=9

* feedback and amplifier
* two 2/16 in series: four times the area of 1/16 for the row offset, at no cost to the loop,
* because the gates are on vf; lvt keeps vo under 1.1 V at the slow corner
Xfeedback_1 vdda vf feedback_mid vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedback_2 feedback_mid vf pd vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/9: long for matching, keeps vo high
Xamplifier x pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/2: long for output resistance
Xcascode vo vcas cascode_source vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two 2/16 in series: large for matching of the 9 nA load, the gates are on the held vbp line
Xload_1 load_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_2 load_out vbp load_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down cuts
* Cut the load at its drain, so the load sources stay at vdda and the held vbp line sees none move.
* Cut the amplifier at its drain, not its foot: a cut foot rises 0.33 V in sleep and kicks pd
* 50 mV low at wake-up, while the drain falls only to the amplifier's own source.
* 0.42/1: long, so each leaks well under 10 pA into vo at the fast corner
Xload_cut vo asleep load_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_cut cascode_source awake x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Amplifier dummy
* The amplifier sits at zero drain voltage in sleep, so its channel holds more charge than in
* saturation, and at wake-up that charge kicks pd 33 mV high at the fast corner. A gate of the same
* kind on pd whose channel forms as asleep falls takes the same charge back.
* 1/2: the size that cancels the kick at all three corners (retention, schematic)
Xamplifier_dummy asleep pd asleep vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitor C2
* 6.9 x 6.9 um: 100 fF unit
Xc2 vf vo sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* capacitor C1 from eleven units of C2
* A gain of 12/kappa keeps the step 3 mV inside its limits at every corner with the
* drawn slice's extra capacitance on vf, and the focus signal above the row offset.
Xc1_0 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_1 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_2 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_3 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_4 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_5 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_6 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_7 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_8 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_9 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xc1_10 vf vssa sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* adaptive element
* Keep the drain area: without it ngspice drops the drain-to-well junction that adapts one way.
* 0.42/4: long for slow adaptation
Xelement a a vo vo sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* T-switch
* S_b and its dummy are pfets in an n-well on vdda, so every diffusion on vf is p+ and leaks into vf.
* An nfet switch of the same size took 266 fA out of vf at ff and 70 C.
* 0.84/0.35: twice the dummy, lvt to conduct at the slow corner against its body effect
Xswitch_b a sb_n vf vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.42/0.35: half of switch_b, cancels its channel charge
* Draw each diffusion 1.6 um long (0.68 um2), so the p+ on vf balances the smallest n+ diode below.
Xdummy vf sb vf vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.68 as=0.68 pd=4.04 ps=4.04
* 0.74/0.35: balances the charge of each ADAPT against the drift of a still scene (many_frames,
* schematic, with the earlier estimate of the residual light)
* Switch_c leaves part of its channel on node a as sc falls, and a hands it to vf when ADAPT
* begins. This dummy opens as sb rises, an inverter delay before switch_b closes on sb_n, so its
* holes refill a first. It closes again as sb falls, an inverter delay before switch_b opens.
Xdummy_a a sb a vdda sky130_fd_pr__pfet_01v8_lvt w=0.74 l=0.35 ad=0.21 as=0.21 pd=2.06 ps=2.06
* 0.42/0.35: minimum, lvt to conduct at the slow corner
Xswitch_c vo sc a vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Leakage cancellation
* 0.29 x 0.29 um of n+, the smallest contacted diffusion. It takes 108 fA out of vf at ff and 70 C
* against 108 fA in from the p+ of switch_b and the dummy, and less than the p+ gives at tt and slow.
Xleak_cancel vssa vf sky130_fd_pr__diode_pw2nd_05v5 area=0.0841 perim=1.16

.ends receptor
