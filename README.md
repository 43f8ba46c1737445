# jesrange

jesrange is a passive depth-from-focus ranging channel for an always-on
presence sensor in SKY130, built from 1.8 V devices for 1.62 to 1.98 V and 0 to
70 C. An 8 by 8 photodiode array sits on a sensor plane tilted against the
lens axis, so each row is in focus at its own distance. Adaptive
photoreceptors feed a focus slice in every pixel, each row sums its rectified
second derivatives as a current, and a winner-take-all picks the sharpest row.
A SystemVerilog sequencer wakes the channel, latches the winner, maps row k to
the code k + 2 (the distance in half metres, 1.5 to 5 m) and puts the channel
to sleep again. The adaptive node of every receptor is held through sleep by
a pfet switch whose charge injection is cancelled by a half-size dummy and
whose leakage is cancelled by an n+ diode, so the channel wakes already
adapted.

```
 pd_r1_c1 .. pd_r8_c8 (64 photodiodes)
        |
 +------v--------------------------------------------------+
 | row_slice x 8                                           |
 |  receptor x 8 --vo--> focus_slice x 8 ==bus1/bus2==+    |
 |                                 bus_clamp x 2 <----+    |
 |                                 row_summer --SML--> wta_cell --win[k]-+
 +---------------------------------------------------------+             |
 bias_gen: IBIAS -> every bias line, RESET boost, sleep                   |
                                                                          v
 jesrange_seq (1 MHz): sleep, boost, sb, sc  <--- win[7:0] ---  two-flop sync
                       code[7:0], valid, miss
```

## Results

