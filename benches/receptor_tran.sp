receptor step and retention

* RESET, ADAPT, step, GAP, HOLD, sleep and wake times
.param t_boost=50u t_adapt=200u t_step=280u t_gap=330u t_hold=331u t_sleep=340u t_wake=540u t_end=640u
.param edge=5n

* supply and photocurrent with a +10% step
Vdda vdda 0 {vdd}
Iph pd 0 pwl(0 1n {t_step} 1n {t_step+1u} 1.1n)

* sleep lines
Vsleep sleep_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Rsleep sleep_drive sleep 1k
Vsleep_n sleep_n_drive 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+edge} 0 {t_wake} 0 {t_wake+edge} {vdd})
Rsleep_n sleep_n_drive sleep_n 1k

* load bias, boosted in RESET, off in sleep
* End the boost long before RESET ends: vf must re-adapt at 9 nA, or ADAPT starts with vo 0.35 V low.
Iload vbp 0 pwl(0 54n {t_boost} 54n {t_boost+edge} 9n {t_sleep} 9n {t_sleep+edge} 0 {t_wake} 0 {t_wake+edge} 9n)
* 1/16: same as the load
Xload_master_1 master_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_master_2 vbp vbp master_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5: pulls vbp to vdda in sleep
Xload_off vbp sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias from a stack of the cascode and amplifier sizes, off in sleep
Icascode vdda vcas pwl(0 9n {t_sleep} 9n {t_sleep+edge} 0 {t_wake} 0 {t_wake+edge} 9n)
* 1/2: same as the cascode
Xcascode_master vcas vcas stack 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/9: same as the amplifier
Xamplifier_master stack stack 0 0 sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5: pulls vcas to vssa in sleep
Xcascode_off vcas sleep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch controls
Vsb sb_drive 0 pwl(0 {vdd} {t_gap} {vdd} {t_gap+edge} 0)
Rsb sb_drive sb 1k
Vsb_n sb_n_drive 0 pwl(0 0 {t_gap} 0 {t_gap+edge} {vdd})
Rsb_n sb_n_drive sb_n 1k
Vsc sc_drive 0 pwl(0 {vdd} {t_adapt} {vdd} {t_adapt+edge} 0 {t_hold} 0 {t_hold+edge} {vdd})
Rsc sc_drive sc 1k

Xdut pd vo sb sb_n sc vbp vcas 0 vdda vdda 0 receptor

* four focus-slice input gates
* 2/2: the slice's input size
Xgate_1 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_2 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_3 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_4 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Itail tail 0 pwl(0 0.4u {t_sleep} 0.4u {t_sleep+edge} 0 {t_wake} 0 {t_wake+edge} 0.4u)
Rtail tail 0 100meg

* Set gmin to 1e-15: the default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save vo xdut.vf pd
tran 10n 640u 0 200n

* step response
meas tran vo_before_step find v(vo) at=279.9u
meas tran vo_peak max v(vo) from=280u to=320u
let dv_step_mv = 1000 * (vo_peak - vo_before_step)

* charge that S_b leaves on vf, from C1 and C2 across the sb edge
* Take the window before sc rises: its kick on vo would read as charge on vf.
meas tran vo_before_gap find v(vo) at=329.9u
meas tran vf_before_gap find v(xdut.vf) at=329.9u
meas tran vo_after_gap find v(vo) at=330.9u
meas tran vf_after_gap find v(xdut.vf) at=330.9u
let q_inject_fc = 1000 * (1.1 * (vf_after_gap - vf_before_gap) - 0.1 * (vo_after_gap - vo_before_gap))
meas tran vo_held find v(vo) at=339.9u

* retention through sleep
meas tran vo_woken find v(vo) at=639.9u
let dv_retention_mv = 1000 * (vo_woken - vo_held)

* settling after wake, to 1 mV of the final value
let deviation = abs(v(vo) - vo_woken)
meas tran t_last when deviation=1m cross=last
let t_settle_us = 1e6 * (t_last - 540u)

echo "dv_step_mv = $&dv_step_mv"
echo "q_inject_fc = $&q_inject_fc"
echo "dv_retention_mv = $&dv_retention_mv"
echo "t_settle_us = $&t_settle_us"
.endc
.end
