jesrange ranging channel
========================

jesrange finds the distance of an object from 1.5 m to 5 m by depth from
focus. An 8 by 8 photodiode array lies on a sensor plane tilted against the
lens axis, so each row is in focus at its own distance. Every pixel has an
adaptive photoreceptor and a focus slice, each row sums its rectified
second derivatives as a current, and a winner-take-all picks the sharpest
row. The sequencer wakes the channel, latches the winner as a distance code
and puts the channel to sleep again. The adaptive node of every receptor is
held through sleep by a switch whose charge injection is cancelled by a
half-size dummy, so the channel wakes already adapted and sees only what
changed since it last adapted.

The channel is built in SKY130 from 1.8 V devices. It is delivered as the
analog top ``jesrange`` (SPICE, with one drawn row slice) and the sequencer
``jesrange_seq`` (SystemVerilog, built on sky130_fd_sc_hd).

Using the channel
-----------------

You supply VDDA, VDDD, a bias current of 1 uA into IBIAS and a 1 MHz clock
to the sequencer. After you release ``rst_n`` the sequencer holds RESET for
200 cycles, during which the receptors adapt to the scene in front of the
lens. Note that an object present during RESET becomes part of the adapted
background and is seen only once it moves or changes.

The channel then runs frames of SLEEP (200 cycles), WAKE (32 cycles) and
LATCH. At the end of WAKE the code is latched, and ``valid`` is asserted if
the synchronised winner word held one one-hot value for its last 4 cycles.
Otherwise ``miss`` is asserted and ``code`` keeps its previous value, so you
must read ``code`` only while ``valid`` is high. The first frame after RESET
and every 16th frame after it run an ADAPT phase of 50 cycles before the
next sleep, which lets a still object fade into the background over some
70 to 80 ms.

The code is the distance in half metres:

.. list-table::
   :header-rows: 1

   * - Sharpest row
     - Distance (m)
     - Code
   * - 1
     - 1.5
     - 3 (00000011)
   * - 2
     - 2.0
     - 4
   * - 3
     - 2.5
     - 5
   * - 4
     - 3.0
     - 6
   * - 5
     - 3.5
     - 7
   * - 6
     - 4.0
     - 8
   * - 7
     - 4.5
     - 9
   * - 8
     - 5.0
     - 10 (00001010)

Frame timing
------------

.. list-table::
   :header-rows: 1

   * - State
     - sleep
     - boost
     - sb
     - sc
     - Cycles at 1 MHz
   * - RESET
     - 0
     - 1, then 0
     - 1
     - 1
     - 200, boost for the first 50
   * - HOLD
     - 0
     - 0
     - 0
     - 1
     - 1
   * - SLEEP
     - 1
     - 0
     - 0
     - 1
     - 200
   * - WAKE
     - 0
     - 0
     - 0
     - 1
     - 32
   * - LATCH
     - 0
     - 0
     - 0
     - 1
     - 1
   * - GAP
     - 0
     - 0
     - 0
     - 0
     - 1
   * - ADAPT
     - 0
     - 0
     - 1
     - 0
     - 50

The frame lengths are module parameters of ``jesrange_seq``
(``SLEEP_CYCLES``, ``ADAPT_CYCLES`` and the others), and the channel
testbenches shorten SLEEP to 20 cycles and ADAPT to 10.

Pins
----

The analog top ``jesrange`` has these pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - logic supply of the sequencer and of the buffers that drive sleep, boost, sb and sc
   * - ibias
     - input
     - 1 uA into the pin from your own supply, kept flowing in sleep
   * - sleep
     - input
     - high powers the array down
   * - boost
     - input
     - raises the receptor load current six times at the start of RESET
   * - sb, sc
     - input
     - switches S_b and S_c of the adaptive node, as in the frame timing
   * - win0 to win7
     - output
     - one-hot winner word, win0 for row 1, low in sleep
   * - pd_r1_c1 to pd_r8_c8
     - analog
     - photodiode node of each pixel (row, column), where a testbench adds the photocurrent

The sequencer ``jesrange_seq`` has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - reset, active low, released on a clock edge
   * - win[7:0]
     - input
     - winner word from the analog top, through a two-flop synchroniser
   * - sleep, boost, sb, sc
     - output
     - controls of the analog top, through kit buffers (sky130_fd_sc_hd__buf_2)
   * - code[7:0]
     - output
     - distance code of the last valid frame
   * - valid
     - output
     - the code of this frame is valid
   * - miss
     - output
     - no single winner held at the end of WAKE

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA and VDDD
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - IBIAS
     - 1 uA
   * - Clock
     - 1 MHz
   * - Photocurrent of a pixel
     - 0.1 to 5 nA

Every figure below was simulated at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 70 C
     - low

Performance
-----------

