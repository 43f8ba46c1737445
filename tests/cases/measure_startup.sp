Start-up measure on known outputs

.csparam t_end=100u

* Outputs that jump to 0.9 V, two of them later than the rest
.subckt fake_row
Vo1 vo1 0 pwl(0 0 19u 0 20u 0.9)
Vo2 vo2 0 pwl(0 0 19u 0 20u 0.9)
Vo3 vo3 0 pwl(0 0 @t3@ 0 @t3_edge@ 0.9)
Vo4 vo4 0 pwl(0 0 19u 0 20u 0.9)
Vo5 vo5 0 pwl(0 0 19u 0 20u 0.9)
Vo6 vo6 0 pwl(0 0 @t6@ 0 @t6_edge@ 0.9)
Vo7 vo7 0 pwl(0 0 19u 0 20u 0.9)
Vo8 vo8 0 pwl(0 0 19u 0 20u 0.9)
.ends

Xrow fake_row

.control
tran 0.05u @end@
.include benches/startup.control
.endc
.end
