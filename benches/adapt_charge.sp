Row slice shift of the held receptors and a still object's decay in each ADAPT

.include $ROOT/circuits/row_slice.spice

.include $ROOT/benches/adapt_body.spice

.control
set num_threads=1
save xrow.vo1 xrow.vo2 xrow.vo3 xrow.vo4 xrow.vo5 xrow.vo6 xrow.vo7 xrow.vo8
tran 20n $&t_end 0 1u

.include $ROOT/benches/adapt_charge.control

.endc
.end
