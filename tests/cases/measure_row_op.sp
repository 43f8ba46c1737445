Row operating-point measure on known voltages

.subckt fake_slice level=0.4
Vtail tail 0 {level}
.ends

.subckt fake_row
Vo1 vo1 0 @v1@
Vo2 vo2 0 @v2@
Vo3 vo3 0 0.9
Vo4 vo4 0 0.9
Vo5 vo5 0 0.9
Vo6 vo6 0 0.9
Vo7 vo7 0 0.9
Vo8 vo8 0 @v8@
Xslice1 fake_slice level=0.4
Xslice2 fake_slice level=@t2@
Xslice3 fake_slice level=0.4
Xslice4 fake_slice level=0.4
Xslice5 fake_slice level=0.4
Xslice6 fake_slice level=0.4
Xslice7 fake_slice level=@t7@
Xslice8 fake_slice level=0.4
.ends

Xrow fake_row

.control
op
.include benches/row_op.control
.endc
.end
