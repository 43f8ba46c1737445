jesrange ranging channel
========================

jesrange finds the distance of an object from 1.5 m to 5 m by depth from
focus. An 8 by 8 photodiode array lies on a sensor plane tilted against the
lens axis, so each row is in focus at its own distance. Every pixel has an
adaptive photoreceptor and a focus slice, each row sums its rectified
second derivatives as a current, and a winner-take-all picks the sharpest
row. The sequencer wakes the channel, latches the winner as a distance code
and puts the channel to sleep again. The adaptive node of every receptor is
held through sleep by a pfet switch whose charge injection is cancelled by
a half-size dummy and whose leakage is cancelled by an n+ diode, so the
channel wakes already adapted and sees only what changed since it last
adapted.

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
must read ``code`` only while ``valid`` is high. The first frame after RESET,
and after that the first frame that latches at least 1000 cycles after the
last ADAPT began, run an ADAPT phase of 50 cycles before the next sleep. With
the default SLEEP this is every fifth frame. Each ADAPT takes back about 7%
of a still object's response, so a still object's response halves in about
12 ms and falls to a tenth in about 40 ms (``many_frames``, schematic, fast and
tt), after which the object is part of the background.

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
     - 50, in the first frame 1000 cycles after the last ADAPT began

The frame lengths are module parameters of ``jesrange_seq``
(``SLEEP_CYCLES``, ``ADAPT_CYCLES``, ``ADAPT_PERIOD`` and the others), and the
channel testbenches shorten SLEEP to 20 cycles and ADAPT to 10. An object
that moves between rows during SLEEP is resolved later than one that
appears, because the previous frame's row keeps the winner word at first, so
you must not shorten ``WAKE_CYCLES`` on the strength of the wake-up figure.

HOLD lasts one cycle, so the receptors go to sleep before their outputs have
settled from the switching of ``sb`` and ``sc``. The retention figures are
for one row at 1 nA that rests in HOLD for 38 us before SLEEP. In the frame
after RESET the receptor outputs at the fast corner are still settling at
the latch and miss the 10 mV bound (11.5 mV, ``wake_held``). In a frame after
ADAPT, S_c moves the outputs just before SLEEP and the loop takes this back
after the wake, so against their values at the start of that SLEEP the
outputs at the latch fail the 10 mV bound. At 0.1 nA the outputs have not
settled back by the latch and fail the 10 mV bound there. These two cases
were run once outside CI at the fast corner, no bench of the sign-off runs
them, and their revision was not kept, so no figure of them is given.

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

The figures below come from these three corners:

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

The figures come from the ``signoff run`` of both configurations under
``signoff/`` that CI made on a clean clone of commit 1c91caf, with fixed
seeds, and the model rows from model bench runs outside CI on the tree of
6e18bf9, after the model's restart law, winner-take-all fit and amplifier pole
changed, with the same circuits and layout. Every bench that holds a row slice simulates its extraction (Magic,
capacitance only), with the bias generator, the kit buffers and the
sequencer as schematic or RTL. The receptor loop and the bus clamp are
simulated as schematic blocks, and ``row_sml`` runs schematic focus slices,
a clamp and a summer on bench bias currents, with no row slice. The model
figures come from the model bench, which fits the real-number model at each
corner from block runs on the extracted slice and runs it on the wake-up of
the ``wake`` bench. The rows marked unmet are open, and the stretch rows
(wake-up in 10 us, retention through 2 ms) gate nothing.

