# Real-number model

The model (`jesrange_model.sv`) describes the analog channel with the equations of its blocks and runs in Icarus (`iverilog -g2012`). The top `jesrange_channel_model` joins it to the sequencer `rtl/jesrange_seq.sv`, which is the RTL itself, and passes the sequencer's parameters through. The analog instance is named `analog`.

| Block | Model |
|---|---|
| receptor | two-pole loop s^2 + a s + a b: the pd node relaxes towards the light with the input pole a = I/(ut c_in), and the amplifier integrates it with amp_pole b, which does not follow the light. The output settles at gain ut ln(I/I_adapted) from its adapted level. |
| photodiode in sleep | the pd node follows the light with the time constant c_in ut/(kappa I), so a scene that changes in sleep is partly seen at once on wake-up |
| float in sleep | every output moves by float_rise (1 - exp(-t/float_time)) while the row is cut, and the pd node follows it through C2. The loop brings the outputs back after wake-up. With the slice input dummies the float is a few millivolts of either sign. |
| leakage of vf | the charge that leaves vf moves the adapted level of every output at leak_rate (V/s, either sign), awake and asleep |
| RESET (sb and sc high) | the receptor adapts to the present light at once |
| ADAPT (sb high, sc low) | as ADAPT begins, the adapted level takes back adapt_share of each output's standing error and moves the output by adapt_shift. The sequencer schedules ADAPT. |
| wake restart | no row conducts until t_partial after the fall of sleep, while the slice tails and the row ends come back. A row then passes partial_share of its slice current until t_restart, then restart_share at once and the rest with restart_time, as the rectifier lines that the slices kicked at wake-up return. |
| restart surge | every row carries surge_current exp(-(t - surge_time)/surge_decay) from surge_time after the fall of sleep, as the slice tails come back and the slice outputs settle. It is the same in every row, so it picks no winner. |
| focus slice | i = slice_gm r(abs((v_l + v_r)/2 - v_c)) + slice_i0, summed per row, with the edge pixels taking their one neighbour twice. r(h) = max(0, h - slice_dead), or slice_knee ln(1 + exp((h - slice_dead)/slice_knee)) with a knee above zero. |
| winner-take-all | win[k] rises for the largest row once it leads the next by the fraction wta_res, the word has held for wta_delay, and its lead beyond wta_res, integrated since the word appeared, has reached wta_charge: the charge that discharges the input nodes of the other cells. A word with no winner needs no charge. Every bit is low in sleep, as the sleep-gated output of the cell is. |

The receptors advance every 10 ns for the first 2 us after the wake, where the winner forms, every 100 ns for the rest of the awake time and every 1 us in sleep. A control edge advances the state first, so each phase is integrated under its own mode. The ticks fall at 25 ns plus a whole number of 10 ns steps, never on the 50 ns grid, so a testbench that samples on the grid never races them. A frame takes about 0.4 s of CPU.

## Scene

The photocurrent of each pixel is the real array `analog.iph[0:63]` in amps, indexed (row - 1) * 8 + (column - 1). A testbench writes it hierarchically at any time, and the model picks up a change at its next step. The package `jesrange_scene_pkg` (`jesrange_scene.sv`) holds the optics of the scene generator as functions, for example `pixel_current(row, column, distance_m, background_a)`. The testbenches share `scene_drive.svh`, which ramps the background and the bar pattern over the generator's 1 us edge.

## Parameters

The model reads a parameter file at time 0 from `+params=FILE`, or `model/params_tt.txt` without the plusarg. The file has one `name value` line per parameter in SI units, and `#` starts a comment. A missing file, a missing, unknown or repeated name, an unparsed line or a negative value stops the run with `$fatal`. float_rise and leak_rate may take either sign. Only slice_dead, slice_i0, wta_res, float_rise, restart_share, t_restart, surge_current, surge_time, surge_decay, leak_rate, slice_knee, t_partial, partial_share and wta_charge may be zero, a surge_current above zero needs a surge_decay above zero, restart_share and partial_share must not exceed 1, and t_partial must not come after t_restart.

