Datasheet plot of the receptor step

.include $ROOT/benches/step_body.spice

.control
set num_threads=1
save xrow.vo3 xrow.vo4
tran 20n $&t_end 0 200n

* Print the step as the step bench does
.include $ROOT/benches/step.control

* Draw both outputs against their level before the step
if vo_before > 0
  let t_us = (time - $&t_step) * 1e6
  meas tran neighbour_before find v(xrow.vo3) at=$&t_before
  let vo4 = 1000 * (v(xrow.vo4) - vo_before)
  let vo3 = 1000 * (v(xrow.vo3) - neighbour_before)
  set gnuplot_terminal=png/quit
  gnuplot step vo4 vo3 vs t_us xlimit -10 50 ylimit -10 60 title 'Receptor step, +10% on pixel 4 at 1 nA' xlabel 'time from the step (us)' ylabel 'change of receptor output (mV)'
end
.endc
.end
