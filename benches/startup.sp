Row slice start-up from a cold supply

.include $ROOT/circuits/row_slice.spice

* Supply ramp, boost window and run length
.param t_ramp=10u t_boost=60u t_end=400u
.param edge=1n iph=1n
.csparam t_end={t_end}

* Supplies
Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
Vbench vbench 0 pwl(0 0 {t_ramp} {vdd})
* IBIAS from a pfet mirror on the bench supply
* Feed IBIAS through a mirror, not a bare current source. The pin takes no current until the supply
* is up, and a bare source then drives it to tens of volts.
Ireference reference 0 pwl(0 0 {t_ramp} 1u)
Xreference reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Controls in RESET, rising with the supply
Vsleep sleep_drive 0 0
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 0 {t_ramp} {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 0 {t_ramp} {vdd})
Rsb sb_drive sb 1k
Vsc sc_drive 0 pwl(0 0 {t_ramp} {vdd})
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Photocurrents, on as the ramp ends
* Switch the light on only as the ramp ends. A photodiode forward-biased by 1 nA before the supply
* is up (pd near -0.29 V) stalls ngspice at the slow corner, at a 2 ps time step in the kit's photodiode model.
I1 pd1 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I2 pd2 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I3 pd3 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I4 pd4 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I5 pd5 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I6 pd6 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I7 pd7 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})
I8 pd8 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} {iph})

.control
set num_threads=1
save xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6 xrow.vo7 xrow.vo8
tran 20n $&t_end 0 200n

.include $ROOT/benches/startup.control

.endc
.end
