* Row slice through ADAPT cycles with a still object

* RESET, then frames with the short sequencer lengths and ADAPT in every frame
.param t_boost=50u t_reset=200u t_frames=201u
.param t_sleep=20u t_wake=32u t_latch=1u t_gap=1u t_adapt=10u t_hold=1u
.param t_frame={t_sleep+t_wake+t_latch+t_gap+t_adapt+t_gap+t_hold}
.param frames=8
.param edge=5n iph=1n
* The object steps pixel 4 by 10% in the first SLEEP and stays.
.param t_object={t_frames+5u}

* offsets in a frame
.param o_gap_in={t_sleep+t_wake+t_latch}
.param o_adapt={o_gap_in+t_gap}
.param o_gap_out={o_adapt+t_adapt}
.param o_hold={o_gap_out+t_gap}
.param t_end={t_frames+frames*t_frame+t_sleep+t_wake}
.csparam t_first={t_frames+t_sleep+t_wake-0.1u}
.csparam t_middle={t_frames+frames/2*t_frame+t_sleep+t_wake-0.1u}
.csparam t_last={t_frames+frames*t_frame+t_sleep+t_wake-0.1u}
.csparam frames={frames}
.csparam t_end={t_end}

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Sleep and boost
Vsleep sleep_drive 0 pulse(0 {vdd} {t_frames} {edge} {edge} {t_sleep-edge} {t_frame})
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k

* Switch controls
* Give each repeated PWL a point at t_frames: ngspice rejects a repeat time that is not a point.
Vsb sb_drive 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0 {t_frames} 0
+ {t_frames+o_adapt} 0 {t_frames+o_adapt+edge} {vdd} {t_frames+o_gap_out} {vdd} {t_frames+o_gap_out+edge} 0
+ {t_frames+t_frame} 0) r={t_frames}
Rsb sb_drive sb 1k
Vsc sc_drive 0 pwl(0 {vdd} {t_frames} {vdd}
+ {t_frames+o_gap_in} {vdd} {t_frames+o_gap_in+edge} 0 {t_frames+o_hold} 0 {t_frames+o_hold+edge} {vdd}
+ {t_frames+t_frame} {vdd}) r={t_frames}
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Uniform light, and a still object on pixel 4
I1 pd1 0 {iph}
I2 pd2 0 {iph}
I3 pd3 0 {iph}
I4 pd4 0 pwl(0 {iph} {t_object} {iph} {t_object+1u} {1.1*iph})
I5 pd5 0 {iph}
I6 pd6 0 {iph}
I7 pd7 0 {iph}
I8 pd8 0 {iph}

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15
