receptor response to a still object across frames

* RESET, then frames with the short sequencer lengths
.param t_boost=50u t_reset=200u t_frames=201u
.param t_sleep=20u t_wake=32u t_latch=1u t_gap=1u t_adapt=10u t_hold=1u
.param t_frame={t_sleep+t_wake+t_latch+t_gap+t_adapt+t_gap+t_hold}
.param frames=16
.param edge=5n

* offsets in a frame
.param o_gap_in={t_sleep+t_wake+t_latch}
.param o_adapt={o_gap_in+t_gap}
.param o_gap_out={o_adapt+t_adapt}
.param o_hold={o_gap_out+t_gap}

* The object appears in the SLEEP after frame 0 and stays.
.param t_step={t_frames+t_frame+1u}
.param t_end={t_frames+(frames+1)*t_frame+t_sleep+t_wake}
.csparam t_frames={t_frames}
.csparam t_frame={t_frame}
.csparam t_read={t_sleep+t_wake-0.1u}
.csparam frames={frames}
.csparam t_end={t_end}

* receptor with the row's sleep switches and four slice inputs
.subckt pixel pd vo sleep sb sb_n sc vbp vcas vtail vdda
Xsleep_p sleep_n sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep_n sleep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xasleep_p asleep sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xasleep_n asleep sleep_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdut pd vo sb sb_n sc vbp vcas asleep sleep_n vdda 0 receptor
* 2/2 lvt: the slice's input size
Xinput_1 vdda vo tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput_2 vdda vo tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput_3 vdda vo tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput_4 vdda vo tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/2: the slice's tail
Xtail_cut tail sleep_n tail_drain 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail tail_drain vtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* supplies and photocurrents
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u
Iobject_every pd_object_every 0 pwl(0 1n {t_step} 1n {t_step+1u} 1.1n)
Istill_every pd_still_every 0 1n
Iobject_once pd_object_once 0 pwl(0 1n {t_step} 1n {t_step+1u} 1.1n)
Istill_once pd_still_once 0 1n

* sleep and boost
Vsleep sleep_drive 0 pulse(0 {vdd} {t_frames} {edge} {edge} {t_sleep-edge} {t_frame})
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k

* bias lines, held through sleep
* Use the bias generator, which holds vbp and vcas through sleep. Masters that pull them to the rails,
* as in receptor_tran, leave vo 0.45 V low at the end of a 32 us WAKE.
* sb_n of both switch patterns comes from the bench, so the generator's own copy is left open.
Xbias ibias sleep boost sb_every sb_n_bias vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen

* switch controls with ADAPT in every frame
* Give each repeated PWL a point at t_frames: ngspice rejects a repeat time that is not a point.
Vsb_every sb_every_drive 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0 {t_frames} 0
+ {t_frames+o_adapt} 0 {t_frames+o_adapt+edge} {vdd} {t_frames+o_gap_out} {vdd} {t_frames+o_gap_out+edge} 0
+ {t_frames+t_frame} 0) r={t_frames}
Rsb_every sb_every_drive sb_every 1k
Vsb_n_every sb_n_every_drive 0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd} {t_frames} {vdd}
+ {t_frames+o_adapt} {vdd} {t_frames+o_adapt+edge} 0 {t_frames+o_gap_out} 0 {t_frames+o_gap_out+edge} {vdd}
+ {t_frames+t_frame} {vdd}) r={t_frames}
Rsb_n_every sb_n_every_drive sb_n_every 1k
Vsc_every sc_every_drive 0 pwl(0 {vdd} {t_frames} {vdd}
+ {t_frames+o_gap_in} {vdd} {t_frames+o_gap_in+edge} 0 {t_frames+o_hold} 0 {t_frames+o_hold+edge} {vdd}
+ {t_frames+t_frame} {vdd}) r={t_frames}
Rsc_every sc_every_drive sc_every 1k

