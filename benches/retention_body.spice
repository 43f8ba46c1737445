* Row slice retention through sleep

.include $ROOT/circuits/row_slice.spice
.include $ROOT/benches/array_load.spice

* Sequencer times on its 1 MHz clock
.param t_boost=50u t_hold=200u t_gap_in=230u t_adapt=231u t_gap_out=281u t_hold_again=282u
.param t_sleep=320u t_wake={t_sleep+sleep_time} t_end={t_wake+33u}
.param edge=1n iph=1n
.csparam t_held={t_sleep-0.1u}
* Read at the latch, the end of WAKE
.csparam t_woken={t_wake+31u}
.csparam t_end={t_end}

* Residual photocurrent on the held node and the output
* Lit junctions collect about 28 pA/um2 at 1 nA (140 pA/um2 at 5 nA), and the defaults take 1% of that
* under the metal light shield. On vf the 1.60 um2 of p+ of S_b and its dummy push 0.448 pA in from
* their n-well and the 0.084 um2 n+ diode takes 0.024 pA out, so 0.424 pA flows into vf. On vo two
* diffusions of 0.1 um2 give 56 fA out.
.param leak_vf=-424f leak_vo=56f

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls
Vsleep sleep_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0 {t_adapt} 0 {t_adapt+edge} {vdd} {t_gap_out} {vdd} {t_gap_out+edge} 0)
Rsb sb_drive sb 1k
Vsc sc_drive 0 pwl(0 {vdd} {t_gap_in} {vdd} {t_gap_in+edge} 0 {t_hold_again} 0 {t_hold_again+edge} {vdd})
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Bias line load of the other seven rows
Xload2 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload3 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload4 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload5 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload6 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload7 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xload8 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Photocurrents
I1 pd1 0 {iph}
I2 pd2 0 {iph}
I3 pd3 0 {iph}
I4 pd4 0 {iph}
I5 pd5 0 {iph}
I6 pd6 0 {iph}
I7 pd7 0 {iph}
I8 pd8 0 {iph}

* Residual photocurrents
Ivf1 xrow.xreceptor1.vf 0 {leak_vf}
Ivf2 xrow.xreceptor2.vf 0 {leak_vf}
Ivf3 xrow.xreceptor3.vf 0 {leak_vf}
Ivf4 xrow.xreceptor4.vf 0 {leak_vf}
Ivf5 xrow.xreceptor5.vf 0 {leak_vf}
Ivf6 xrow.xreceptor6.vf 0 {leak_vf}
Ivf7 xrow.xreceptor7.vf 0 {leak_vf}
Ivf8 xrow.xreceptor8.vf 0 {leak_vf}
Ivo1 xrow.vo1 0 {leak_vo}
Ivo2 xrow.vo2 0 {leak_vo}
Ivo3 xrow.vo3 0 {leak_vo}
Ivo4 xrow.vo4 0 {leak_vo}
Ivo5 xrow.vo5 0 {leak_vo}
Ivo6 xrow.vo6 0 {leak_vo}
Ivo7 xrow.vo7 0 {leak_vo}
Ivo8 xrow.vo8 0 {leak_vo}

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6 xrow.vo7 xrow.vo8
tran 20n $&t_end 0 1u

.include $ROOT/benches/retention.control

.endc
