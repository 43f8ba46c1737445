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
a switch whose charge injection is cancelled by a half-size dummy, so the
channel wakes already adapted.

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

## Getting started

```
make channel     # whole channel on the 3 m scene at typical, prints the code
make check       # the project's tests and signoff run on each configuration
```

`.ci/run` installs what the project needs and runs `make check`. The tools
are ngspice with XSPICE and d_cosim, Icarus Verilog, Tcl, make, and the
OpenROAD flow for the sequencer. The project also needs `signoff`, the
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

## Results

Every figure below comes from the schematic, in the `signoff run
signoff/jesrange.toml` of CI on a clean clone of this revision, where each
bench runs at each corner (tt: 1.8 V, 27 C; slow: ss, 1.62 V, 0 C; fast: ff,
1.98 V, 70 C). None comes from an extracted layout, because the row slice is
not drawn yet. The last column names the bench.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| code of the 3 m scene | 6 | 6 | 6 | 6 | `scene_3m0` |
| row of the 1.5 m scene | 1 | 1 | 1 | 1 | `scene_1m5` |
| row of the 3 m scene | 4 | 4 | 4 | 4 | `scene_3m0` |
| row of the 4.5 m scene | 7 | 7 | 7 | 7 | `scene_4m5` |
| code after a move from 5 m to 4.5 m in sleep | 9 | 9 | 9 | 9 | `scene_move` |
| wake-up to a valid winner (us) | at most 40 | 7.18 | 8.07 | 6.32 | `wake` |
| wake-up to the valid flag (us) | | 32.0 | 32.0 | 32.0 | `wake` |
| receptor step on 1 nA (mV) | 20 to 60 | 51.6 | 46.8 | 58.9 | `step` |
| row offset, sigma of 30 samples (%) | at most 8 | 5.64 | | | `row_offset` |
| retention through 200 us of sleep (mV) | within 10 at fast | | | 1.66 | `retention` |
| retention through 2 ms of sleep (mV, stretch) | within 10 at fast | | | 7.17 | `retention_2ms` |
| active supply current (uA) | at most 120 at tt | 44.1 | | 45.5 | `supply` |
| sleep supply current (uA) | at most 1 at fast | 0.145 | | 0.500 | `supply` |
| IBIAS pin asleep (V) | | 0.683 | | 0.640 | `supply` |
| receptor loop phase margin, 0.1 to 5 nA (deg) | at least 45 | 70.0 | 70.6 | 69.3 | `receptor_loop` |
| bus clamp phase margin (deg) | at least 45 | 69.1 | 74.7 | 68.3 | `clamp_loop` |
| start-up to every vo within 10 mV (us) | at most 100 | 69.2 | 72.6 | 69.1 | `startup` |
| lowest vo at 0.1 nA (V) | at least 0.55 | 0.847 | 0.945 | 0.717 | `row_op` |
| highest vo at 5 nA (V) | at most 1.1 | 0.983 | 1.072 | 0.868 | `row_op` |
| lowest slice tail voltage at 0.1 nA (V) | at least 0.15 | 0.361 | 0.407 | 0.298 | `row_op` |
| sequencer outputs unknown after reset | 0 | 0 | | | `logic_reset` |
| sequencer setup and hold slack (ns) | at least 0 | 796.9, 0.118 | | | `flow` |
| sequencer routing and DRC violations | 0 | 0 | | | `flow` |

The wake-up and step rows of the specification ask for the extracted row
slice, so their figures stand for the schematic until it is drawn. A
whole-channel run takes about 80 to 115 s of CPU, and the whole of CI takes
about 6 minutes on 8 cores.

## Design

The blocks, their sizes and the reasons for them are in the netlists under
`circuits/`, one block a file. The faults found in the plan, their fixes and
the runs that cover them are in `doc/design_review.rst`. Design failures met on
the way, with their causes and fixes, are in `doc/failures.rst`.

### Power-down and wake-up

In sleep the sequencer sets `sleep`, and the switches rest in HOLD (`sb` low,
`sc` high), so vf is isolated. The bias lines of the receptor load and
cascode and of the rectifier replicas carry 9 to 72 nA and up to 9 pF of gates,
so they are held by their own gate capacitance through sleep, and only their
masters' drains are cut off. Each row cuts its receptor branches with one
switch above the loads and one below the amplifiers. The other lines go to
their off rail, and IBIAS is steered into a dummy diode.

### Sequencer

| State | sleep | boost | sb | sc | Cycles at 1 MHz |
|---|---|---|---|---|---|
| RESET | 0 | 1, then 0 | 1 | 1 | 200 (boost for the first 50) |
| HOLD | 0 | 0 | 0 | 1 | 1 |
| SLEEP | 1 | 0 | 0 | 1 | 200 |
| WAKE | 0 | 0 | 0 | 1 | 32 |
| LATCH | 0 | 0 | 0 | 1 | 1 |
| GAP | 0 | 0 | 0 | 0 | 1 |
| ADAPT | 0 | 0 | 1 | 0 | 50 |

A frame runs SLEEP, WAKE and LATCH, then HOLD and SLEEP again. Every 16th
frame, and the first one after RESET, goes through GAP, ADAPT and GAP before
HOLD. At the end of WAKE the code is latched as row + 2 and `valid` rises if
the synchronised winner word has held one one-hot value for the last 4
cycles. Otherwise `miss` rises and the code keeps its value. The channel
benches shorten SLEEP to 20 cycles and ADAPT to 10 through module parameters.

### Layout rules

The row slice is not drawn yet. When it is, it must be covered by grounded
top metal that is open only over the photodiodes, with a guard ring around
each photodiode, because the diffusions of S_b and its dummy on the held node
collect photocurrent.

## What is not done

Everything that is not met or not built yet is listed in `signoff/pending`
with its reason, and `make check` prints it. The open items are the
real-number model and the sequencer bench around it, the drawn and extracted
row slice with its light shield, how often the receptors adapt, and the four
planted faults. `make check` ends in SIGNOFF OPEN until they are done.
