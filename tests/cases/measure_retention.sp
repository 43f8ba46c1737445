Retention measure on known outputs

.csparam t_held=10u
.csparam t_woken=30u

* Outputs of 0.9 V that move at 20 us, two of them by more than the rest
.subckt fake_row
Vo1 vo1 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo2 vo2 0 pwl(0 0.9 20u 0.9 20.1u @v2@)
Vo3 vo3 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo4 vo4 0 pwl(0 0.9 20u 0.9 20.1u 0.899)
Vo5 vo5 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
Vo6 vo6 0 pwl(0 0.9 20u 0.9 20.1u 0.899)
Vo7 vo7 0 pwl(0 0.9 20u 0.9 20.1u @v7@)
Vo8 vo8 0 pwl(0 0.9 20u 0.9 20.1u 0.901)
.ends

Xrow fake_row

.control
tran 0.1u @end@
.include benches/retention.control
.endc
.end
