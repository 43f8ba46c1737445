Many-frames measure on known outputs

.csparam frames=@frames@
.csparam t_read=3u
.csparam v_half=0.9

* A frame every 10 us, asleep for the first 5 us of each
Vsleep sleep 0 pulse(0 1.8 2u 1n 1n 5u 10u)

* Outputs that ramp from 0.9 V and read 0 while asleep, two of them faster than the rest
.subckt fake_row sleep
Bvo1 vo1 0 v = v(sleep) < 0.9 ? 0.9 + 10 * time : 0
Bvo2 vo2 0 v = v(sleep) < 0.9 ? 0.9 + @r2@ * time : 0
Bvo3 vo3 0 v = v(sleep) < 0.9 ? 0.9 - 10 * time : 0
Bvo4 vo4 0 v = v(sleep) < 0.9 ? 0.9 + 5 * time : 0
Bvo5 vo5 0 v = v(sleep) < 0.9 ? 0.9 : 0
Bvo6 vo6 0 v = v(sleep) < 0.9 ? 0.9 + 10 * time : 0
Bvo7 vo7 0 v = v(sleep) < 0.9 ? 0.9 + @r7@ * time : 0
B@vo8@ @vo8@ 0 v = v(sleep) < 0.9 ? 0.9 - 5 * time : 0
.ends

Xrow sleep fake_row

.control
tran 0.1u @end@
.include benches/many_frames.control
.endc
.end
