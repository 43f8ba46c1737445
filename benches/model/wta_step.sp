Two winner-take-all cells under slow ramps and fast steps of their row currents

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Row currents around i_row
* 0 to 400 us: A ramps from 0.8 to 1.25 i_row against B at i_row
* 400 to 800 us: B ramps the same way against A at i_row
* 900 us: A steps from 0.5 to 2 i_row, and at 950 us back, so B wins
.param i_row=0.5u edge=10n

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls, awake
Vsleep sleep 0 0
Vboost boost 0 0
Vsb sb 0 0
Vsc sc 0 {vdd}

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen

* Row currents from the summers, sensed on their way in
Ia vdda in_a_source pwl(0 {0.8*i_row} 400u {1.25*i_row} {400u+edge} {i_row} 850u {i_row} {850u+edge} {0.5*i_row}
+ 900u {0.5*i_row} {900u+edge} {2*i_row} 950u {2*i_row} {950u+edge} {0.5*i_row})
Va in_a_source in_a 0
Ib vdda in_b_source pwl(0 {i_row} 400u {i_row} {400u+edge} {0.8*i_row} 800u {1.25*i_row} {800u+edge} {i_row})
Vb in_b_source in_b 0

Xcell_a in_a vc win_a sleep vbn_wta vdda 0 wta_cell
Xcell_b in_b vc win_b sleep vbn_wta vdda 0 wta_cell

* Common node current I_C and wire
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvc vc 0 30f
Cwin_a win_a 0 5f
Cwin_b win_b 0 5f

.control
set num_threads=1
save v(win_a) v(win_b) i(va) i(vb)
tran 10n 1000u 0 100n
set wr_singlescale
set wr_vecnames
wrdata wta_step.txt v(win_a) v(win_b) i(va) i(vb)
.endc
.end
