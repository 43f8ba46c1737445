* Row SML against half-Laplacian

* Supply
Vdda vdda 0 {vdd}

* Reference string
* 1 uA into kit poly: 0.5 V, 0.9 V and 1.2 V taps
Iref vdda vref2 1u
Xr_top vref2 xr 0 sky130_fd_pr__res_high_po w=0.35 l=301
Xr_mid xr vref1 0 sky130_fd_pr__res_high_po w=0.35 l=400
Xr_bottom vref1 0 0 sky130_fd_pr__res_high_po w=0.35 l=502

* Rectifier replica
Irn vdda vrn 1n
Xrn vrn vrn xr 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp vrp vrp xr vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Irp vrp 0 1n

* Bias masters
Itail vdda vtail 0.4u
Xtail_master vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Itp vtp 0 0.1u
Xmtp vtp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Itn vdda vtn 0.1u
Xmtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ifp vfp 0 0.25u
Xmfp vfp vfp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ifn vdda vfn 0.25u
Xmfn vfn vfn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Receptor outputs
* Drive the alternating pattern through 100 kohm, as the receptors' output resistance.
Vhigh high 0 0.8
Vlow low 0 0.8
R0 high v0 100k
R1 low v1 100k
R2 high v2 100k
R3 low v3 100k
R4 high v4 100k
R5 low v5 100k
R6 high v6 100k
R7 low v7 100k

* Row of slices
X0 v1 v0 v1 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X1 v0 v1 v2 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X2 v1 v2 v3 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X3 v2 v3 v4 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X4 v3 v4 v5 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X5 v4 v5 v6 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X6 v5 v6 v7 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice
X7 v6 v7 v6 bus1 bus2 vtail vrp vrn vdda vdda 0 focus_slice

* Clamps and summer
Xclamp bus1 bus2 vref1 vref2 copy1 copy2 vtp vtn vfp vfn 0 vdda vdda 0 bus_clamp
Xsummer copy1 copy2 iout vref1 vref2 vfp vfn vdda 0 row_summer

* Winner-take-all input
* 2/1 lvt diode: stand-in for M1 of the wta_cell
Xwta iout iout wta_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense wta_source 0 0

.control
set num_threads=1
set wr_singlescale

* Sweep the half-Laplacian
foreach h 0 5 10 20 36
  let vh = 0.8 + $h/2000
  let vl = 0.8 - $h/2000
  alter vhigh dc = vh
  alter vlow dc = vl
  op
  let sml = i(vsense)*1e6
  echo "sml_{$h}mv_ua = $&sml"
  if $h = 36
    let tailmin = v(x0.tail)
    let vin = v(iout)
    let b1 = v(bus1)
    let b2 = v(bus2)
    echo "wta_input_v = $&vin"
    echo "bus1_v = $&b1"
    echo "bus2_v = $&b2"
  end
end

* Check the tail at the lowest input
alter vhigh dc = 0.55
alter vlow dc = 0.55
op
let tail = v(x0.tail)
echo "tail_v_055 = $&tail"
.endc
.end
