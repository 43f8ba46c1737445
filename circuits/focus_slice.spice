* Focus slice

.subckt focus_slice vl vc vr bus1 bus2 vtail vrp vrn awake vdda vssa

* Neighbour and centre inputs
* Use lvt inputs: nfet_01v8 at 2/2 leaves the tail only 60 mV at the fast corner with 0.55 V inputs.
* 2/2 lvt: weak inversion, area for matching
Xleft x vl tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/2 lvt: same as the left neighbour
Xright x vr tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/2 lvt: centre, twice against the two neighbours
Xcentre_a mirror vc tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcentre_b mirror vc tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input dummies
* In sleep the cut tail floats up to the inputs, the input channels empty and each floating
* vo is lifted by about 20 mV for every input it drives. Each dummy forms a channel in sleep,
* when awake falls under its drain and source, and pulls its input back down by as much.
* 1/0.4 lvt: trimmed on the row float at three corners, 2/0.4 for the two centre inputs
Xleft_dummy awake vl awake vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xright_dummy awake vr awake vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcentre_dummy awake vc awake vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail
* 8/2: wide for a low saturation voltage under 0.55 V inputs
* Cut the tail at its drain in sleep, so the held vtail line sees no source move
* 1/0.5: a drop of millivolts at 0.4 uA
Xtail_cut tail awake tail_drain vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail tail_drain vtail vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror load
* 8/2: wide so the diode sits near the rest of x, area for matching
Xdiode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/2: same as the diode
Xload x mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Class-AB rectifier
* 1/1 lvt: low Vsg keeps vrp above ground at the slow corner
Xrectify_p bus1 vrp x vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 lvt: low Vgs keeps vrn below the slow supply
Xrectify_n bus2 vrn x vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends focus_slice