.. csv-table::
   :header: "Row", "Limit", "View", "tt", "slow", "fast", "Bench"
   :widths: 34, 12, 10, 10, 10, 10, 14

   "code of the 3 m scene", "6", "extracted", "6", "6", "6", "``scene_3m0``"
   "row of the 1.5 m, 3 m and 4.5 m scenes", "1, 4, 7", "extracted", "1, 4, 7", "1, 4, 7", "1, 4, 7", "``scene_*``"
   "row of the 3 m scene on 4.5 nA", "4", "extracted", "4", "4", "4", "``scene_bright``"
   "code after a move from 5 m to 4.5 m in sleep", "9", "extracted", "9", "9", "9", "``scene_move``"
   "wake-up to a valid winner, object that appears on a plain background (us)", "at most 40, stretch 10", "extracted", "1.31", "1.84", "1.31", "``wake``"
   "", "", "model", "1.12", "1.91", "1.25", "``model``"
   "model against transistors (%)", "within 15", "model", "-14.7", "+3.51", "-4.82", "``model``"
   "model's bar contrast of the sharp row against the transistors' 1 and 2 us after the wake (%)", "within 10", "model", "+0.76, -1.58", "-2.74, +0.93", "+3.45, -0.22", "``model``"
   "valid flag of that frame", "1", "extracted", "1", "1", "1", "``wake``"
   "receptor step on 1 nA (mV)", "20 to 60", "extracted", "49.5", "44.6", "56.7", "``step``"
   "row offset, sigma of 30 samples (%)", "at most 8", "extracted", "7.84", "", "", "``row_offset``"
   "row offset, sigma of 200 samples (%)", "at most 8", "extracted", "6.93", "", "", "``make offset200``"
   "still scene through ADAPT, row offset of its spread (%)", "at most 5.5", "extracted", "8.75, unmet", "", "", "``adapt_charge``"
   "retention through 200 us, one row at 1 nA, read at the latch against vo settled after a 38 us HOLD (mV)", "within 10 at fast", "extracted", "", "", "2.93", "``retention``"
   "the same with the sequencer's one-cycle HOLD, whole channel, frame after RESET", "within 10 at fast", "extracted", "", "", "11.5, unmet", "``wake_held``"
   "retention through 2 ms, one row at 1 nA after a 38 us HOLD (mV, stretch)", "within 10 at fast", "extracted", "", "", "-7.66", "``retention_2ms``"
   "receptor outputs at the latch after SLEEP (mV)", "within 10", "extracted", "8.52", "6.83", "11.5, unmet", "``wake_held``"
   "float of the receptor outputs in SLEEP (mV)", "within 30", "extracted", "-24.3", "-19.8", "-24.1", "``wake_held``"
   "worst bias line 5 us after the wake (mV)", "within 5", "extracted", "0.28", "0.76", "0.54", "``wake_held``"
   "worst bias line at the latch (mV)", "within 1", "extracted", "0.18", "0.13", "0.18", "``wake_held``"
   "still scene, shift after 48 frames (mV)", "within 15", "extracted", "-12.1", "-7.8", "-20.8, unmet", "``make frames``"
   "still scene, change over the last 16 frames (mV)", "within 2", "extracted", "-4.0, unmet", "-3.2, unmet", "-5.8, unmet", "``make frames``"
   "active supply current (uA)", "at most 120 at tt", "extracted", "50.7", "", "", "``supply``"
   "sleep supply current (uA)", "at most 1 at fast", "extracted", "", "", "0.532", "``supply``"
   "start-up to every vo within 10 mV (us)", "at most 100", "extracted", "69.6", "69.3", "69.7", "``startup``"
   "lowest vo at 0.1 nA (V)", "at least 0.55", "extracted", "0.847", "0.945", "0.715", "``row_op``"
   "highest vo at 5 nA (V)", "at most 1.1", "extracted", "0.983", "1.072", "0.868", "``row_op``"
   "lowest slice tail voltage (V)", "at least 0.15", "extracted", "0.366", "0.414", "0.301", "``row_op``"
   "row current at zero contrast, receptor outputs at 0.8 V (uA)", "at most 0.2", "schematic", "0.038", "0.152", "0.093", "``row_sml``"
   "receptor loop phase margin (deg)", "at least 45", "schematic", "70.4", "71.4", "69.5", "``receptor_loop``"
   "bus clamp phase margin (deg)", "at least 45", "schematic", "68.9", "74.6", "68.0", "``clamp_loop``"
   "failed checks of the sequencer bench", "0", "model", "0", "", "", "``logic_bench``"
   "sequencer outputs unknown after reset", "0", "RTL", "0", "", "", "``logic_reset``"
   "sequencer setup and hold slack (ns)", "at least 0", "routed", "796.8, 0.089", "", "", "``flow``"

The ``make frames`` and ``make offset200`` rows ran outside CI on the
extracted slice of the design of commit 1c91caf.

Plots
-----

The plots are drawn by ``make datasheet`` at the tt corner, here on the
design of commit 1c91caf. Each plot bench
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
   The step settles at 49.5 mV.

.. figure:: wake.png

   Wake-up of the whole channel (``plot_wake``, as ``wake``). The 3 m scene
   on a 1 nA background appears during the first full SLEEP. The receptor
   outputs wake within a few millivolts of their held values, the winner word
   goes from no bit to win3 (row 4) 1.31 us after the fall of sleep, and
   ``valid`` is asserted at the latch 32 us after it. ``other_win`` is the highest of the
   seven other winner bits. All eight rows are extracted row slices.

