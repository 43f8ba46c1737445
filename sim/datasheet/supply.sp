Datasheet plot of the supply current awake and asleep

.include $ROOT/benches/channel.spice
.include $ROOT/benches/background.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(ibias) i(vdda) i(vbench)
* A 250 ns step cap keeps the run under 3 CPU-minutes.
tran 50n 258u 0 250n

* Print the currents as the supply bench does
let t_sleep = -1
.include $ROOT/benches/supply.control

* Average the current over each clock cycle, from 10 us before sleep
* The current of the ideal supply swings from one time point to the next, so only its cycle averages are drawn.
* Sum the trapezoids by hand, because a meas in the loop would print every cycle into the log.
if t_sleep > 10u
  let last = length(time) - 1
  let supply_current = -i(vdda)
  let gap = time[1, last] - time[0, last - 1]
  let segment_current = 0.5 * (supply_current[1, last] + supply_current[0, last - 1])
  let segment_time = 0.5 * (time[1, last] + time[0, last - 1])
  let cycles = floor((time[last] - t_sleep + 10u) / 1u)
  let t_us = vector(cycles)
  let vdda_current = vector(cycles)
  let cycle = 0
  while cycle < cycles
    let t_from = t_sleep - 10u + cycle * 1u
    let inside = (segment_time ge t_from) * (segment_time lt t_from + 1u)
    let t_us[cycle] = 1e6 * (t_from + 0.5u - t_sleep)
    let vdda_current[cycle] = 1e6 * mean(segment_current * gap * inside) / mean(gap * inside)
    let cycle = cycle + 1
  end

  * Draw one frame on a log scale
  set gnuplot_terminal=png/quit
  gnuplot supply vdda_current vs t_us ylog title 'Supply current through one frame, 1 nA on every pixel' xlabel 'time from the rise of sleep (us)' ylabel 'VDDA current, 1 us average (uA)'
end
.endc
.end
