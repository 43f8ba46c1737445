Offset between two row slices at equal input

.include $ROOT/circuits/row_slice.spice

* Sequencer times on its 1 MHz clock, scene step and current reading
.param t_boost=50u t_hold=200u t_uniform=209u t_scene=210u t_read=300u t_end=302u
.param edge=1n
.csparam t_uniform={t_uniform}
.csparam t_read={t_read}
.csparam t_end={t_end}

* Row 4 of the 3 m scene: background, then the sharp bar pattern
.param background=1n bright=1.045404n dark=0.9545959n

* Supplies
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 1u

* Controls
Vsleep sleep_drive 0 0
Rsleep sleep_drive sleep 1k
Vboost boost_drive 0 pwl(0 {vdd} {t_boost} {vdd} {t_boost+edge} 0)
Rboost boost_drive boost 1k
Vsb sb_drive 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0)
Rsb sb_drive sb 1k
Vsc sc_drive 0 {vdd}
Rsc sc_drive sc 1k

Xbias ibias sleep boost sb sb_n vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 bias_gen

* Two rows, each with its own common node and I_C, so neither wins against the other
Xrowa pda1 pda2 pda3 pda4 pda5 pda6 pda7 pda8 wina vca sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice
Xica1 vca vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xica2 vca vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwina wina 0 5f

Xrowb pdb1 pdb2 pdb3 pdb4 pdb5 pdb6 pdb7 pdb8 winb vcb sleep sb sb_n sc vbp vcas vtail vrp vrn vref1 vref2 vtp vtn vfp vfn vbn_wta vdda 0 row_slice
Xicb1 vcb vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xicb2 vcb vbn_wta 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwinb winb 0 5f

* Photocurrents, the same on both rows
Ia1 pda1 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ia2 pda2 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ia3 pda3 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ia4 pda4 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ia5 pda5 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ia6 pda6 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ia7 pda7 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ia8 pda8 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ib1 pdb1 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ib2 pdb2 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ib3 pdb3 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ib4 pdb4 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ib5 pdb5 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ib6 pdb6 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})
Ib7 pdb7 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {bright})
Ib8 pdb8 0 pwl(0 {background} {t_scene} {background} {t_scene+1u} {dark})

* Set gmin to 1e-15. The default 1e-12 across each junction on vf leaks about 1 pA, far above the kit's junction leakage.
.option gmin=1e-15

.control
set num_threads=1
* Find M1 of each winner-take-all cell, whose name differs between schematic and extraction
* The names come as a circuit of their own, so return to the bench's circuit, the second loaded.
shell tclsh $ROOT/scripts/wta_input.tcl cells.spice wta_input.control
source wta_input.control
setcirc 2
save $current_a $current_b
tran 20n $&t_end 0 200n

* Read each row current as the drain current of its winner-take-all input device
let uniform_a = -1
let uniform_b = -1
let current_a = -1
let current_b = -1
meas tran uniform_a find $current_a at=$&t_uniform
meas tran uniform_b find $current_b at=$&t_uniform
meas tran current_a find $current_a at=$&t_read
meas tran current_b find $current_b at=$&t_read

.include $ROOT/benches/row_offset.control

.endc
.end