* switch controls with ADAPT in frame 0 alone
Vsb_once sb_once_drive 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0
+ {t_frames+o_adapt} 0 {t_frames+o_adapt+edge} {vdd} {t_frames+o_gap_out} {vdd} {t_frames+o_gap_out+edge} 0)
Rsb_once sb_once_drive sb_once 1k
Vsb_n_once sb_n_once_drive 0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd}
+ {t_frames+o_adapt} {vdd} {t_frames+o_adapt+edge} 0 {t_frames+o_gap_out} 0 {t_frames+o_gap_out+edge} {vdd})
Rsb_n_once sb_n_once_drive sb_n_once 1k
Vsc_once sc_once_drive 0 pwl(0 {vdd}
+ {t_frames+o_gap_in} {vdd} {t_frames+o_gap_in+edge} 0 {t_frames+o_hold} 0 {t_frames+o_hold+edge} {vdd})
Rsc_once sc_once_drive sc_once 1k

* object and still scene under each pattern
* The still pixels carry the switch kicks and wake settling without the object.
Xobject_every pd_object_every vo_object_every sleep sb_every sb_n_every sc_every vbp vcas vtail vdda pixel
Xstill_every pd_still_every vo_still_every sleep sb_every sb_n_every sc_every vbp vcas vtail vdda pixel
Xobject_once pd_object_once vo_object_once sleep sb_once sb_n_once sc_once vbp vcas vtail vdda pixel
Xstill_once pd_still_once vo_still_once sleep sb_once sb_n_once sc_once vbp vcas vtail vdda pixel

* Set gmin to 1e-15: the default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save vo_object_every vo_still_every vo_object_once vo_still_once
tran 10n $&t_end 0 200n

* read vo at the end of WAKE 0, WAKE 1 and the WAKE after the last ADAPT
let t_before = t_frames + t_read
let t_first = t_frames + t_frame + t_read
let t_last = t_frames + (frames + 1) * t_frame + t_read
meas tran object_every_before find v(vo_object_every) at=$&t_before
meas tran object_every_first find v(vo_object_every) at=$&t_first
meas tran object_every_last find v(vo_object_every) at=$&t_last
meas tran still_every_first find v(vo_still_every) at=$&t_first
meas tran still_every_last find v(vo_still_every) at=$&t_last
meas tran object_once_before find v(vo_object_once) at=$&t_before
meas tran object_once_first find v(vo_object_once) at=$&t_first
meas tran object_once_last find v(vo_object_once) at=$&t_last
meas tran still_once_first find v(vo_still_once) at=$&t_first
meas tran still_once_last find v(vo_still_once) at=$&t_last

* response against the still pixel of the same pattern
* Take the still pixel as the adapted level: switch charge moves both outputs alike in every ADAPT.
let first_mv = 1000 * (object_every_first - still_every_first)
let last_mv = 1000 * (object_every_last - still_every_last)
let kept_pct = 100 * last_mv / first_mv
let loss_pct_per_adapt = 100 * (1 - (last_mv / first_mv)^(1 / frames))
let kept_hold_pct = 100 * (object_once_last - still_once_last) / (object_once_first - still_once_first)

* shifts against the level before the step
let first_raw_mv = 1000 * (object_every_first - object_every_before)
let last_raw_mv = 1000 * (object_every_last - object_every_before)
let last_hold_raw_mv = 1000 * (object_once_last - object_once_before)
let drift_mv = 1000 * (still_every_last - still_every_first)
let drift_hold_mv = 1000 * (still_once_last - still_once_first)

echo "first_mv = $&first_mv"
echo "last_mv = $&last_mv"
echo "kept_pct = $&kept_pct"
echo "loss_pct_per_adapt = $&loss_pct_per_adapt"
echo "kept_hold_pct = $&kept_hold_pct"
echo "first_raw_mv = $&first_raw_mv"
echo "last_raw_mv = $&last_raw_mv"
echo "last_hold_raw_mv = $&last_hold_raw_mv"
echo "drift_mv = $&drift_mv"
echo "drift_hold_mv = $&drift_hold_mv"
.endc
.end
