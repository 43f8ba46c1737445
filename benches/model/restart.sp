Bias generator wake-up with the array's line loads and two focus slices

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/array_load.spice
.include $ROOT/benches/model/line_load.spice

* Awake, then the full SLEEP of 200 us, then 40 us of WAKE
.param t_sleep=20u t_wake=220u t_end=260u edge=1n

* Receptor rest level and the sharp row's half-Laplacian, from the receptor fit
.param vo_rest=@vo_rest@ half_laplacian=@half_laplacian@

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls, awake in HOLD
Vsleep sleep_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Rsleep sleep_drive sleep 1k
Vboost boost 0 0
Vsb sb 0 0
Vsc sc 0 {vdd}

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen

* Line loads of the eight rows
Xbias_load1 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load2 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load3 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load4 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load5 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load6 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load7 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xbias_load8 vbp vcas vrn vrp vref1 vref2 vbn_wta sleep vdda 0 row_bias_load
Xline_load1 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load2 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load3 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load4 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load5 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load6 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load7 vtail vtp vtn vfp vfn vdda 0 row_line_load
Xline_load8 vtail vtp vtn vfp vfn vdda 0 row_line_load

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vc vc 0 0.3

* Slice inputs of a bright and a dark pixel of the sharp row, held through sleep
Vbright bright 0 {vo_rest+half_laplacian/2}
Vdark dark 0 {vo_rest-half_laplacian/2}
Xslice_bright dark bright dark bus1 bus2 vtail vrp vrn vdda 0 focus_slice
Xslice_dark bright dark bright bus1 bus2 vtail vrp vrn vdda 0 focus_slice

* Buses held at their references, as the clamps do, with the bus currents sensed
* The buses follow the reference lines through voltage followers, so the slices' current never loads the string.
Ebus1 bus1_held 0 vref1 0 1
Vbus1 bus1_held bus1 0
Ebus2 bus2_held 0 vref2 0 1
Vbus2 bus2_held bus2 0

.option gmin=1e-15

.control
set num_threads=1
save v(sleep) i(vbus1) i(vbus2) v(vtail) v(vrn) v(vrp)
tran 10n 260u 0 100n
let slice_current = i(vbus2) - i(vbus1)
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(sleep) slice_current i(vbus1) i(vbus2) v(vtail) v(vrn) v(vrp)
.endc
.end