Every figure in the table below comes from the `signoff run` of both
configurations in `signoff/` that `.ci/run` made on a clean clone of commit
1c91caf, with fixed seeds, except the model's three rows, which come from
the model bench run at each corner outside CI on the tree of 6e18bf9, after
the model's restart law, winner-take-all fit and amplifier pole changed; the
circuits and the layout did not change between the two.
Every bench that holds a row slice simulates its Magic extraction (capacitance
only), with the bias generator, the kit buffers and the sequencer as
schematic or RTL, which is why `signoff` labels its rows "on the schematic".
The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high res and cap)
and fast (ff, 1.98 V, 70 C, low res and cap). The rows marked unmet stand in
`signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| code of the 3 m scene | 6 | 6 | 6 | 6 | `scene_3m0` |
| row of the 1.5 m, 3 m and 4.5 m scenes | 1, 4, 7 | 1, 4, 7 | 1, 4, 7 | 1, 4, 7 | `scene_*` |
| row of the 3 m scene on a 4.5 nA background | 4 | 4 | 4 | 4 | `scene_bright` |
| code after a move from 5 m to 4.5 m in sleep | 9 | 9 | 9 | 9 | `scene_move` |
| wake-up to a valid winner, full SLEEP, object that appears on a plain background (us) | at most 40, stretch 10 | 1.31 | 1.84 | 1.31 | `wake` |
| valid flag of that frame | 1 | 1 | 1 | 1 | `wake` |
| wake-up of the model against the transistors (%) | within 15 | -14.7 | +3.51 | -4.82 | `model` |
| bar contrast of the model's sharp row against the transistors' 1 and 2 us after the wake (%) | within 10 | +0.76, -1.58 | -2.74, +0.93 | +3.45, -0.22 | `model` |
| receptor step on 1 nA (mV) | 20 to 60 | 49.5 | 44.6 | 56.7 | `step` |
| row offset, sigma of 30 samples (%) | at most 8 | 7.84 | | | `row_offset` |
| row offset, sigma of 200 samples (%), outside CI | at most 8 | 6.93 | | | `make offset200` |
| still scene through ADAPT, row offset of its spread, worst of 30 samples (%) | at most 5.5 | 8.75, unmet | | | `adapt_charge` |
| retention through 200 us of sleep, one row at 1 nA, read at the latch against vo settled after a 38 us HOLD (mV) | within 10 at fast | | | 2.93, but 11.5, unmet, with the sequencer's one-cycle HOLD (`wake_held_vo`) | `retention`, `wake_held` |
| retention through 2 ms of sleep, one row at 1 nA after a 38 us HOLD (mV, stretch) | within 10 at fast | | | -7.66 | `retention_2ms` |
| receptor outputs at the latch after the full SLEEP (mV) | within 10 | 8.52 | 6.83 | 11.5, unmet | `wake_held` |
| float of the receptor outputs at the end of SLEEP (mV) | within 30 | -24.3 | -19.8 | -24.1 | `wake_held` |
| worst bias line 5 us after the wake (mV) | within 5 | 0.28 | 0.76 | 0.54 | `wake_held` |
| worst bias line at the latch (mV) | within 1 | 0.18 | 0.13 | 0.18 | `wake_held` |
| active supply current (uA) | at most 120 at tt | 50.7 | | | `supply` |
| sleep supply current with 1 nA on every pixel (uA) | at most 1 at fast | | | 0.532 | `supply` |
| start-up to every vo within 10 mV (us) | at most 100 | 69.6 | 69.3 | 69.7 | `startup` |
| lowest vo at 0.1 nA (V) | at least 0.55 | 0.847 | 0.945 | 0.715 | `row_op` |
| highest vo at 5 nA (V) | at most 1.1 | 0.983 | 1.072 | 0.868 | `row_op` |
| lowest slice tail voltage (V) | at least 0.15 | 0.366 | 0.414 | 0.301 | `row_op` |
| row current at zero contrast, receptor outputs held at 0.8 V (uA), schematic | at most 0.2 | 0.038 | 0.152 | 0.093 | `row_sml` |
| receptor loop phase margin, 0.1 to 5 nA (deg), schematic | at least 45 | 70.4 | 71.4 | 69.5 | `receptor_loop` |
| bus clamp phase margin (deg), schematic | at least 45 | 68.9 | 74.6 | 68.0 | `clamp_loop` |
| sequencer boost lead, WAKE and plain frame (us), code | 150, 32, 54, 6 | 150, 32, 54, 6 | 150, 32, 54, 6 | 150, 32, 54, 6 | `sequencer_check` |
| failed checks of the sequencer bench around the model (model) | 0 | 0 | | | `logic_bench` |
| sequencer outputs unknown after reset | 0 | 0 | | | `logic_reset` |
| sequencer setup and hold slack (ns) | at least 0 | 796.8, 0.089 | | | `flow` |
| sequencer routing and DRC violations | 0 | 0 | | | `flow` |

The 200-sample row offset ran outside CI on the extracted slice of the design
of 1c91caf (see the corner crossings). Two rows of the project are run
outside CI by `make frames`, because a corner takes about 16 CPU-minutes.
They ran on the extracted slice of the design of commit 1c91caf:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| still bar scene at 1 nA, shift of vo after 48 frames (mV) | within 15 | -12.1 | -7.8 | -20.8, unmet |
| change of vo over the last 16 of those frames (mV) | within 2 | -4.0, unmet | -3.2, unmet | -5.8, unmet |

The receptor loop and the bus clamp are simulated as schematic blocks, and
`row_sml` runs schematic focus slices, a clamp and a summer on bench bias
currents, with no row slice. The whole of CI took 25 minutes on 8 cores on a
clean clone of 370a370.

The model bench prints both wake-ups at each corner (model against the
extracted slice, model bench runs outside CI on the tree of 6e18bf9):

| Figure (us) | Model tt | Transistors tt | Model slow | Transistors slow | Model fast | Transistors fast |
|---|---|---|---|---|---|---|
| winner valid, t_valid | 1.12 | 1.31 | 1.91 | 1.84 | 1.25 | 1.31 |
| sharp row at 10% of its final current | 0.42 | 0.25 | 0.47 | 0.30 | 0.26 | 0.18 |
| sharp row at 50% of its final current | 9.13 | 8.41 | 8.70 | 8.68 | 9.33 | 0.24 |

The transistor times to 10% and 50% of the final current fall partly inside
the surge that every row carries in the first microsecond of WAKE. The row
passes part of its slice law before its main restart (15% from 0.85 us at tt),
and the eight winner-take-all cells need a lead of about 2.8% and a lead
charge of about 1.5 fC at the rows' level of 100 nA, both of which the model
carries. The model's amplifier pole is fitted to the sharp row's bar contrast
1 to 2 us after the wake on the extracted row, because the awake 10% steps
weigh the first microseconds of a wake-up little (at slow the steps' pole is
16% lower). The model at tt is 14.7% early, within the 15% by 0.3 points, and
at a 2 ns step in place of the model's 10 ns in the first 2 us of WAKE it
reads 15.2% early (1.109 us, by hand, outside CI). In the model the sharp
row leads the next by 5.4% as soon as its partial share starts at 0.85 us,
and its word turns once the lead charge is gathered; how fast the transistor
rows build their lead there was not measured.

The datasheet (`doc/datasheet.rst`) gives the pins, the operating
conditions, the plots and the model's long records. In the model's still
record of 1 s at the fast corner and 70 C (`make record_still_hot`, model,
`model/params_fast.txt` of 6e18bf9), the 64 outputs settle 9.6 mV below their
first latch within 200 frames and stay there, and the still object at 3 m is
latched for the first 151 frames (about 37 ms) before it fades into the
background and the latch reports `miss`.

## Getting started

```
make channel     # whole channel on the 3 m scene at typical, prints the code
make check       # the project's tests, the kit rule poly.7 and signoff run on each configuration
```

`.ci/run` installs what the project needs and runs `make check`. The tools
are ngspice with XSPICE and d_cosim, Icarus Verilog, Tcl, make, Magic and
Netgen for the layout, KLayout, and the OpenROAD flow for the sequencer. The project also needs `signoff`, the
sign-off command of this machine, which runs every bench at its corners and
holds each figure to the specification. Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=wake CORNER=slow` | runs one bench at one corner |
| `make scenes` | rebuilds the scenes from `scripts/scene.tcl` into `build/scenes` |
| `make cases` | refreshes the committed scenes in `tests/cases` |
| `make rtl` | builds the sequencer for co-simulation |
| `make logic` | runs the sequencer's self-checking testbench |
| `make logic_reset` | runs the reset test of the sequencer |
| `make flow` | builds the sequencer on sky130_fd_sc_hd and times it |
| `make tests` | runs the project's own tests |
| `make layout` | draws the row slice into `build/layout/row_slice.gds` |
| `make picture` | draws `doc/row_slice.png` from the layout |
| `make kitrules` | runs the kit rule `poly.7`, from the kit's KLayout deck `sky130A.lydrc`, on the drawn row slice |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (results in `doc/crossings.rst`) |
| `make offset200` | runs the row offset with 200 mismatch samples at tt |
| `make model_wake` | runs the real-number model on the wake-up of the `wake` bench (`PARAMS=FILE` picks the parameters) |
| `make logic_bench` | runs the self-checking sequencer bench around the model |
| `make record_distance`, `record_sleep`, `record_still` | write the model's long records into `build/records` |
| `make record_still_hot` | writes the model's still record of 1 s at the fast corner (about 40 CPU-minutes) |
| `make frames` | runs a row slice through 48 frames of a still scene at every corner, outside CI |
| `make record_points` | runs the transistor wake-up after a 1 ms SLEEP at tt, a point of the sleep record |
| `make datasheet` | draws the plots of `doc/datasheet.rst` (installs gnuplot-nox as root) |

