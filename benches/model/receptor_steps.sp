Receptor steps of the row slice at 0.1, 1 and 5 nA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Adaptation reset until 200 us, then HOLD as in WAKE, and the steps at 330 us
* The 0.1 nA receptors need about 120 us to settle from the switch edges.
.param t_boost=50u t_hold=200u t_step=330u t_end=530u edge=1n step_edge=10n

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

* Photocurrents: a still reference and a 10% step at each level
* Each stepped pixel is read against its still neighbour, which takes out the common drift in HOLD.
I1 pd1 0 0.1n
I2 pd2 0 pwl(0 0.1n {t_step} 0.1n {t_step+step_edge} 0.11n)
I3 pd3 0 1n
I4 pd4 0 pwl(0 1n {t_step} 1n {t_step+step_edge} 1.1n)
I5 pd5 0 5n
I6 pd6 0 pwl(0 5n {t_step} 5n {t_step+step_edge} 5.5n)
I7 pd7 0 1n
I8 pd8 0 1n

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6
tran 10n 530u 0 100n
set wr_singlescale
set wr_vecnames
wrdata receptor_steps.txt xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6
.endc
.end
