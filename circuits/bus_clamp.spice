* Bus clamps of one row

.subckt bus_clamp bus1 bus2 vref1 vref2 copy1 copy2 vtp vtn vfp vfn sleep sleep_n vdda vssa

* Bus1 amplifier
* 2/4: one unit of the vtp line, 0.1 uA
Xtail1 tail1_src vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cut the tail at its drain in sleep, so the held vtp line keeps its charge and nothing flows
* 0.42/0.5: a drop of millivolts at 0.1 uA, leaks little with its gate at vdda
Xtail1_cut tail1_src sleep tail1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/4: pfet pair for the 0.5 V input, low gm against the bus device
Xsense1 load1 bus1 tail1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefer1 gate1 vref1 tail1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/4: long mirror load
Xmirror1 load1 load1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout1 gate1 load1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bus1 device and its copy
* 2/8: long for a matched copy, moderate inversion keeps gm above the amplifier's
Xbus1 bus1_d gate1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy1 copy1_d gate1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cut both at their drains in sleep and let gate1 keep its charge. bus1 floats up to vdda in
* sleep through the rectifiers and pulls gate1 up through Cc1, so at wake the bus1 device comes
* back strong and gate1 returns with bus1. A grounded gate1 would have to slew up on the 0.1 uA tail.
* 1/0.15: matched cuts, tens of mV at the largest bus current
Xbus1_cut bus1 sleep_n bus1_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcopy1_cut copy1 sleep_n copy1_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bus1 floor
* 2/8: one unit of the vfp line, 0.25 uA, matched by the summer's copy
Xfloor1 floor1 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cut the floor at its drain in sleep. With the held vfp and vfn lines both floors would
* otherwise pass 0.25 uA from vdda through bus1, the rectifiers and bus2 to vssa.
* 0.42/0.5: a drop of millivolts at 0.25 uA
Xfloor1_cut floor1 sleep bus1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bus1 compensation
* 10/10 MIM: about 200 fF, crossover near gm1/Cc
Xcc1 gate1 null1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.35/100: about 100 kohm, moves the zero of the floor gm into the left half-plane
Xrz1 null1 bus1 vssa sky130_fd_pr__res_high_po w=0.35 l=100

* Bus2 amplifier
* 2/4: one unit of the vtn line, 0.1 uA
Xtail2 tail2_src vtn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/0.5 cut at the tail's drain, as for bus1
Xtail2_cut tail2 sleep_n tail2_src vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/4: nfet pair for the 1.2 V input, low gm against the bus device
Xsense2 load2 bus2 tail2 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefer2 gate2 vref2 tail2 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/2 lvt: mirror load
* Keep this load lvt: a standard pfet takes 1.05 V at the slow corner, puts the sense input in triode and latches the loop.
Xmirror2 load2 load2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout2 gate2 load2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bus2 device and its copy
* 8/2 lvt: strong enough for the 0.3 V of headroom at the slow corner, area for a matched copy
Xbus2 bus2 gate2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcopy2 copy2 gate2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bus2 floor
* 2/8: one unit of the vfn line, 0.25 uA, matched by the summer's copy
Xfloor2 floor2 vfn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 0.42/0.5 cut at the floor's drain, as for bus1
Xfloor2_cut bus2 sleep_n floor2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bus2 compensation
* 10/10 MIM: about 200 fF, crossover near gm1/Cc
Xcc2 gate2 null2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.35/100: about 100 kohm, moves the zero of the floor gm into the left half-plane
Xrz2 null2 bus2 vssa sky130_fd_pr__res_high_po w=0.35 l=100

* Sleep switches
* Pull the bus2 device gate to vdda in sleep. The bus1 devices are cut at their drains instead.
* 0.42/0.15: minimum, pulls only a gate node
Xsleep2 gate2 sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bus_clamp