The extracted columns come from the ``signoff run`` of both configurations
under ``signoff/`` that CI made on a clean clone of commit f7857a3, with fixed
seeds. The benches that hold a row slice simulate its extraction (Magic,
capacitance only), with the bias generator, the kit buffers and the
sequencer as schematic or RTL. The schematic columns come from
``signoff sim ... --schematic`` runs of the same benches where they are
given, and otherwise from the last schematic sign-off before the slice was
drawn. The schematic wake, retention, held-output and 4.5 nA figures come
from the runs that fixed the wake-up (design failures, "Held bias lines
kicked at wake-up"). The receptor loop and the bus clamp are simulated as
schematic blocks. The model columns are filled in from the model bench. The
rows marked unmet are open, and the stretch rows (wake-up in 10 us,
retention through 2 ms) gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Model tt
     - slow
     - fast
     - Extracted tt
     - slow
     - fast
     - Schematic tt
     - slow
     - fast
     - Bench
   * - code of the 3 m scene
     - 6
     -
     -
     -
     - 6
     -
     -
     -
     -
     -
     - ``scene_3m0``
   * - row of the 1.5 m, 3 m and 4.5 m scenes
     - 1, 4, 7
     -
     -
     -
     - 1, 4, 7
     - 1, 4, 7
     - 1, 4, 7
     -
     -
     -
     - ``scene_*``
   * - row of the 3 m scene on a 4.5 nA background
     - 4
     -
     -
     -
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
     - ``scene_bright``
   * - code after a move from 5 m to 4.5 m in sleep
     - 9
     -
     -
     -
     - 9
     - 9
     - 9
     -
     -
     -
     - ``scene_move``
   * - wake-up to a valid winner, full SLEEP (us)
     - at most 40
     - from the model bench
     - from the model bench
     - from the model bench
     - 14.0
     - 14.9
     - 12.6
     - 6.68
     - 11.2
     - 6.08
     - ``wake``
   * - wake-up time of the model against the transistors (%)
     - within 15
     - from the model bench
     - from the model bench
     - from the model bench
     -
     -
     -
     -
     -
     -
     - ``model``
   * - valid flag of that frame
     - 1
     -
     -
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - ``wake``
   * - receptor step on 1 nA (mV)
     - 20 to 60
     -
     -
     -
     - 49.3
     - 44.6
     - 56.6
     - 48.3
     - 43.9
     - 55.4
     - ``step``
   * - row offset, sigma of 30 samples (%)
     - at most 8
     -
     -
     -
     - 7.47
     -
     -
     - 5.82
     -
     -
     - ``row_offset``
   * - row offset, sigma of 200 samples (%), outside CI
     - at most 8
     -
     -
     -
     -
     -
     -
     - 7.40
     -
     -
     - ``make offset200``
   * - still scene through ADAPT, row offset of its spread, worst of 30 samples (%)
     - at most 5.5
     -
     -
     -
     - 1.90
     -
     -
     -
     -
     -
     - ``adapt_charge``
   * - retention through 200 us of sleep, read at the latch (mV)
     - within 10 at fast
     -
     -
     -
     -
     -
     - 29.1, unmet
     -
     -
     - 6.44
     - ``retention``
   * - retention through 2 ms of sleep (mV, stretch)
     - within 10 at fast
     -
     -
     -
     -
     -
     - 51.7, unmet
     -
     -
     - 17.7
     - ``retention_2ms``
   * - receptor outputs at the latch after the full SLEEP (mV)
     - within 10
     -
     -
     -
     - -16.6, unmet
     - -15.0, unmet
     - -10.4, unmet
     - 17.1
     - 18.0
     - 25.1
     - ``wake_held``
   * - active supply current (uA)
     - at most 120 at tt
     -
     -
     -
     - 40.0
     -
     - 43.0
     - 45.2
     -
     - 46.3
     - ``supply``
   * - sleep supply current (uA)
     - at most 1 at fast
     -
     -
     -
     - 0.467
     -
     - 0.803
     - 0.250
     -
     - 0.616
     - ``supply``
   * - IBIAS pin, asleep and awake (V)
     -
     -
     -
     -
     - 0.682
     -
     - 0.640
     -
     -
     -
     - ``supply``
   * - start-up to every vo within 10 mV (us)
     - at most 100
     -
     -
     -
     - 70.9
     - 74.2
     - 71.0
     -
     -
     -
     - ``startup``
   * - lowest vo at 0.1 nA (V)
     - at least 0.55
     -
     -
     -
     - 0.847
     - 0.945
     - 0.715
     -
     -
     -
     - ``row_op``
   * - highest vo at 5 nA (V)
     - at most 1.1
     -
     -
     -
     - 0.983
     - 1.072
     - 0.868
     -
     -
     -
     - ``row_op``
   * - lowest slice tail voltage at 0.1 nA (V)
     - at least 0.15
     -
     -
     -
     - 0.366
     - 0.413
     - 0.301
     -
     -
     -
     - ``row_op``
   * - receptor loop phase margin, 0.1 to 5 nA (deg)
     - at least 45
     -
     -
     -
     -
     -
     -
     - 73.0
     - 73.9
     - 72.3
     - ``receptor_loop``
   * - bus clamp phase margin (deg)
     - at least 45
     -
     -
     -
     -
     -
     -
     - 69.1
     - 74.7
     - 68.3
     - ``clamp_loop``
   * - sequencer outputs unknown after reset
     - 0
     -
     -
     -
     -
     -
     -
     - 0
     -
     -
     - ``logic_reset``
   * - sequencer setup and hold slack (ns)
     - at least 0
     -
     -
     -
     -
     -
     -
     - 796.9, 0.118
     -
     -
     - ``flow``
   * - sequencer routing and DRC violations
     - 0
     -
     -
     -
     -
     -
     -
     - 0
     -
     -
     - ``flow``

Plots
-----

The plots are drawn by ``make datasheet`` at the tt corner. Each plot bench
of ``sim/datasheet.toml`` is run with
``signoff sim sim/datasheet.toml BENCH --corner tt``, so it simulates the
extraction of the drawn row slice with the kit models, just as the sign-off
does, and ngspice draws the plot itself through gnuplot (``make datasheet``
installs gnuplot-nox when it runs as root). Each bench also
prints the figure of the sign-off bench that it follows, and these agree with
the extracted tt column above.

.. figure:: step.png

   Receptor step (``plot_step``, as ``step``). Pixel 4 of an extracted row
   slice steps from 1 nA to 1.1 nA in HOLD, and its neighbour stays at 1 nA.
   The step settles at 49.3 mV.

.. figure:: wake.png

   Wake-up of the whole channel (``plot_wake``, as ``wake``). The 3 m scene
   on a 1 nA background appears during the first full SLEEP. The receptor
   outputs return from floating in sleep, the winner word goes from no bit
   to win3 (row 4) 14.0 us after the fall of sleep, and ``valid`` is
   asserted at the latch 32 us after it. ``other_win`` is the highest of the
   seven other winner bits. All eight rows are extracted row slices.

.. figure:: supply.png

   Supply current of VDDA through one frame (``plot_supply``, as
   ``supply``), with 1 nA on every pixel and the 20-cycle SLEEP of the
   channel testbenches. The current is averaged over each 1 us clock cycle.
   It is 40.0 uA awake and 0.467 uA in sleep, and the IBIAS pin stays at
   0.682 V. The current reaches its awake level about 17 us after the fall of
   sleep.

.. figure:: code_distance.png

   Code against distance from the real-number model in 5 cm steps
   (``make record_distance``), drawn by ``scripts/plot_table.tcl``.

Area
----

.. figure:: row_slice.png

   The drawn row slice, with the metal-5 shield hidden (``make picture``).

The row slice is 280 by 80 um (22,400 um2), the sign-off's figure for its
layout, which passes LVS and Magic's DRC. Eight pixel columns of 30 um sit
left of a 40 um row end that holds the clamps, the summer, the
winner-take-all cell and the row's sleep switches. Because the sensor plane is
tilted, the rows of the array lie about 1.73 mm apart from the first to the
last. The array of eight slices therefore takes about 0.48 mm2 (1.73 mm by
0.28 mm), most of it the space between rows. This is an estimate, because
only one row slice is drawn and the array is not.

What is not done
----------------

The following items are open, and ``make check`` ends in SIGNOFF OPEN until
they are done.

- The real-number model and the self-checking sequencer bench around it are
  not in place, so the model columns above are not filled in and the plot of
  code against distance is not drawn yet. Until the model's record exists,
  ``make datasheet`` draws the other plots and then stops with a message.
  ``make logic`` checks the sequencer alone.
- The planted faults are not in place yet: the circuit fault that moves a
  model figure, the second circuit fault and the logic fault.
- The receptor outputs float in sleep between the row's load and foot cuts
  (0.45 to 0.56 V up in mid-sleep on the schematic) and return through the
  receptor loop. At the latch they are 10.4 to 16.6 mV off on the extracted
  slice against the 10 mV row (17 to 25 mV on the schematic). A row
  power-down that holds vo is needed.
- For the same reason, retention read at the end of WAKE is 29.1 mV at the
  fast corner on the extracted slice (6.4 mV on the schematic), against
  10 mV.
- The kit's KLayout DRC deck reports 32 ``dnwell.2`` errors, all inside the 8
  kit photodiode cells. The deck applies the general 6.3 um deep n-well
  spacing inside the kit's own photodiode cell, whose photo deep n-well the
  kit's Magic generator draws 5.3 um from its guard ring. Magic's full DRC of
  the same layout finds no error.
- At the crossing of ss, 1.62 V and 0 C with low resistors and capacitors,
  the sleep current is 1.46 uA (``make crossings``), against 1 uA at the fast
  corner. Its cause is not found yet.
