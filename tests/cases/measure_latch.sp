Latch measure on a known word

* Supplies and sleep: the first wake at 10 us, the second at 70 us
Vddd vddd 0 1.8
Vsleep sleep 0 pwl(0 1.8 10u 1.8 10.01u 0 50u 0 50.01u 1.8 70u 1.8 70.01u 0)

* Code 9 from 42 us, code 5 from 102 us, valid with each
Vcode0 code0 0 pwl(0 0 42u 0 42.01u 1.8)
Vcode1 code1 0 0
Vcode2 code2 0 pwl(0 0 102u 0 102.01u 1.8)
Vcode3 code3 0 pwl(0 0 42u 0 42.01u 1.8 102u 1.8 102.01u 0)
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vvalid valid 0 pwl(0 0 42u 0 42.01u 1.8)
Vmiss miss 0 0
R0 code0 0 1meg

.control
tran 0.1u 120u
let wake_number = @wake@
.include benches/latch.control
.endc
.end