## Integration

The channel is the subcircuit `jesrange` in `circuits/jesrange.spice`, with
the sequencer `jesrange_seq` in `rtl/jesrange_seq.sv` beside it. You supply
the following around them.

| Item | What the channel expects | Where the benches model it |
|---|---|---|
| VDDA, VSSA | 1.62 to 1.98 V, the analog supply of every block | `benches/channel_body.spice` |
| VDDD, VSSD | the logic supply of the sequencer and of the pin buffers, at the level of VDDA | same |
| Pin buffers | `sleep`, `boost`, `sb` and `sc` driven from the sequencer by a kit buffer each (`sky130_fd_sc_hd__buf_2` in the benches) on VDDD | `benches/sequencer.spice` |
| IBIAS | 1 uA sunk into the pin from a source of your own, which must comply down to about 0.6 V (0.640 V at fast and 0.682 V at tt, asleep and awake, extracted, CI run of 1c91caf) | `supply` prints the pin voltage |
| Clock | 1 MHz into the sequencer | the benches' digital clock source |
| win[7:0] | the winner word, read by the sequencer's two-flop synchroniser | 5 fF a line |

The VDDD and VSSD pins of `jesrange` connect to nothing inside the analog
top. They are there so that the channel and its sequencer share one port
list, and the sequencer and the four buffers are placed by you on that
supply.

