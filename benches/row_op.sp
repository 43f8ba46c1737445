Row slice operating point at uniform light

.include $ROOT/circuits/row_slice.spice
.param iph=1n

* Supplies: VDDA, and the bench's own supply for IBIAS
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls from kit inverters would sit here; the bench holds RESET without boost
Vsleep sleep 0 0
Vboost boost 0 0
Vsb sb 0 {vdd}
Vsc sc 0 {vdd}

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C: two units of the WTA line, as in the analog top
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Uniform photocurrent
I1 pd1 0 {iph}
I2 pd2 0 {iph}
I3 pd3 0 {iph}
I4 pd4 0 {iph}
I5 pd5 0 {iph}
I6 pd6 0 {iph}
I7 pd7 0 {iph}
I8 pd8 0 {iph}

.control
set num_threads=1
op
.include $ROOT/benches/row_op.control
let row_ua = -i(vdda) * 1e6
echo "row_ua = $&row_ua"
.endc
.end
