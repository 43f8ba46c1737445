Supply measure on known currents

* Sleep from 5 us to 25 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 0 5u 0 5.01u 1.8 25u 1.8 25.01u 0)

* VDDA loaded with 45 uA awake and 0.1 uA asleep
* The load is 2 uA in the first half of sleep, 80 uA in the first 16 us awake and 90 uA after
* the latch, so an average over the wrong window reads another value.
Vdda vdda 0 1.8
Iload vdda 0 pwl(0 45u 5u 45u 5.01u 2u 14.8u 2u 14.9u 0.1u 25u 0.1u 25.01u 80u 40.8u 80u 40.9u 45u 56.1u 45u 56.2u 90u)

* IBIAS of 1 uA into 0.7 V awake and 0.8 V asleep
Vbench vbench 0 1.8
Ibias vbench ibias 1u
Rpin ibias pin_foot 700k
Vpin pin_foot 0 pwl(0 0 5u 0 5.01u 0.1 25u 0.1 25.01u 0)

.control
tran 0.1u @end@
.include benches/supply.control
.endc
.end
