receptor loop gain

.param iph=1n

* supply and photocurrent
Vdda vdda 0 {vdd}
Iph pd 0 dc {iph}

* load bias from a master of the load's size
Iload vbp 0 9n
* two 2/16 in series: same as the load
Xload_master_1 master_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_master_2 vbp vbp master_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias from a stack of the cascode and amplifier sizes
Icascode vdda vcas 9n
* 1/2: same as the cascode
Xcascode_master vcas vcas stack 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/9: same as the amplifier
Xamplifier_master stack stack 0 0 sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ADAPT controls
Vsb sb_drive 0 {vdd}
Rsb sb_drive sb 1k
Vsb_n sb_n_drive 0 0
Rsb_n sb_n_drive sb_n 1k
Vsc sc_drive 0 0
Rsc sc_drive sc 1k

Xdut pd vo sb sb_n sc vbp vcas 0 vdda vdda 0 receptor

* four focus-slice input gates
* 2/2: the slice's input size
Xgate_1 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_2 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_3 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_4 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the tail still in AC: in the slice the other inputs pin it, so each gate sees its full Cgs.
Itail tail 0 0.4u
Ctail tail 0 10p

* drive pd through a huge capacitor, keeping the DC point
Vinject inject 0 dc 0 ac 1
Cinject inject pd 1

* adapted DC point
* Short vo to vf at DC alone: in ADAPT the element's drop is set by gmin leakage, not by adaptation.
Ladapted vo xdut.vf 1e12

* AC ground for vo in the reference run
Cbreak vo 0 1e-21

.control
set num_threads=1
op

* admittance at pd with the loop closed
ac dec 40 1 1g
let y_closed = -vinject#branch

* admittance at pd with vo held, the loop open
alter cbreak 1
ac dec 40 1 1g
let y_open = -vinject#branch

* Blackman: Y_closed = Y_open (1 + T)
let loop = ac1.y_closed / y_open - 1
let loop_mag = mag(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph at=ugf
let pm = 180 + ph_ugf
let ugf_khz = ugf / 1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
.endc
.end
