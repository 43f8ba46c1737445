Eight winner-take-all cells under a small lead, slow ramps and fast steps of their row currents

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Wiring of the row current node, which the model bench copies from the drawn row slice
.include @tracks@

* Row currents around i_row, the level of the rows in the first microseconds of WAKE
* All eight cells are on one common node, as in the channel, and six of them, C to H, stay at i_row.
* 0 to 20 us: every row at i_row, so no cell wins
* 20 us: A steps to (1 + lead) i_row, and must charge the other input nodes down with its lead
* 70 us: A falls to 0.5 i_row, so no cell wins again
* 100 us: A ramps from 0.95 to 1.1 i_row by 450 us against B and the rest at i_row
* 450 us: A returns to i_row and B ramps the same way to 800 us, so it must take over from A
* 800 us: A falls to 0.5 i_row and B returns to i_row; at 900 us A steps to 2 i_row, and at 950 us
* A falls back to 0.5 i_row as B steps to 2 i_row
.param i_row=100n lead=0.05 edge=10n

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

* Row currents, sensed on their way into the summer's output cascode
Ia vdda a_source pwl(0 {i_row} 20u {i_row} {20u+edge} {(1+lead)*i_row} 70u {(1+lead)*i_row} {70u+edge} {0.5*i_row}
+ 100u {0.5*i_row} {100u+edge} {0.95*i_row} 450u {1.1*i_row} {450u+edge} {i_row} 800u {i_row} {800u+edge} {0.5*i_row}
+ 900u {0.5*i_row} {900u+edge} {2*i_row} 950u {2*i_row} {950u+edge} {0.5*i_row})
Va a_source a_sense 0
Ib vdda b_source pwl(0 {i_row} 450u {i_row} {450u+edge} {0.95*i_row} 800u {1.1*i_row} {800u+edge} {i_row}
+ 950u {i_row} {950u+edge} {2*i_row})
Vb b_source b_sense 0
Ic vdda c_sense {i_row}
Id vdda d_sense {i_row}
Ie vdda e_sense {i_row}
If vdda f_sense {i_row}
Ig vdda g_sense {i_row}
Ih vdda h_sense {i_row}

* Output cascode of each row summer, as in the row end: 4/1 lvt pfet on vref1
Xcascode_a in_a vref1 a_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_b in_b vref1 b_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_c in_c vref1 c_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_d in_d vref1 d_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_e in_e vref1 e_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_f in_f vref1 f_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_g in_g vref1 g_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_h in_h vref1 h_sense vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xcell_a in_a vc win_a sleep vbn_wta vdda 0 wta_cell
Xcell_b in_b vc win_b sleep vbn_wta vdda 0 wta_cell
Xcell_c in_c vc win_c sleep vbn_wta vdda 0 wta_cell
Xcell_d in_d vc win_d sleep vbn_wta vdda 0 wta_cell
Xcell_e in_e vc win_e sleep vbn_wta vdda 0 wta_cell
Xcell_f in_f vc win_f sleep vbn_wta vdda 0 wta_cell
Xcell_g in_g vc win_g sleep vbn_wta vdda 0 wta_cell
Xcell_h in_h vc win_h sleep vbn_wta vdda 0 wta_cell

* Common node current I_C and wire, as in the analog top
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvc vc 0 30f

* Input bridge of the sequencer on each winner bit, as in the row wake-up
Cwin_a win_a 0 5f
Cwin_b win_b 0 5f
Cwin_c win_c 0 5f
Cwin_d win_d 0 5f
Cwin_e win_e 0 5f
Cwin_f win_f 0 5f
Cwin_g win_g 0 5f
Cwin_h win_h 0 5f

.control
set num_threads=1
save v(win_a) v(win_b) v(win_c) i(va) i(vb)
* A 10 ns step cap: at 50 ns the answer to the lead step reads 20 ns early at tt, at 10 and 2 ns alike
tran 10n 1000u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wta_step.txt v(win_a) v(win_b) v(win_c) i(va) i(vb)
.endc
.end