The scenes assume the optics of the architecture: a 50 mm lens at f/1.8
(27.8 mm aperture), a 30 um pixel pitch along each row, and a sensor plane
tilted 45 degrees about an axis through the focal point, with row k placed
where the lens focuses 1.5 m + 0.5 m (k - 1). The object is a bar chart of
10% contrast whose image has a period of 2 pixels, on a background of 1 nA a
pixel. Other optics change the blur of each row and must be run through
`scripts/scene.tcl` before the code can be trusted.

Every bench is run through `signoff sim` (or `make sim`), not bare ngspice.
The command substitutes the extracted row slice or the schematic, the kit
models of the corner and the buffers' netlists, and reads the figures that
the deck prints.

## Layout

![Row slice](doc/row_slice.png)

The row slice is drawn by `layout/row_slice.tcl` (`make layout`, and
`make picture` for the image above, with the metal-5 shield hidden). Eight
pixel columns of 30 um (`layout/pixel.tcl`) sit left of a 40 um row end with
the clamps, summer, winner-take-all cell and the row's sleep switches
(`layout/row_end.tcl`). Long metal-2 tracks along the bottom
(`layout/tracks.tcl`) carry the buses, the bias and control lines and the
receptor outputs to the neighbouring slices. A grounded metal-5 shield covers
the slice and is open only over each photodiode.

Each pixel column holds its own power-down devices, drawn by the same
procedure in every column, so the cuts of all pixels are alike: the load cut
beside the drain of the load pair in an extension of the load well, the
amplifier cut between the cascode and the amplifier drain, the amplifier's
dummy gate beside the amplifier, and the tail cut beside the slice tail. Each
focus slice input carries its charge dummy under its own gate pad, with the
centre dummy split in two, so vo gains no wire and the dummies keep the
inputs' centroid. The row end makes `sleep_n` and `asleep` with two inverters,
and both lines run the length of the row as metal-2 tracks. The row end also
holds the clamps' drain cuts beside their devices, with the bus and copy cuts
in the same orientation, and the clamps' compensation capacitors above their
nulling resistors, away from the bias band.

The held lines are kept away from `sb`, which falls one cycle before SLEEP. In
every pixel the vbp trunk runs 1.7 um from the `sb` line, and a grounded
metal-2 line on the metal-3 fill screens the vbp and vcas trunks from it. A
grounded stub runs between the `sb` and vrn stubs across the band.

