Two receptor loops through a sleep and its wake-up, with a known amplifier pole

* The model's receptor loop in SPICE, each state on a 1 F capacitor: the pd node n relaxes towards
* the target less the output with the input pole a while awake and kappa a while asleep, and the
* output v integrates n with the amplifier pole b while awake. The bright pixel has a = 4e5 per
* second and a 12 mV target, the dark one a = 2e5 and -9 mV. The targets appear at 50 us in sleep,
* and the wake-up is at 60 us, so the pd nodes hold 1 - exp(-kappa a 10 us) of them.
.param b=@b@ kappa=0.75 t_sleep=10u t_pattern=50u t_wake=60u edge=1n vdd=1.8
Vsleep sleep 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Vawake awake 0 pwl(0 1 {t_sleep} 1 {t_sleep+edge} 0 {t_wake} 0 {t_wake+edge} 1)
Vlight light 0 pwl(0 0 {t_pattern} 0 {t_pattern+edge} 1)

Bn1 0 n1 i = 4e5 * (0.012 * v(light) - v(v1) - v(n1)) * (v(awake) + kappa * (1 - v(awake)))
Cn1 n1 0 1
Bv1 0 v1 i = b * v(n1) * v(awake)
Cv1 v1 0 1
Bn2 0 n2 i = 2e5 * (-0.009 * v(light) - v(v2) - v(n2)) * (v(awake) + kappa * (1 - v(awake)))
Cn2 n2 0 1
Bv2 0 v2 i = b * v(n2) * v(awake)
Cv2 v2 0 1

* Outputs on a common level
Bbright bright 0 v = 0.9 + v(v1)
Bdark dark 0 v = 0.9 + v(v2)
.ic v(n1)=0 v(v1)=0 v(n2)=0 v(v2)=0

.control
set num_threads=1
tran 10n @end@ 0 10n
set wr_singlescale
set wr_vecnames
wrdata @table@ v(sleep) v(bright) v(dark)
.endc
.end
