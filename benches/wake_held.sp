Whole channel wake-up with the full SLEEP on the held 3 m scene

.include $ROOT/tests/cases/scene_held.spice
.include $ROOT/benches/channel_full.spice

.control
set num_threads=1
save v(vddd) v(sleep) xtop.vbp xtop.vcas xtop.vtail xtop.vrn xtop.vrp xtop.vtp xtop.vtn xtop.vfp xtop.vfn xtop.vref1 xtop.vref2
+ xtop.xrow1.vo1 xtop.xrow1.vo2 xtop.xrow1.vo3 xtop.xrow1.vo4 xtop.xrow1.vo5 xtop.xrow1.vo6 xtop.xrow1.vo7 xtop.xrow1.vo8
+ xtop.xrow2.vo1 xtop.xrow2.vo2 xtop.xrow2.vo3 xtop.xrow2.vo4 xtop.xrow2.vo5 xtop.xrow2.vo6 xtop.xrow2.vo7 xtop.xrow2.vo8
+ xtop.xrow3.vo1 xtop.xrow3.vo2 xtop.xrow3.vo3 xtop.xrow3.vo4 xtop.xrow3.vo5 xtop.xrow3.vo6 xtop.xrow3.vo7 xtop.xrow3.vo8
+ xtop.xrow4.vo1 xtop.xrow4.vo2 xtop.xrow4.vo3 xtop.xrow4.vo4 xtop.xrow4.vo5 xtop.xrow4.vo6 xtop.xrow4.vo7 xtop.xrow4.vo8
+ xtop.xrow5.vo1 xtop.xrow5.vo2 xtop.xrow5.vo3 xtop.xrow5.vo4 xtop.xrow5.vo5 xtop.xrow5.vo6 xtop.xrow5.vo7 xtop.xrow5.vo8
+ xtop.xrow6.vo1 xtop.xrow6.vo2 xtop.xrow6.vo3 xtop.xrow6.vo4 xtop.xrow6.vo5 xtop.xrow6.vo6 xtop.xrow6.vo7 xtop.xrow6.vo8
+ xtop.xrow7.vo1 xtop.xrow7.vo2 xtop.xrow7.vo3 xtop.xrow7.vo4 xtop.xrow7.vo5 xtop.xrow7.vo6 xtop.xrow7.vo7 xtop.xrow7.vo8
+ xtop.xrow8.vo1 xtop.xrow8.vo2 xtop.xrow8.vo3 xtop.xrow8.vo4 xtop.xrow8.vo5 xtop.xrow8.vo6 xtop.xrow8.vo7 xtop.xrow8.vo8
* A 250 ns step cap keeps the run under 3 CPU-minutes.
tran 50n 440u 0 250n

.include $ROOT/benches/held.control
.endc
.end
