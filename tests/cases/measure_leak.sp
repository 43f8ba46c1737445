Leakage drift measure on known outputs

.csparam t_early=20u
.csparam t_late=@late@

* Eight outputs of 0.9 V that rise at 1, 2, ... 8 V/s times the scale from 10 us
.param scale=@scale@
.subckt fake_row
B1 vo1 0 v = 0.9 + @scale@ * 1 * max(time - 10u, 0)
B2 vo2 0 v = 0.9 + @scale@ * 2 * max(time - 10u, 0)
B3 vo3 0 v = 0.9 + @scale@ * 3 * max(time - 10u, 0)
B4 vo4 0 v = 0.9 + @scale@ * 4 * max(time - 10u, 0)
B5 vo5 0 v = 0.9 + @scale@ * 5 * max(time - 10u, 0)
B6 vo6 0 v = 0.9 + @scale@ * 6 * max(time - 10u, 0)
B7 vo7 0 v = 0.9 + @scale@ * 7 * max(time - 10u, 0)
B8 vo@last@ 0 v = 0.9 + @scale@ * 8 * max(time - 10u, 0)
.ends

Xrow fake_row

.control
tran 0.1u @end@
.include benches/model/vf_leak.control
.endc
.end
