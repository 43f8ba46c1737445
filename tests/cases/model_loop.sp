Second-order receptor loop with known poles

* a b / (s^2 + a s + a b) from a series R, L and C: a = R / L and b = 1 / (R C)
* a = 4.06e5 and b = 1e5 are the poles of 1 nA (taken at 1.05 nA) on 100 fF at 27 C.
.param a=@a@ b=1e5 amplitude=@amplitude@ t_step=330u edge=10n
Vstep drive 0 pwl(0 0 {t_step} 0 {t_step+edge} 1)
R1 drive middle 1
L1 middle top {1/a}
C1 top 0 {1/b}

* Outputs: a still pixel that drifts, and the stepped one on top of it
Bstill still 0 v = 0.9 + 1e3 * time * 1e-3
Bstepped stepped 0 v = v(still) + amplitude * v(top)

.control
tran 10n @end@ 0 100n
set wr_singlescale
set wr_vecnames
wrdata @table@ v(still) v(stepped)
.endc
.end