S_b, its dummy and the leakage-cancelling n+ diode stand in one row with their
vf sides facing the same way, S_b and the dummy in an n-well of their own on
vdda. The node-a dummy sits left of S_b in the same well and shares its node-a
diffusion, so node a gains no wire. Magic gives the shared diffusion's area to
both devices, so the extraction carries about 1.13 um2 of p+ on node a against
0.64 um2 drawn, and the extracted runs overstate the leakage of node a. The two vf diffusions are drawn 0.92 and 0.68 um2, so that the p+ on vf
is the 1.60 um2 of the receptor netlist. Each keeps at least 0.25 um of
diffusion beyond its gate over the gate's whole width (the kit's rule
`poly.7`). The lines `sb`, `sb_n` and `sc` run
under the grounded metal-3 sheet that carries the bottom plates of C1, so they
never face the vf plate on metal 4. On the extraction of revision 8fef898, vf
couples at most 0.098 fF to each switching line (`asleep`, `sleep_n`, `sb`, `sb_n`, `sc`) against
about 1.3 pF to ground.

| Check | Result | Run |
|---|---|---|
| LVS, Netgen against `circuits/row_slice.spice` | match | `signoff run signoff/row_slice.toml` |
| Magic DRC, full rules | 0 errors | same |
| KLayout DRC, the kit's deck | 32 errors, all `dnwell.2` inside the 8 kit photodiode cells; pending with its reason | same |
| KLayout DRC, the kit's front-end rule `poly.7` (0.25 um source and drain length), which the sign-off's deck does not carry | 0 errors | `make kitrules` |
| Area of the slice | 280 x 80 um, 22,400 um2 | same |
| Layout fault (an unjoined receptor output) | caught by LVS | same |

The rows of the array lie about 1.73 mm apart from first to last, because
the sensor plane is tilted, so the array of eight slices takes about
0.48 mm2 (1.73 mm by 0.28 mm), most of it the space between rows.

## Design

The blocks, their sizes and the reasons for them are in the netlists under
`circuits/`, one block a file. The faults found in the plan, their fixes and
the runs that cover them are in `doc/design_review.rst`. Design failures met on
the way, with their causes and fixes, are in `doc/failures.rst`.

### Power-down and wake-up

In sleep the sequencer sets `sleep`, and the switches rest in HOLD (`sb` low,
`sc` high), so vf is isolated. Nothing in a row conducts in sleep, and every
bias line keeps its charge on its own gates:

- Each receptor is cut at the drain of its load pair and at the drain of its
  amplifier, so the held vbp and vcas lines never see a moving source and no
  path carries more than a few picoamps into vo. A dummy gate on pd takes back
  the amplifier's channel charge when the cut closes at wake-up.
- Each focus slice is cut at its tail, so vtail is held like vbp. Its tail
  node then floats up to the inputs and their channels empty, and a dummy
  nfet on every slice input, whose diffusions sit on `sleep_n`, takes that
  charge back, so vo stays within a few millivolts through sleep.
- Each bus clamp is cut at the drains of its tails, bus devices, copies and
  floors.
- The vbp and vcas masters keep running through sleep as diodes on their own
  nodes. Every other master stops, and its line is held behind a T-shaped
  pass whose middle is parked on the off rail. The line side closes at
  `ready`, about 3 us after the wake, and the rectifier lines vrn and vrp close
  at `ladder_up`, once the bus reference ladder (10 uA, cut in sleep) is back.

IBIAS stays in its master through sleep, so the pin voltage hardly moves.

The sequencer's HOLD lasts one cycle, so the receptors go to sleep before
their outputs have settled from the switching of `sb` and `sc`. The
`retention` figures are for one row at 1 nA that rests in HOLD for 38 us
before SLEEP. In the frame after RESET the receptor outputs at fast are still
settling at the latch and miss the 10 mV bound (11.5 mV, `wake_held_vo`). In
a frame after ADAPT, S_c joins node a to vo one cycle before SLEEP and moves
every output, and the loop takes this back after the wake, so against their
values at the start of that SLEEP the outputs at the latch fail the 10 mV
bound. At 0.1 nA the loop is slower, because its bandwidth follows the
photocurrent, and the outputs have not settled back by the latch, where they
fail the 10 mV bound too. These two cases have no bench. They were run once
outside CI at fast with the sequencer RTL and gmin 1e-15, the frame after
ADAPT on the whole channel and the 0.1 nA case on one extracted row slice.
Their revision and waveforms were not kept, so no figure of them is given.

