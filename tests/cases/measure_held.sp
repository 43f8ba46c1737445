Held-value measure on known lines and outputs

* Supplies and sleep: asleep from 5 us, awake at 10 us, read at 15 us and 41 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0)

* Outputs of 0.9 V that move at 20 us, two of them by more than the rest
* Output 3 floats by drift in sleep and is back by 11 us.
.subckt fake_row second=0.901 seventh=0.899 drift=0.002
Vo1 vo1 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo2 vo2 0 pwl(0 0.9 20u 0.9 20.1u {second})
Vo3 vo3 0 pwl(0 0.9 6u 0.9 7u {0.9+drift} 10.5u {0.9+drift} 11u 0.9 20u 0.9 20.1u 0.899)
Vo4 vo4 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo5 vo5 0 pwl(0 0.9 20u 0.9 20.1u 0.899)
Vo6 vo6 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo7 vo7 0 pwl(0 0.9 20u 0.9 20.1u {seventh})
Vo8 vo8 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
.ends

* Bias lines
* vbp is off by bp_back at 15 us and by bp_latch at 41 us, vtail by tail_back and tail_latch.
* vcas steps 0.2 mV down at 20 us, vtn dips 20 mV in sleep and is back by 11 us.
.subckt fake_top
Vbp vbp 0 pwl(0 1.0 12u 1.0 12.1u {1.0+@bp_back@} 20u {1.0+@bp_back@} 20.1u {1.0+@bp_latch@})
Vcas vcas 0 pwl(0 0.95 20u 0.95 20.1u 0.9498)
Vtail vtail 0 pwl(0 0.5 12u 0.5 12.1u {0.5+@tail_back@} 20u {0.5+@tail_back@} 20.1u {0.5+@tail_latch@})
Vrn vrn 0 1.3
Vrp vrp 0 0.5
Vtp vtp 0 1.2
Vtn @vtn@ 0 pwl(0 0.6 6u 0.6 7u 0.58 10u 0.58 11u 0.6)
Vfp vfp 0 1.3
Vfn vfn 0 0.5
Vref1 vref1 0 0.5
Vref2 vref2 0 1.2
Xrow1 fake_row
Xrow2 fake_row drift=@d2@
Xrow3 fake_row
Xrow4 fake_row second=@v2@
Xrow5 fake_row
Xrow6 fake_row seventh=@v7@
Xrow7 fake_row drift=@d7@
Xrow8 fake_row
.ends

Xtop fake_top

.control
tran 0.1u @end@
.include benches/held.control
.endc
.end