| Name | Meaning |
|---|---|
| ut | thermal voltage kT/q (V) |
| kappa | gate coupling of the receptor's feedback device |
| c_in | pd node capacitance (F) |
| amp_pole | amplifier pole b (1/s) |
| gain | transient gain (C1 + C2)/(kappa C2) |
| t_restart | time from the fall of sleep to the main restart of a row (s) |
| slice_gm | slice transconductance (A/V) |
| slice_dead | slice dead zone (V) |
| slice_i0 | zero-contrast current of one slice (A) |
| wta_res | lead over the next row that a winner needs, as a fraction |
| wta_delay | time a new winner word must hold before it reaches win (s) |
| float_rise | change of every receptor output through a sleep of unlimited length (V) |
| float_time | time constant of that rise (s) |
| restart_share | share of its slice current that a row passes at t_restart |
| restart_time | time constant with which a row reaches its whole slice current after t_restart (s) |
| surge_current | peak of the restart surge of every row (A) |
| surge_time | time from the fall of sleep to that peak (s) |
| surge_decay | time constant of the surge (s) |
| leak_rate | rate at which the leakage of vf lowers every adapted level (V/s) |
| slice_knee | width of the rounded corner of the slice's dead zone (V), zero for a hard corner |
| t_partial | time from the fall of sleep until a row passes partial_share (s), equal to t_restart for none |
| partial_share | share of its slice current that a row passes from t_partial to t_restart |
| wta_charge | lead charge beyond wta_res that a new winner needs before its bit rises (C) |

`model/params_tt.txt` and `model/params_fast.txt` come from the model bench at tt and at fast, and their first line says so. Their next two comment lines give the ADAPT share and shift that the bench measured at the same corner, which `make` reads from the file named by `PARAMS` and passes to the model. Two optional plusargs set the ADAPT behaviour:

| Plusarg | Default | Meaning |
|---|---|---|
| `+adapt_shift=VOLTS` | 0 | shift of every receptor output at each ADAPT |
| `+adapt_share=FRACTION` | 1 | share of the standing error taken back at each ADAPT (1 adapts fully to the present light) |

## Model bench

The model bench (`scripts/model_bench.tcl`, run with `signoff sim signoff/jesrange.toml model --corner CORNER`) fits every parameter at one corner from block runs in `benches/model/`, writes `params.txt` into its run folder and then times the model against the transistor channel on the same wake-up. No parameter is fitted to the channel's own wake-up.

