Drift of held receptors from the leakage of vf

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Adaptation reset until 200 us, then HOLD as in WAKE with uniform 1 nA light
* The loop holds vf where the light puts it, so the charge that leaves vf moves every output
* at its leakage over C2. The first 500 us of HOLD let the loop settle from the switch edges.
.param t_boost=50u t_hold=200u t_end=1.2m edge=1n
.csparam t_early=0.7m
.csparam t_late=1.15m

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls
Vsleep sleep_drive 0 0
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0)
Rsb sb_drive sb 1k
Vsc sc_drive 0 {vdd}
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Uniform light
I1 pd1 0 1n
I2 pd2 0 1n
I3 pd3 0 1n
I4 pd4 0 1n
I5 pd5 0 1n
I6 pd6 0 1n
I7 pd7 0 1n
I8 pd8 0 1n

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6 xrow.vo7 xrow.vo8
tran 100n 1.2m 0 1u

.include $ROOT/benches/model/vf_leak.control

.endc
.end
