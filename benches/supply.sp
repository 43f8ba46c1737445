Whole channel supply current awake and asleep

.include $ROOT/benches/channel.spice

* Uniform 1 nA background on every pixel
.include $ROOT/benches/background.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(ibias) i(vdda) i(vbench)
tran 50n 258u

.include $ROOT/benches/supply.control
.endc
.end
