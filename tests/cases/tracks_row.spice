* Row slice with known wiring capacitors

.subckt row_slice pd1 win vc sleep vtp vtn vtail vdda vssa
Cw1 vtp vtn 21f
Cw2 vtp pd1 3e-15
Cw3 vtn xclamp_tail2 2e-15
Cw4 vtail vssa 4.7e-14
Cw5 vtail vtail 1e-15
Cw6 xslice3_x vtn 5e-15
Cw7 bus2 vo4 2e-15
X1 xclamp_tail2 vtn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4
.ends row_slice