### Sequencer

| State | sleep | boost | sb | sc | Cycles at 1 MHz |
|---|---|---|---|---|---|
| RESET | 0 | 1, then 0 | 1 | 1 | 200 (boost for the first 50) |
| HOLD | 0 | 0 | 0 | 1 | 1 |
| SLEEP | 1 | 0 | 0 | 1 | 200 |
| WAKE | 0 | 0 | 0 | 1 | 32 |
| LATCH | 0 | 0 | 0 | 1 | 1 |
| GAP | 0 | 0 | 0 | 0 | 1 |
| ADAPT | 0 | 0 | 1 | 0 | 50, in the first frame 1000 cycles after the last ADAPT began |

A frame runs SLEEP, WAKE and LATCH, then HOLD and SLEEP again. The first
frame after RESET, and after that the first frame that latches at least
`ADAPT_PERIOD` (1000) cycles after the last ADAPT began, goes through GAP,
ADAPT and GAP before HOLD. With the default SLEEP this is every fifth frame. At the end of WAKE the code is latched as row + 2 and `valid` rises if
the synchronised winner word has held one one-hot value for the last 4
cycles. Otherwise `miss` rises and the code keeps its value. The channel
benches shorten SLEEP to 20 cycles and ADAPT to 10 through module parameters.
An object that moves between rows during SLEEP is resolved later than the
`wake` figure, because the previous frame's row keeps the winner word at
first, so `WAKE_CYCLES` must not be shortened on the strength of that figure.

### Adaptation

Each ADAPT joins node a, charged to vo in HOLD, to vf, so it takes back a
share of any standing error (about 7%) and leaves the switches' net charge.
S_b and its dummy are lvt pfets in an n-well on vdda, so every diffusion on
vf is p+, and the smallest contacted n+ diode on vf takes their leakage back
out (0.4 fA net at fast, 1.7 to 2.5 fA at tt and slow, operating point of each
device with vf at 0.8 V, schematic, revision 528cdca). A pfet
dummy on node a, gated by `sb`, refills node a with the charge that S_c leaves
on it before each ADAPT. Between ADAPTs a still output then moves only with
the residual light and leakage on vf, and a still scene settles where the
drift between two ADAPTs equals what one ADAPT takes back. `many_frames`
(`make frames`) runs a row slice through 48 frames of a still bar scene and
prints the standing shift from the first frame and the change over the last
16 frames. `adapt_charge` measures the share and the shift of one ADAPT with
a still object on one pixel, and the spread of the settled level between
pixels is held to its own row, which is open (see the design failures).

A still object fades into the background as ADAPT takes back its response.
At 7% every 1.22 ms it halves in about 12 ms and falls to a tenth in about
40 ms (calculated from the share of `many_frames`, schematic, revision
385c7ec). The model's 1 s record at fast keeps it latched for about 37 ms.

## Real-number model

`model/jesrange_model.sv` describes the channel by the equations of its
blocks, and `model/README.md` gives them with their parameters. Each
receptor is a two-pole loop whose input pole follows the light and whose
amplifier pole does not, with its transient gain, the pd node that follows
the light in sleep and the float of the outputs while the row is cut. The
rows restart after a fitted delay, with a share of their slice current at
once and the rest with a time constant, and carry a common surge as the
slices come back. Each focus slice has its dead zone and zero-contrast
current, and the winner-take-all its resolution and delay. The sequencer is
the RTL itself.

