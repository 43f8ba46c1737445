* Row slice with known wiring capacitors on its winner-take-all cell and row current node

.subckt row_slice pd1 win vc sleep vref1 vdda vssa
Cw1 sml vssa 2f
Cw2 sml vref1 3f
Cw3 sml xsummer_drain 0.5f
Cw4 xwta_mirror vdda 9f
Cw5 win copy1 1.5f
Cw6 vc vssa 1f
Cw7 bus1 bus2 7f
Cw8 xwta_compare xwta_mirror 2.5f
.ends row_slice
