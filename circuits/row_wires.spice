* Row wire loads

.subckt row_wires pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vo8 bus1 bus2 copy1 copy2 sml vssa

* Photodiode to amplifier gate, about 10 um of metal 1
Cpd1 pd1 vssa 2f
Cpd2 pd2 vssa 2f
Cpd3 pd3 vssa 2f
Cpd4 pd4 vssa 2f
Cpd5 pd5 vssa 2f
Cpd6 pd6 vssa 2f
Cpd7 pd7 vssa 2f
Cpd8 pd8 vssa 2f

* Receptor output to three slices, about 80 um of metal 2
Cvo1 vo1 vssa 8f
Cvo2 vo2 vssa 8f
Cvo3 vo3 vssa 8f
Cvo4 vo4 vssa 8f
Cvo5 vo5 vssa 8f
Cvo6 vo6 vssa 8f
Cvo7 vo7 vssa 8f
Cvo8 vo8 vssa 8f

* Buses along the row, about 280 um of metal 2 with eight taps
Cbus1 bus1 vssa 40f
Cbus2 bus2 vssa 40f

* Clamp copies to the summer, and the summer to the winner-take-all cell
Ccopy1 copy1 vssa 5f
Ccopy2 copy2 vssa 5f
Csml sml vssa 5f

.ends row_wires
