Two row slices through the full SLEEP and its wake-up, with the array's loads

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/bus_clamp.spice
.include $ROOT/circuits/row_summer.spice
.include $ROOT/benches/model/row_load.spice
* Wiring of the load rows, which the model bench copies from the drawn row slice
.include @tracks@

* Sequencer times of the whole-channel wake-up: RESET with its boost, HOLD, SLEEP from 204.5 us
* to 404.5 us, then WAKE and the latch; the bar pattern appears in SLEEP at 210 us
.param t_boost=53.5u t_hold=203.5u t_sleep=204.5u t_wake=404.5u edge=1n
.param t_light=2u t_lit=3u t_pattern=210u t_shown=211u

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls
Vsleep sleep_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0)
Rsb sb_drive sb 1k
Vsc sc_drive 0 {vdd}
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
* The sharp row of the 3 m scene and a row without contrast, each on its own winner-take-all node
* Each cell wins alone, so its input device carries the whole row current.
Xsharp pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice
Xflat flat1 flat2 flat3 flat4 flat5 flat6 flat7 flat8 win_flat vc_flat sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Loads of the other six rows, their slices on the flat row's mean output, their cells on one node
* The mean level is a bench stimulus for the lumped rows, whose own receptors are only loads here,
* so it stands for receptor outputs of the array, not for a part of the channel.
Bvo vo_load 0 v=(v(xflat.vo1)+v(xflat.vo2)+v(xflat.vo3)+v(xflat.vo4)+v(xflat.vo5)+v(xflat.vo6)+v(xflat.vo7)+v(xflat.vo8))/8
Xload3 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load
Xload4 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load
Xload5 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load
Xload6 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load
Xload7 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load
Xload8 vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda 0 row_array_load

* Common node currents I_C and wires
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic3 vc_flat vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic4 vc_flat vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic5 vc_load vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic6 vc_load vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvc vc 0 30f
Cvc_flat vc_flat 0 30f
Cvc_load vc_load 0 30f
Cwin win 0 5f
Cwin_flat win_flat 0 5f

* Photocurrents, lit from dark, and the sharp row patterned in SLEEP
Iflat1 flat1 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat2 flat2 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat3 flat3 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat4 flat4 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat5 flat5 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat6 flat6 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat7 flat7 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
Iflat8 flat8 0 pwl(0 0 {t_light} 0 {t_lit} 1n)
I1 pd1 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern1@)
I2 pd2 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern2@)
I3 pd3 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern3@)
I4 pd4 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern4@)
I5 pd5 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern5@)
I6 pd6 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern6@)
I7 pd7 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern7@)
I8 pd8 0 pwl(0 0 {t_light} 0 {t_lit} 1n {t_pattern} 1n {t_shown} @pattern8@)

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save v(sleep) xsharp.vo1 xsharp.vo2 xsharp.vo3 xsharp.vo4 xsharp.vo5 xsharp.vo6 xsharp.vo7 xsharp.vo8 xflat.vo1 xflat.vo2 xflat.vo3 xflat.vo4 xflat.vo5 xflat.vo6 xflat.vo7 xflat.vo8 @sharp_current@ @flat_current@
+ v(vtail) v(vtp) v(vtn) v(vfp) v(vfn) v(vrn) v(vrp) v(vref1) v(vref2)
* A 250 ns step cap, as in the whole-channel wake-up
tran 10n 444.5u 0 250n
let sharp_current = @sharp_current@
let flat_current = @flat_current@
set wr_singlescale
set wr_vecnames
wrdata row_wake.txt v(sleep) xsharp.vo1 xsharp.vo2 xsharp.vo3 xsharp.vo4 xsharp.vo5 xsharp.vo6 xsharp.vo7 xsharp.vo8 xflat.vo1 xflat.vo2 xflat.vo3 xflat.vo4 xflat.vo5 xflat.vo6 xflat.vo7 xflat.vo8 sharp_current flat_current
+ v(vtail) v(vtp) v(vtn) v(vfp) v(vfn) v(vrn) v(vrp) v(vref1) v(vref2)
.endc
.end
