Supply measure on known currents

* Sleep from 5 us to 25 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 0 5u 0 5.01u 1.8 25u 1.8 25.01u 0)

* VDDA loaded with 45 uA awake and 0.1 uA asleep
Vdda vdda 0 1.8
Iload vdda 0 pwl(0 45u 5u 45u 5.01u 0.1u 25u 0.1u 25.01u 45u)

* IBIAS of 1 uA into 0.7 V
Vbench vbench 0 1.8
Ibias vbench ibias 1u
Rpin ibias 0 700k

.control
tran 0.1u 60u
.include benches/supply.control
.endc
.end