.. figure:: supply.png

   Supply current of VDDA through one frame (``plot_supply``, as
   ``supply``), with 1 nA on every pixel and the 20-cycle SLEEP of the
   channel testbenches. The current is averaged over each 1 us clock cycle.
   It is 50.7 uA awake and 0.185 uA in sleep at tt, and the IBIAS pin stays
   at 0.682 V. The current is back at its awake level within about 2 us of
   the fall of sleep.

.. figure:: code_distance.png

   Code against distance from the real-number model in 5 cm steps
   (``make record_distance``, model, ``model/params_tt.txt`` of 6e18bf9), drawn by
   ``scripts/plot_table.tcl``. The code changes at 1.75, 2.25, 2.75, 3.25,
   3.75, 4.25 and 4.80 m. The dips at 1.70 and 4.75 m are near ties between
   two rows, which the model's winner-take-all resolution of 2.8% does not
   part, so no code is latched there, nor at 1.30 and 1.35 m, outside the
   range.

Area
----

.. figure:: row_slice.png

   The drawn row slice, with the metal-5 shield hidden (``make picture``).

The row slice is 280 by 80 um (22,400 um2), the sign-off's figure for its
layout, which passes LVS, Magic's DRC and the kit's front-end rule poly.7
(``make kitrules``), which the sign-off's KLayout deck does not carry. Eight
pixel columns of 30 um sit left of a 40 um row end that holds the clamps, the
summer, the winner-take-all cell and the row's sleep switches. Because the sensor plane is
tilted, the rows of the array lie about 1.73 mm apart from the first to the
last. The array of eight slices therefore takes about 0.48 mm2 (1.73 mm by
0.28 mm), most of it the space between rows. This is an estimate, because
only one row slice is drawn and the array is not.

Long records from the model
---------------------------

Records too long for the transistors come from the real-number model with
the parameters that the model bench fitted on the extracted slice at tt
(``model/params_tt.txt``) and at fast (``model/params_fast.txt``), both
refitted on the present layout with the amplifier pole of the row wake-up. Each record is
compared with a few transistor points on the extracted row slice.

.. list-table::
   :header-rows: 1

   * - Record
     - Model
     - Transistor points
   * - code against distance, 1.3 to 5.5 m in 5 cm steps (``make record_distance``, tt)
     - see the plot above
     - rows 1, 4 and 7 for 1.5, 3 and 4.5 m at every corner (``scene_*``), and code 9 after a move from 5 m to 4.5 m (``scene_move``)
   * - still object at 3 m for 1 s at the fast corner and 70 C, 4300 frames, ADAPT as the sequencer schedules it (``make record_still_hot``)
     - the 64 outputs settle 9.6 mV below their first latch within 200 frames and stay there to the end of the record (``model/params_fast.txt`` of 6e18bf9). The object is latched as code 6 for the first 151 frames (about 37 ms), and after that its contrast has faded into the background and the latch reports ``miss``.
     - a row slice through 48 frames at fast moves -20.8 mV under the estimated residual light and is still moving (``make frames``, unmet), which the model, whose leakage is fitted in the dark, does not show

The model has no mismatch and no noise, and its leakage of vf is fitted in
the dark, so it shows the held state more kindly than the transistors under
residual light would.

What is not done
----------------

The following items are open, and ``make check`` ends in SIGNOFF OPEN until
they are done.

- The spread of the ADAPT charge between pixels gives a row offset of up to
  8.75% over 30 samples at tt on the extracted slice, against the project's
  5.5%.
- At the fast corner the receptor outputs are 11.5 mV off at the latch after
  the first full SLEEP, against 10 mV, because the node-a dummy kicks them as
  ``sb`` falls one cycle before SLEEP. This is the retention row through
  200 us of sleep, run with the sequencer's timing.
- Under the estimated residual light a still scene does not settle within
  48 frames (``make frames``), because the p+ of the switches on vf collect
  light that the n+ diode, sized for the dark leakage, does not cancel.
- The kit's KLayout DRC deck reports 32 ``dnwell.2`` errors, all inside the 8
  kit photodiode cells. The deck applies the general 6.3 um deep n-well
  spacing inside the kit's own photodiode cell, whose photo deep n-well the
  kit's Magic generator draws 5.3 um from its guard ring. Magic's full DRC of
  the same layout finds no error.
- The array and the bias generator are not drawn. The array's area is
  estimated from the row slice.
