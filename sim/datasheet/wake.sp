Datasheet plot of the whole channel wake-up

.include $ROOT/tests/cases/scene_3m0.spice
.include $ROOT/benches/channel_full.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(valid) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
+ xtop.xrow3.vo1 xtop.xrow4.vo1 xtop.xrow4.vo2
* A 250 ns step cap keeps the run under 3 CPU-minutes.
tran 50n 450u 0 250n

* Print the wake-up as the wake bench does
let right_bit = 3
.include $ROOT/benches/wake.control

* Gather the winner bits of the wrong rows into one trace
let other_win = v(win0)
foreach bit 1 2 4 5 6 7
  let other_win = other_win + (v(win{$bit}) - other_win) * (v(win{$bit}) gt other_win)
end

* Draw the first wake
if t_wake > 0
  let t_us = 1e6 * (time - t_wake)
  let vo_r4_c1 = v(xtop.xrow4.vo1)
  let vo_r4_c2 = v(xtop.xrow4.vo2)
  let vo_r3_c1 = v(xtop.xrow3.vo1)
  let win3 = v(win3)
  let sleep = v(sleep)
  let valid = v(valid)
  set gnuplot_terminal=png/quit
  gnuplot wake vo_r4_c1 vo_r4_c2 vo_r3_c1 win3 other_win sleep valid vs t_us xlimit -5 45 title 'Wake-up of the whole channel, 3 m scene on 1 nA' xlabel 'time from the fall of sleep (us)' ylabel 'voltage (V)'
end
.endc
.end
