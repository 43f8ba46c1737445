* row slice as the schematic's hierarchy
.subckt row_slice pd1 win vc sleep vbn_wta vdda vssa
Xsummer copy1 copy2 sml vref1 vref2 vfp vfn vdda vssa row_summer
Xwta sml vc win sleep vbn_wta vdda vssa wta_cell
.ends row_slice