The model bench (`model`, `scripts/model_bench.tcl`) fits every parameter at
the corner it is given from block runs in `benches/model/` (receptor steps
at 0.1, 1 and 5 nA, one row's current against bar contrast, a row wake-up
through the full SLEEP with the other rows as lumped loads, and two
winner-take-all cells). It then runs the model and the transistor channel on
the same wake-up and prints both wake times, their error and the times at
which the sharp row reaches 10% and 50% of its final current. No parameter is
fitted to the channel's own wake-up.

### Sequencer bench

`tests/logic/jesrange_logic_bench.sv` (`make logic_bench`, the `logic_bench`
row) runs the sequencer around the model with the typical parameters and
the ADAPT share of the extracted slice. It checks the code and flags for
every distance from 1.5 to 5 m, no object, two objects (the nearer one on
five columns), an object that moves from 5 m to 4.5 m during sleep, a
winner word that changes 4 to 7 cycles before the latch (valid only with
at least 6 cycles to go, the 4 stable cycles and the 2 of the
synchroniser), and reset in each of the 8 states. It prints `failures`.

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy
of the project, or for `short_source_drain` that `make tests` applies to a
copy of the layout scripts. Its first lines say that it is a deliberate test
bug.

| Fault | Slip | Caught by |
|---|---|---|
| `layout_open_vo` | a receptor output segment left out of the layout script | LVS of the row slice |
| `hold_bp_phase` | the vbp hold pass gated by `sleep` instead of `sleep_n`, so the receptor loads float while awake | the `op_vo_high` row |
| `load_unit_length` | the eight vbp master units typed 2/1.6 for 2/16, so every receptor amplifier runs at a tenth of its current | the `startup` row |
| `settle_count` | the latch accepts a winner word one cycle short of its settling count | the `logic_bench` row |
| `short_source_drain` | the S_b diffusion ends 0.2 um past its gate on vf over half its width | the kit rule `poly.7`, 8 errors, one a pixel (`make tests`) |

`hold_bp_phase` moves the model's receptor figures. Under it the model bench
at tt measured the 1 nA step at 22.6 mV instead of 50.1 mV and its 50% time at
3.2 us instead of 15.0 us, with the worst error of the loop fit at 130%
instead of 35%, and then stopped in the row wake-up run
(`signoff sim signoff/jesrange.toml model --corner tt` on a patched copy).
Under `load_unit_length` the bench stops at the receptor fit, because the
1 nA step has not settled by the end of its run.

## What is not done

Everything that is not met is listed in `signoff/pending` with its reason,
and `make check` prints it. These items are open:

- The spread of the ADAPT charge between pixels gives a row offset of 2.4 to
  8.7% over 30 samples at tt on the extracted slice, 14 of them above the
  project's 5.5% (`adapt_offset`). The pfet switches that cancel the leakage of vf carry more
  charge spread than the nfet switch did.
- At fast the receptor outputs are 11.5 mV off at the latch on the extracted
  slice against 10 mV (`wake_held_vo`), because the node-a dummy kicks vo as
  `sb` falls one cycle before the first SLEEP. This is also the
  specification's retention row through 200 us of sleep, run with the
  sequencer's timing. A HOLD that settles after RESET and ADAPT is not built.
- Under the estimated residual light the p+ of the switches on vf push
  0.42 pA into vf, which the n+ diode does not cancel, so a still scene at
  fast is 20.8 mV from its first frame after 48 frames and still moving
  (`frames_shift` and `frames_drift16`, `make frames`, outside CI).
- The kit's KLayout deck flags the kit's own photodiode cell (`dnwell.2`),
  which Magic's rules accept.
- The many-frame run with 30 mismatch samples at fast was not made (about
  8 CPU-hours). The spread of the ADAPT charge comes from `adapt_charge` instead.
- The frame modes (design review cases 23 and 24) and the drawn bias
  generator are not built.

`make check` ends in SIGNOFF OPEN until these are done.
