Row SML of the row slice against bar contrast, adaptation reset held

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls held in RESET with the normal load current
* vf follows vo here, so a photocurrent ratio R gives ut ln(R) / kappa between two outputs.
Vsleep sleep 0 0
Vboost boost 0 0
Vsb sb 0 {vdd}
Vsc sc 0 {vdd}

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen
Xrow pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 win vc sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice

* Common node current I_C
Xic1 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xic2 vc vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin win 0 5f

* Bar pattern on a 1 nA background, bright on the odd columns
I1 pd1 0 1n
I2 pd2 0 1n
I3 pd3 0 1n
I4 pd4 0 1n
I5 pd5 0 1n
I6 pd6 0 1n
I7 pd7 0 1n
I8 pd8 0 1n

.option gmin=1e-15

.control
set num_threads=1

* Sweep the bar contrast from zero
* A contrast of 0.6 puts about 50 mV of half-Laplacian on every slice, past the sharp row's.
foreach contrast 0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6
  let bright = 1e-9 * (1 + $contrast)
  let dark = 1e-9 * (1 - $contrast)
  alter i1 dc = bright
  alter i3 dc = bright
  alter i5 dc = bright
  alter i7 dc = bright
  alter i2 dc = dark
  alter i4 dc = dark
  alter i6 dc = dark
  alter i8 dc = dark
  op
  let current = @row_current@
  echo "sweep_point $contrast $&v(xrow.vo1) $&v(xrow.vo2) $&v(xrow.vo3) $&v(xrow.vo4) $&v(xrow.vo5) $&v(xrow.vo6) $&v(xrow.vo7) $&v(xrow.vo8) $&current"
  destroy all
end
.endc
.end
