Row offset arithmetic on known currents

V1 node 0 1
R1 node 0 1k

.control
op
let uniform_a = @uniform_a@
let uniform_b = @uniform_b@
let current_a = @current_a@
let current_b = @current_b@
.include benches/row_offset.control
.endc
.end
