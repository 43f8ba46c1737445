Step measure on a known output

.csparam t_before=10u
.csparam t_settled=30u

* Output of 0.9 V that steps at 20 us
.subckt fake_row
Vo4 vo4 0 pwl(0 0.9 20u 0.9 20.1u @after@)
.ends

Xrow fake_row

.control
tran 0.1u @end@
.include benches/step.control
.endc
.end
