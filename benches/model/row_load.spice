* Lumped load of one row on every line, with its own focus slices

.subckt row_array_load vo_load vc_load vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta sleep vdda vssa

* Cut the branches in sleep as the row does
Xsleep_p sleep_n sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep_n sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xasleep_p asleep sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xasleep_n asleep sleep_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Receptor branches: the load and cascode of each receptor, the amplifier as a diode
Xload_1_1 load_1_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_1_2 load_1_out vbp load_1_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_1_cut out_1 asleep load_1_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_1 out_1 vcas cs_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_1 cs_1 sleep_n x_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_1 x_1 x_1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_2_1 load_2_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_2_2 load_2_out vbp load_2_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_2_cut out_2 asleep load_2_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_2 out_2 vcas cs_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_2 cs_2 sleep_n x_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_2 x_2 x_2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_3_1 load_3_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_3_2 load_3_out vbp load_3_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_3_cut out_3 asleep load_3_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_3 out_3 vcas cs_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_3 cs_3 sleep_n x_3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_3 x_3 x_3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_4_1 load_4_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_4_2 load_4_out vbp load_4_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_4_cut out_4 asleep load_4_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_4 out_4 vcas cs_4 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_4 cs_4 sleep_n x_4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_4 x_4 x_4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_5_1 load_5_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_5_2 load_5_out vbp load_5_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_5_cut out_5 asleep load_5_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_5 out_5 vcas cs_5 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_5 cs_5 sleep_n x_5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_5 x_5 x_5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_6_1 load_6_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_6_2 load_6_out vbp load_6_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_6_cut out_6 asleep load_6_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_6 out_6 vcas cs_6 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_6 cs_6 sleep_n x_6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_6 x_6 x_6 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_7_1 load_7_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_7_2 load_7_out vbp load_7_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_7_cut out_7 asleep load_7_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_7 out_7 vcas cs_7 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_7 cs_7 sleep_n x_7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_7 x_7 x_7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_8_1 load_8_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_8_2 load_8_out vbp load_8_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_8_cut out_8 asleep load_8_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcascode_8 out_8 vcas cs_8 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut_8 cs_8 sleep_n x_8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xamplifier_8 x_8 x_8 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Focus slices on the row's common output level
* Keep whole slices here: they kick the held rectifier lines in sleep and at wake-up, which their
* gate capacitance alone does not show.
Xslice_1 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_2 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_3 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_4 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_5 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_6 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_7 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice
Xslice_8 vo_load vo_load vo_load bus1 bus2 vtail vrp vrn sleep_n vdda vssa focus_slice

* Row end: clamps, summer and a winner-take-all cell on the shared load node
* The clamps let the buses float in sleep as in a real row, and their references carry the gates
* of every row end, which set how fast the bus references and the rectifier lines come back.
Xclamp bus1 bus2 vref1 vref2 copy1 copy2 vtp vtn vfp vfn sleep sleep_n vdda vssa bus_clamp
Xsummer copy1 copy2 sml vref1 vref2 vfp vfn vdda vssa row_summer
Xwta sml vc_load win sleep vbn_wta vdda vssa wta_cell
Cwin win vssa 5f

.ends row_array_load
