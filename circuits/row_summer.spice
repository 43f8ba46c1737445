* Row summer

.subckt row_summer copy1 copy2 iout vref1 vref2 vfp vfn vdda vssa

* Remove the bus1 floor
* 2/8: matched copy of the clamp's bus1 floor, drain near the 0.5 V of bus1
Xfloor1 copy1 vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1: cascode on vref2, holds copy1 near the bus1 voltage
Xcascode1 sum vref2 copy1 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Remove the bus2 floor
* 2/8: matched copy of the clamp's bus2 floor, drain near the 1.2 V of bus2
Xfloor2 copy2 vfn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 lvt: cascode on vref1, holds copy2 near the bus2 voltage; standard Vt runs out of headroom at the slow corner
Xcascode2 turn vref1 copy2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Turn the bus2 signal around
* 2/8: long mirror for a 1% gain match
Xturn turn turn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xturned turned turn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1: cascode on vref2, holds turned near the diode voltage
Xcascode3 sum vref2 turned vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sum both signals and source the row current
* 8/4 lvt: long mirror for a 1% gain match, low Vsg for the slow supply
Xsum sum sum vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoutput drain sum vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/1 lvt: cascode on vref1, keeps the output current flat over the winner-take-all input range
Xcascode4 iout vref1 drain vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends row_summer
