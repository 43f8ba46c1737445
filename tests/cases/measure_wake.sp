Wake measure on a known word

* Sleep: asleep from 5 us, awake at 10 us, asleep again at 60 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 60u 0 60.01u 1.8)

* Row 4 rises at 17 us or before the sleep; row 6 flickers once; valid rises at 42 us, or stays low
Vwin3 win3 0 pwl(0 0 @rise@ 0 @rise_edge@ 1.8)
Vwin5 win5 0 pwl(0 0 @glitch@ 0 @glitch_edge@ 1.8 @glitch_end@ 1.8 @glitch_end_edge@ 0)
Vwin0 win0 0 0
Vwin1 win1 0 0
Vwin2 win2 0 0
Vwin4 win4 0 0
Vwin6 win6 0 0
Vwin7 win7 0 0
Vvalid valid 0 pwl(0 0 42u 0 42.01u @valid_high@)

.control
tran 0.05u @end@
let right_bit = @right@
.include benches/wake.control
.endc
.end
