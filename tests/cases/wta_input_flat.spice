* flat row slice with its devices renumbered
.subckt row_slice pd1 win vc vssa
X7 sml vc vssa vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 mirror sml vc vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X31 sml vc vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
.subckt other sml vc vssa
X5 sml vc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
