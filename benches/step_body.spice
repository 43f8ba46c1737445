* Row slice receptor step bench body

.include $ROOT/circuits/row_slice.spice
.include $ROOT/circuits/bias_gen.spice

* Sequencer times on its 1 MHz clock, and the step on pixel 4
* Step well after HOLD begins: the outputs take about 60 us to settle from the switch edges on the extracted slice.
.param t_boost=50u t_hold=200u t_gap_in=230u t_adapt=231u t_gap_out=281u t_hold_again=282u
.param t_step=400u t_settled=450u t_end=452u
.param edge=1n iph=1n
.csparam t_before={t_step-0.1u}
.csparam t_settled={t_settled}
.csparam t_end={t_end}
.csparam t_step={t_step}

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls
Vsleep sleep_drive 0 0
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0 {t_adapt} 0 {t_adapt+edge} {vdd} {t_gap_out} {vdd} {t_gap_out+edge} 0)
Rsb sb_drive sb 1k
Vsc sc_drive 0 pwl(0 {vdd} {t_gap_in} {vdd} {t_gap_in+edge} 0 {t_hold_again} 0 {t_hold_again+edge} {vdd})
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Photocurrents, +10% on pixel 4
I1 pd1 0 {iph}
I2 pd2 0 {iph}
I3 pd3 0 {iph}
I4 pd4 0 pwl(0 {iph} {t_step} {iph} {t_step+1u} {1.1*iph})
I5 pd5 0 {iph}
I6 pd6 0 {iph}
I7 pd7 0 {iph}
I8 pd8 0 {iph}

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15
