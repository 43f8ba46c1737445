* row slice without a winner-take-all input
.subckt row_slice pd1 win vc vssa
X7 sml vc vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
