Row slice through many frames of a still scene

.include $ROOT/circuits/row_slice.spice
.include $ROOT/benches/array_load.spice
.include $ROOT/tests/cases/frames_still.spice

* Residual photocurrent on the held node and the output, as in the retention bench
.param leak_vf=-424f leak_vo=56f
.csparam v_half={vdd/2}

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Sequencer outputs through their source impedance
Rsleep sleep_drive sleep 1k
Rboost boost_drive boost 1k
Rsb sb_drive sb 1k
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
* Tighten abstol to 1e-15 and reltol to 1e-4. At the defaults each step may leave about 1 pA
* unbalanced on vf, far above its leakage, and the charge of each ADAPT came out 50% off.
.option abstol=1e-15 reltol=1e-4

.control
set num_threads=1
save sleep xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6 xrow.vo7 xrow.vo8
tran 20n $&t_end 0 1u

.include $ROOT/benches/many_frames.control

.endc
.end
