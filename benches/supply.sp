Whole channel supply current awake and asleep

.include $ROOT/benches/channel.spice

* Uniform 1 nA background on every pixel
.include $ROOT/benches/background.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(ibias) i(vdda) i(vbench)
* A 250 ns step cap keeps the run under 3 CPU-minutes.
tran 50n 258u 0 250n

.include $ROOT/benches/supply.control
.endc
.end
