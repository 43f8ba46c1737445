# Real-number model

The model (`jesrange_model.sv`) describes the analog channel with the equations of its blocks and runs in Icarus (`iverilog -g2012`). The top `jesrange_channel_model` joins it to the sequencer `rtl/jesrange_seq.sv`, which is the RTL itself, and passes the sequencer's parameters through. The analog instance is named `analog`.

| Block | Model |
|---|---|
| receptor | two-pole loop s^2 + a s + a b: the pd node relaxes towards the light with the input pole a = I/(ut c_in), and the amplifier integrates it with amp_pole b, which does not follow the light. The output settles at gain ut ln(I/I_adapted) from its adapted level. |
| photodiode in sleep | vo holds, and the pd node follows the light with the time constant c_in ut/(kappa I), so a scene that changes in sleep is partly seen at once on wake-up |
| RESET (sb and sc high) | the receptor adapts to the present light at once |
| ADAPT (sb high, sc low) | as ADAPT begins, the adapted level takes back a share of each output's standing error and moves the output by adapt_shift |
| wake restart | no slice conducts until t_restart after the fall of sleep |
| focus slice | i = slice_gm max(0, abs((v_l + v_r)/2 - v_c) - slice_dead) + slice_i0, summed per row, with the edge pixels taking their one neighbour twice |
| winner-take-all | win[k] rises for the largest row once it leads the next by the fraction wta_res and the word has held for wta_delay. Every bit is low in sleep, as the sleep-gated output of the cell is. |

The receptors advance every 100 ns while awake and every 1 us in sleep. A control edge advances the state first, so each phase is integrated under its own mode. The ticks sit 25 ns off the 50 ns grid, so a testbench that samples on the grid never races them. A frame takes about 0.4 s of CPU.

## Scene

The photocurrent of each pixel is the real array `analog.iph[0:63]` in amps, indexed (row - 1) * 8 + (column - 1). A testbench writes it hierarchically at any time, and the model picks up a change at its next step. The package `jesrange_scene_pkg` (`jesrange_scene.sv`) holds the optics of the scene generator as functions, for example `pixel_current(row, column, distance_m, background_a)`. The testbenches share `scene_drive.svh`, which ramps the background and the bar pattern over the generator's 1 us edge.

## Parameters

The model reads a parameter file at time 0 from `+params=FILE`, or `model/params_tt.txt` without the plusarg. The file has one `name value` line per parameter in SI units, and `#` starts a comment. A missing file, a missing, unknown or repeated name, an unparsed line or a negative value stops the run with `$fatal`. Only slice_dead, slice_i0 and wta_res may be zero.

| Name | Meaning |
|---|---|
| ut | thermal voltage kT/q (V) |
| kappa | gate coupling of the receptor's feedback device |
| c_in | pd node capacitance (F) |
| amp_pole | amplifier pole b (1/s) |
| gain | transient gain (C1 + C2)/(kappa C2) |
| t_restart | time from the fall of sleep until the slices conduct (s) |
| slice_gm | slice transconductance (A/V) |
| slice_dead | slice dead zone (V) |
| slice_i0 | zero-contrast current of one slice (A) |
| wta_res | lead over the next row that a winner needs, as a fraction |
| wta_delay | time a new winner word must hold before it reaches win (s) |

`model/params_tt.txt` holds hand estimates from the circuit until the model bench regenerates it, and its first line says which it is. Two optional plusargs set the ADAPT behaviour:

| Plusarg | Default | Meaning |
|---|---|---|
| `+adapt_shift=VOLTS` | 0 | shift of every receptor output at each ADAPT |
| `+adapt_share=FRACTION` | 1 | share of the standing error taken back at each ADAPT (1 adapts fully to the present light) |

## Wake-up run

`make -s model_wake` builds `wake_tb.sv` into `build/model/` and runs the wake-up of the transistor bench `wake` on the model: the 1 MHz clock, reset released at 2.5 us, the 1 nA background lit from 2 us and the 3 m bar pattern from 210 us, inside the first SLEEP. Give another file with `make -s model_wake PARAMS=FILE`. The run prints progress lines without `=` and these figures:

| Figure | Meaning |
|---|---|
| t_valid_us | last time before the next sleep at which the winner word is not that of row 4, from the fall of sleep |
| t_sml10_us, t_sml50_us | first time after the fall of sleep at which row 4's summed slice current reaches 10% and 50% of its value at the end of WAKE |
| sml_final_na | row 4's summed slice current at the end of WAKE (nA) |
| valid | the valid flag after that latch |

The figures come from `wake_measure.sv`, which samples the row current every 50 ns through WAKE and interpolates the crossings. It reads the valid flag 33.5 us after the fall of sleep, half a cycle after the latch, because a frame without ADAPT falls asleep again at 34 us. A row current that is still zero at the end of WAKE, or a run that ends before the next sleep, stops with `$fatal`.

## Records

The records are too long for the transistors. Each target writes a text file into `build/records/` whose header names the model, the parameter file and the ADAPT options.

| Target | Record | Columns |
|---|---|---|
| `make record_distance` | the code latched at the first wake-up after the scene appears, for objects from 1.3 to 5.5 m in 5 cm steps (code 0 means no valid latch) | distance_m, code |
| `make record_sleep` | t_valid of the wake-up run for SLEEP lengths from 200 us to 2 ms in 100 us steps | sleep_us, t_valid_us |
| `make record_still` | a still object at 3 m over 320 frames (about 75 ms), with ADAPT every 16 frames | frame, code, valid |

`record_still` passes `ADAPT_SHIFT` (1 mV) and `ADAPT_SHARE` (5.5%, the share of the extracted slice) to the model. You can override `PARAMS`, `ADAPT_SHIFT` and `ADAPT_SHARE` on the make command line.

## Limits of the model

The model has no mismatch and no noise, so a row wins on any lead above wta_res, however small its current. A still object therefore stays visible in the model long after its response would drop below the row offset of the transistors, and even a full ADAPT leaves a residue of a few tenths of a millivolt that still wins. Every receptor output holds exactly through sleep. The transistor outputs float up in sleep and return after wake-up, which the model does not show, so its wake time does not depend on the SLEEP length. RESET adapts the receptors at once, while the transistors need most of the 200 cycles. A uniform adapt_shift moves every output alike and cancels in the slices, so it changes no code in the model.
