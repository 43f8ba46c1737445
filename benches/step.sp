Row slice receptor step

.include $ROOT/benches/step_body.spice

.control
set num_threads=1
save xrow.vo4
tran 20n $&t_end 0 200n

.include $ROOT/benches/step.control

.endc
.end