| Block run | What it shows | Parameters |
|---|---|---|
| `receptor_steps.sp` | 10% steps on one row at 0.1, 1 and 5 nA | ut, c_in, gain (the steps' own amplifier pole is printed as amp_pole_steps) |
| `slice_sweep.sp` | one row's current against bar contrast, in RESET | kappa, slice_gm, slice_dead, slice_i0, slice_knee (from the point nearest below the dead zone that carries current) |
| `row_wake.sp` | the sharp row of the 3 m scene and a row without contrast through the full SLEEP and WAKE | amp_pole (from the sharp row's bar contrast 1 to 2 us after the fall of sleep), float_rise, float_time, t_partial, partial_share, t_restart, restart_share, restart_time, surge_current, surge_time, surge_decay |
| `wta_step.sp` | eight winner-take-all cells on one common node at 100 nA, each input through a copy of the summer's output cascode and with the drawn cell's wiring: a 5% lead step from equal rows, two slow ramps and two large steps | wta_res (the larger ramp lead), wta_delay (the longer large step), wta_charge (the lead step's current beyond wta_res times its answer) |
| `vf_leak.sp` | one row held awake in HOLD for 1 ms at 1 nA, the slope of every output from 0.7 to 1.15 ms | leak_rate (the mean slope), and its spread between pixels printed |
| `adapt_share.sp` | one row through eight ADAPT cycles with a still object on one pixel (the body of `adapt_charge`) | the ADAPT share and shift written into the parameter file |

In `row_wake.sp` the other six rows are lumped loads (`row_load.spice`) that keep their own focus slices, clamps, summer and winner-take-all cell, with their slice inputs on the mean output of the row without contrast. The wiring capacitance of the drawn row slice in the sign-off netlist is repeated on every load row (`row_tracks.spice` in the run folder), between its shared lines, buses, slice nodes and pixel outputs, with the pixel outputs on the common level. Both matter, because the slices kick the held rectifier lines in sleep and at wake-up, and the wiring couples the lines to each other, to the buses and to sleep. Gate loads alone bring the row ends back about 6 us early. The float and the surge come from the row without contrast, its mean output and its current before the restart. The restart comes from the sharp row's lead over the row without contrast against the lead of their slice laws on their own outputs, sampled every 50 ns through the first 4 us of WAKE and every 0.25 us after, so the surge and the zero-contrast current, which both rows carry, cancel. The extracted row passes part of its slice law for several hundred nanoseconds before its main restart, so the law has a partial share between t_partial and t_restart. For each restart delay and time constant the step, the partial share and its start follow by least squares, and the fit must have one clear minimum over the restart delay: a second minimum more than 0.25 us away whose error is within 30% of the best fails the bench, unless it fits the samples within 2% rms. The bench prints the number of minima and the second one's error over the best (restart_fit_minima, restart_fit_margin, 0 for none). The surge is taken from 0.2 us after the wake, past the spike that the edge itself couples into the rows, up to t_restart.

The amplifier pole comes from the same run. The 10% steps are taken awake and weigh the first microseconds of a wake-up little, while the winner forms there. The sharp row's bar contrast (the mean of its odd outputs less the mean of its even ones) is sampled every 50 ns from 1 to 2 us after the fall of sleep, and amp_pole is the pole b whose wake-up of the model's loops fits those samples by least squares, with the input capacitance, gain and kappa already fitted. In the model each pd node has taken the bar pattern in sleep while its output stood still, so an output starts with the slope b times its target and follows x'' + a x' + a b x = 0 with x = vo - target and a = I/(ut c_in). Before 1 us the transistor outputs still lose the kick of about 10 mV that alternates between odd and even columns as sleep rises, which the model leaves out. The bench prints the rms and worst error of the fit in percent of the last sample (rise_fit_rms_pct, rise_fit_worst_pct), the steps' own pole (amp_pole_steps) and the steps' worst time error at the adopted pole (receptor_steps_worst_pct, against receptor_fit_worst_pct at their own).

In `wta_step.sp` the eight cells share one common node, as in the channel, and their inputs carry the summer's output cascode and the wiring of the drawn cell and its row current node (`wta_tracks.spice` in the run folder, each capacitor of the row slice on sml, win, vc or the cell's own nodes, its other end to ground where the bench has no such net). The rows run at 100 nA, their level in the first microseconds of WAKE. A cell that must beat seven others at this level needs a lead of a few percent, and a small lead takes hundreds of nanoseconds to discharge the other input nodes, so the step from equal rows to a 5% lead gives wta_charge. The run caps its time step at 10 ns, because at 50 ns the answer to that step reads 20 ns early.

The model's wake-up runs with the ADAPT share of `adapt_share.sp` at the same corner and with the awake window of the transistor run, which stops 45 us after wake-up while the first frame is in ADAPT. The bench prints the six times of both wake-ups and wake_error_pct on t_valid_us. It also prints the sharp row's bar contrast in both 1 and 2 us after the fall of sleep, the transistor run read at the time of the model's state, and their error in percent of the transistors' (rise_error_1us_pct and rise_error_2us_pct, rows `model_rise_1us` and `model_rise_2us` within 10%).

## Wake-up run

`make -s model_wake` builds `wake_tb.sv` into `build/model/` and runs the wake-up of the transistor bench `wake` on the model: the 1 MHz clock, reset released at 2.5 us, the 1 nA background lit from 2 us and the 3 m bar pattern from 210 us, inside the first SLEEP. Give another file with `make -s model_wake PARAMS=FILE`. The run prints progress lines without `=` and these figures:

| Figure | Meaning |
|---|---|
| t_valid_us | last time in the awake window at which the winner word is not that of row 4, from the fall of sleep |
| t_sml10_us, t_sml50_us | first time after the fall of sleep at which row 4's summed slice current reaches 10% and 50% of its value at the end of WAKE |
| sml_final_na | row 4's summed slice current at the end of WAKE (nA) |
| valid | the valid flag after that latch |
| contrast_1us_mv, contrast_2us_mv | row 4's bar contrast, the mean of its odd outputs less the mean of its even ones, 1 and 2 us after the fall of sleep (mV) |
| contrast_1us_at_us, contrast_2us_at_us | the time after the fall of sleep of the model state that gave each contrast, the last step before it |

The figures come from `wake_measure.sv`, which samples the row current every 50 ns through WAKE and interpolates the crossings. It reads the valid flag 33.5 us after the fall of sleep, half a cycle after the latch, because a frame without ADAPT falls asleep again at 34 us. The awake window ends at the next sleep, or earlier with `+window_us=US` from the fall of sleep. The first frame after RESET adapts from 34.5 us after wake-up, and with the default ADAPT share of 1 every row loses its contrast there, so the word clears before the next sleep at 86 us and t_valid_us reads the whole window. `make -s model_wake` runs with the model bench's window (`+window_us=44.8`) and the share of the parameter file, so it repeats the bench's model figures for the file it is given. A window shorter than 33.5 us, a row current that is still zero at the end of WAKE, or a run that ends before the window closes stops with `$fatal`.

## Records

The records are too long for the transistors. Each target writes a text file into `build/records/` whose header names the model, the parameter file and the ADAPT options.

| Target | Record | Columns |
|---|---|---|
| `make record_distance` | the code latched at the first wake-up after the scene appears, for objects from 1.3 to 5.5 m in 5 cm steps (code 0 means no valid latch) | distance_m, code |
| `make record_sleep` | t_valid of the wake-up run over WAKE and the latch (a 34 us window) for SLEEP lengths from 200 us to 2 ms in 100 us steps | sleep_us, t_valid_us |
| `make record_still` | a still object at 3 m over `FRAMES` frames (320 by default, about 75 ms) as the sequencer schedules ADAPT | frame, code, valid, shift_mv (the mean change of the 64 outputs since the first latch), sml_pct (the sharp row's current against the first latch) |
| `make record_still_hot` | the same over 4300 frames (just over 1 s) with `model/params_fast.txt` (ff, 1.98 V, 70 C), into `still_hot.txt`, about 40 CPU-minutes | as `record_still` |

The records pass the ADAPT share and shift of the parameter file to the model. You can override `PARAMS`, `FRAMES`, `ADAPT_SHIFT` and `ADAPT_SHARE` on the make command line.

## Limits of the model

The model has no mismatch and no noise, so a row wins on any lead above wta_res, however small its current. A still object therefore stays visible in the model long after its response would drop below the row offset of the transistors, and even a full ADAPT leaves a residue of a few tenths of a millivolt that still wins. RESET adapts the receptors at once, while the transistors need most of the 200 cycles. A uniform adapt_shift moves every output alike and cancels in the slices, so it changes no code in the model.

The float in sleep and the leakage drift are common to every output, so they cancel in the slices, and the wake time of the model hardly depends on the SLEEP length. The spread of the leakage between pixels, which the transistors turn into a row offset at 70 C, is printed by `vf_leak.sp` but not modelled. The transistor outputs also take a kick of about 12 mV that alternates between odd and even columns, whose vo lines run on separate tracks, when sleep rises, and lose it again when sleep falls. The model leaves it out. With the bias lines held through sleep the rows come back within a microsecond, so the wake-up is set by the first microsecond of WAKE, where every row carries a surge of up to a few microamps and the sharp row's lead grows from the contrast that the receptors regain. The restart and the surge are fitted for a full SLEEP. The knee of the slice law is fitted from one static point, while at wake-up the transistor rows lead by a few nanoamps at half the dead zone, so where the dead zone is largest (about 5 mV at slow) the model's rows stay level a little longer than the transistor rows do. The amplifier pole is fitted to the sharp row's rise of contrast after the wake-up, and the input capacitance to the awake 10% steps. With that pole the steps' times are off by up to 33% at tt and 38% at slow (receptor_steps_worst_pct), where the steps' own pole leaves 32% and 30%, so the model follows a slow change of light in the awake state less closely than the start of a wake-up. The model advances its receptors and rows every 10 ns through the first 2 us of WAKE; at 2 ns its winner at tt is valid 6 ns earlier. The transistor times to 10% and 50% of the sharp row's final current fall inside the surge, a few tens of nanoseconds after the wake, so they are printed beside the model's but tell little.
