* Row slice

.subckt row_slice pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda vssa

* Sleep levels on vdda
* The bias lines are held through sleep, so each receptor and slice is cut by its own switches.
* Drive the pfet cuts from vdda: a sleep level from a lower vddd would leave them leaking.
* minimum inverters, pfet twice the nfet
Xsleep_p sleep_n sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep_n sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xasleep_p asleep sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xasleep_n asleep sleep_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Receptors
Xreceptor1 pd1 vo1 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor2 pd2 vo2 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor3 pd3 vo3 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor4 pd4 vo4 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor5 pd5 vo5 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor6 pd6 vo6 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor7 pd7 vo7 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor
Xreceptor8 pd8 vo8 sb sb_n sc vbp vcas asleep sleep_n vdda vssa receptor

* Focus slices, edge pixels take their one neighbour on both gates
Xslice1 vo2 vo1 vo2 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice2 vo1 vo2 vo3 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice3 vo2 vo3 vo4 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice4 vo3 vo4 vo5 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice5 vo4 vo5 vo6 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice6 vo5 vo6 vo7 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice7 vo6 vo7 vo8 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice8 vo7 vo8 vo7 bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice

* Bus clamps and summer
Xclamp bus1 bus2 vref1 vref2 copy1 copy2 vtp vtn vfp vfn sleep sleep_n vdda vssa bus_clamp
Xsummer copy1 copy2 sml vref1 vref2 vfp vfn vdda vssa row_summer

* Winner-take-all cell
Xwta sml vc win sleep vbn_wta vdda vssa wta_cell


.ends row_slice
