Whole channel supply current awake and asleep

.include $ROOT/benches/channel.spice

* Uniform 1 nA background on every pixel
.include $ROOT/benches/background.spice

.control
set num_threads=1
save v(vddd) v(sleep) v(ibias) i(vdda) i(vbench)
tran 50n 258u

* Find the first sleep and wake
meas tran vd find v(vddd) at=1u
let half = vd / 2
meas tran t_sleep when v(sleep)=$&half rise=1
meas tran t_wake when v(sleep)=$&half fall=1

* Average VDDA over the second half of sleep and the last 16 us of WAKE
let t_asleep = (t_sleep + t_wake) / 2
meas tran i_sleep avg i(vdda) from=$&t_asleep to=$&t_wake
let t_awake = t_wake + 16u
let t_latch = t_wake + 31u
meas tran i_active avg i(vdda) from=$&t_awake to=$&t_latch
meas tran i_bias avg i(vbench) from=$&t_awake to=$&t_latch
meas tran ibias_pin_awake_v avg v(ibias) from=$&t_awake to=$&t_latch
meas tran ibias_pin_sleep_v avg v(ibias) from=$&t_asleep to=$&t_wake
let sleep_ua = -i_sleep * 1e6
let active_ua = -i_active * 1e6
let ibias_ua = -i_bias * 1e6
echo "active_ua = $&active_ua"
echo "sleep_ua = $&sleep_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
