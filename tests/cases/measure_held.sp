Held-value measure on known lines and outputs

* Supplies and sleep: asleep from 5 us, awake at 10 us, read at 41 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0)

* Outputs of 0.9 V that move at 20 us, two of them by more than the rest
.subckt fake_row second=0.901 seventh=0.899
Vo1 vo1 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo2 vo2 0 pwl(0 0.9 20u 0.9 20.1u {second})
Vo3 vo3 0 pwl(0 0.9 20u 0.9 20.1u 0.899)
Vo4 vo4 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo5 vo5 0 pwl(0 0.9 20u 0.9 20.1u 0.899)
Vo6 vo6 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo7 vo7 0 pwl(0 0.9 20u 0.9 20.1u {seventh})
Vo8 vo8 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
.ends

* Bias lines: vbp 3 mV up, vcas 2 mV down, vrn and vrp unchanged
.subckt fake_top
Vbp vbp 0 pwl(0 1.0 20u 1.0 20.1u 1.003)
Vcas vcas 0 pwl(0 0.95 20u 0.95 20.1u 0.948)
Vrn vrn 0 1.3
Vrp vrp 0 0.5
Xrow1 fake_row
Xrow2 fake_row
Xrow3 fake_row
Xrow4 fake_row second=@v2@
Xrow5 fake_row
Xrow6 fake_row seventh=@v7@
Xrow7 fake_row
Xrow8 fake_row
.ends

Xtop fake_top

.control
tran 0.1u @end@
.include benches/held.control
.endc
.end
