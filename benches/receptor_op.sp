receptor operating point

* supply and photocurrent
Vdda vdda 0 {vdd}
Iph pd 0 dc 0.1n

* load bias from a master of the load's size
Iload vbp 0 9n
* 1/16: same as the load
Xload_master_1 master_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_master_2 vbp vbp master_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias from a stack of the cascode and amplifier sizes
Icascode vdda vcas 9n
* 1/2: same as the cascode
Xcascode_master vcas vcas stack 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/9: same as the amplifier
Xamplifier_master stack stack 0 0 sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET controls
* Close both switches: the adapted state has vo = vf, which an ADAPT op point loses to gmin leakage.
Vsb sb_drive 0 {vdd}
Rsb sb_drive sb 1k
Vsb_n sb_n_drive 0 0
Rsb_n sb_n_drive sb_n 1k
Vsc sc_drive 0 {vdd}
Rsc sc_drive sc 1k

Xdut pd vo sb sb_n sc vbp vcas 0 vdda vdda 0 receptor

* four focus-slice input gates
* 2/2: the slice's input size
Xgate_1 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_2 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_3 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgate_4 vdda vo tail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Itail tail 0 0.4u

.control
set num_threads=1

* lowest photocurrent
op
let vo_low = v(vo)
let x_low = v(xdut.x)
let tail_low = v(tail)

* highest photocurrent
alter iph dc=5n
op
let vo_high = v(vo)
let x_high = v(xdut.x)
let tail_high = v(tail)

* take the lower and higher of each pair
let vo_min_mv = 500 * (op1.vo_low + vo_high - abs(op1.vo_low - vo_high))
let vo_max_mv = 500 * (op1.vo_low + vo_high + abs(op1.vo_low - vo_high))
let headroom_low = op1.vo_low - op1.x_low
let headroom_high = vo_high - x_high
let cascode_headroom_mv = 500 * (headroom_low + headroom_high - abs(headroom_low - headroom_high))
let tail_min_mv = 500 * (op1.tail_low + tail_high - abs(op1.tail_low - tail_high))
echo "vo_min_mv = $&vo_min_mv"
echo "vo_max_mv = $&vo_max_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"
echo "tail_min_mv = $&tail_min_mv"
print op1.v(pd) op1.v(xdut.vf) op1.v(vcas) op1.v(xdut.x) v(pd)
.endc
.end
