Design review
=============

The faults that the design review found in the plan and in the first two
landings are listed below under the review's own numbers, each with the fix
taken into the design and the run that covers it. Cases 1 to 7 come from the
first readings of the plan, cases 8 to 15 from the review of the first
whole-channel design on transistors, and cases 16 to 24 from the review of the
drawn row slice and the model. No limit was eased for any of them.

A run named as a bench is one that ``signoff run`` makes in CI at every
corner, because the bench has a row. The figures of these runs are in the
results of the README, which name the CI run that made them. A run outside
CI is marked as such, with the revision it was made on.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A fixed WAKE of 40 cycles at 1 MHz puts ``valid`` 41 us after the fall of ``sleep`` at every corner, past the 40 us wake limit, however fast the analog settles.
     - high
     - WAKE lasts 32 cycles, and the code is valid if the synchronised word has held one one-hot value for its last 4 cycles. The wake figure is timed on the analog winner word from the fall of ``sleep``.
     - ``wake`` (``t_valid_us``). ``make logic`` checks a late word, a word that never settles and a wrong word that is stable early.
   * - 2
     - The receptor input node was counted as the photodiode alone. The amplifier gate and the feedback source add 15 to 30 fF, so the damping at 0.1 nA falls to about 0.4 and the phase margin to 42 to 44 degrees.
     - high
     - The whole pd node is budgeted and the amplifier current is set to 9 nA.
     - ``receptor_loop`` at 0.1, 1 and 5 nA.
   * - 3
     - With a 2-pixel bar period each receptor's offset enters its row coherently with a weight of 2, and a 1/1 um feedback nfet gives two rows about 15% apart (sigma) against 8%.
     - high
     - Long feedback, amplifier and load devices, 2/2 um slice inputs, and a design aim of 6%, because 30 samples estimate sigma only to about 13%.
     - ``row_offset`` with 30 samples at tt, and ``make offset200`` with 200 samples on the extracted slice, outside CI (6.93%, recorded in the corner crossings).
   * - 4
     - A bus clamp is a two-stage loop whose right-half-plane zero sits at gm2/Cc, and a blurred row carries too little current for gm2, so the clamp oscillates.
     - high
     - A 0.25 uA floor current on each bus, removed in the summer by a matched copy, a 0.1 uA OTA tail and a poly nulling resistor in series with the Miller capacitor.
     - ``clamp_loop`` at no contrast and at the sharp-row current.
   * - 5
     - In RESET the amplifier drives C1 directly, so a cold start slews about 1.1 pF with 15 nA and takes 60 to 80 us.
     - medium
     - The load current rises six times during the first 50 of the 200 RESET cycles.
     - ``startup``.
   * - 6
     - Opening IBIAS in sleep leaves the bench's 1 uA with no path, so the pin runs out of compliance, 1 uA disappears from the supply reading and the stored charge kicks every bias line at wake-up.
     - medium
     - IBIAS stays in its master diode through sleep, so the pin voltage hardly moves. The bench feeds IBIAS from its own supply and the supply figures read VDDA alone.
     - ``supply`` prints ``sleep_ua``, ``ibias_ua`` and the IBIAS pin voltage asleep and awake.
   * - 7
     - Weak-inversion receptor devices put vo near 0.56 to 0.66 V at the fast corner and 1 nA, which leaves the slice tail about 70 mV.
     - medium
     - vo is held within 0.55 to 1.1 V over 0.1 to 5 nA by long feedback and amplifier nfets, and the slice keeps at least 0.15 V across its tail.
     - ``row_op`` (``op_vo_low``, ``op_vo_high``, ``op_tail``).
   * - 8
     - The held bias lines are kicked when ``sleep`` falls, because the masters' own nodes leave their values in sleep, and every receptor output was about 100 mV below its held value at the latch.
     - high
     - No master node leaves its value in sleep. Each line's master stops in sleep with every device on its line cut at the drain, and each pass is a T whose middle is parked on the off rail and whose line side closes only once the master is back. Retention is read at the end of WAKE with the other seven rows' gates on the bias lines.
     - ``wake_held`` (``wake_held_vo``, ``held_lines_5us``, ``held_lines_latch``) and ``retention``.
   * - 9
     - Every ADAPT leaves the switch's net charge on vf and takes back only a share of the standing error, so a still scene settles away from its adapted level, and the spread of that level between pixels is a row offset that no single-frame bench shows.
     - high
     - Measured rather than assumed. S_b and its dummy are pfets whose leakage is cancelled on vf, a dummy on node a takes back the charge of S_c, and the spread of the settled level is held to its own row, which is open (``signoff/pending``).
     - ``adapt_charge`` runs eight ADAPT cycles on a row slice with a still object on one pixel and 30 mismatch samples (``adapt_offset``). The many-frame run of case 21 shows the settling itself.
   * - 10
     - A first-order receptor model with a time constant proportional to 1/I reaches 8% and 20% of its step 53% and 34% too early, and has no term for the time in which the lines return and no slice conducts.
     - high
     - The model takes the two-pole loop, the zero-contrast current, a restart with a partial share before it, a delay, a step and a time constant fitted from a row wake-up with the array's loads, and a winner-take-all resolution, delay and lead charge fitted from eight cells at wake-up currents, besides the float of vo in sleep, the restart surge and the leakage of vf. Every parameter is fitted from block runs, none from the channel's own wake-up.
     - ``model`` prints the model's and the transistors' t_valid and their times to 10% and 50% of the sharp row's current (``model_wake``).
   * - 11
     - The code is latched only if the synchronised word has held for 4 cycles before cycle 32, so a channel that settles after about 26 us passes the wake row and raises ``miss`` in every frame.
     - medium
     - WAKE stays at 32 cycles, because a longer WAKE breaks the 40 us row.
     - ``wake`` (``wake_valid``).
   * - 12
     - Magic draws the kit photodiode only as 3 x 3 um units in their own rings, extracted as ``sky130_fd_pr__model__parasitic__diode_ps2dn``, so the 6 x 6 um schematic diode could be neither drawn in the pixel pitch nor matched in LVS.
     - medium
     - One unit a pixel, and the schematic uses the extracted device and size.
     - LVS of the row slice (``signoff run signoff/row_slice.toml``), and ``receptor_loop`` at 0.1 nA.
   * - 13
     - The step at the fast corner was 58.9 mV against 60 mV, and the drawn slice adds capacitance on vf that raises the gain.
     - medium
     - C1 has eleven units instead of twelve, with the row offset still met.
     - ``step`` on the extracted slice.
   * - 14
     - The whole channel at a 4.5 nA background did not finish at the slow corner.
     - medium
     - No oscillation was found. The run stalled in the simulator, because before the sequencer's first edge vf floats and a lit photodiode is forward biased. The scenes now start dark and light up once RESET holds, and the scene benches cap the time step at 250 ns.
     - ``scene_bright`` on the 3 m scene at 4.5 nA (row 4), with its CPU time in the design failures.
   * - 15
     - A row with no contrast still gives 0.04 uA at tt and 0.16 uA at slow, because the drains of the slice input pair sit at different voltages.
     - medium
     - Not cascoded, because a cascode on the pair alone leaves the slow corner at 0.13 uA (see the design failures). The current is common to every row and its spread is inside the measured row offset.
     - ``row_sml`` at zero contrast (``sml_zero_contrast``), and ``row_offset``.
   * - 16
     - The receptor outputs are pumped up in sleep, because the held vbp line follows the row's floating load sources down and the loads pass the row load switch's leakage into the outputs. Retention at the latch was 27.2 mV and the held outputs -19.2 mV on the extracted slice.
     - high
     - Every receptor is cut at its load drain and at its amplifier drain by low-leakage switches, with a dummy gate on pd that takes back the amplifier's channel charge at wake-up. Each focus slice is cut at its tail, and each slice input has a dummy that takes back the charge its channel gives up in sleep, so vo stays within the float row.
     - ``wake_held`` (``held_float`` at most 30 mV, the lines at 5 us and at the latch), ``retention`` at the latch, and ``retention_2ms`` printed.
   * - 17
     - The slice tail line vtail is grounded in sleep and comes back 12 to 14 us after wake on the extracted array, so no slice conducts before then.
     - high
     - Each slice is cut at its tail locally, so vtail is held like vbp, and its pass closes once its master is back.
     - ``wake`` on the extraction, with the 10 us stretch row printed, and vtail in ``wake_held`` at 5 us.
   * - 18
     - The rectifier line vrn falls to 0.41 V within 2 us of wake and is still 0.47 V low at the latch, because the bus reference ladder needs about 8 us once its current is back and the vrn and vrp passes close before it is.
     - medium
     - The ladder runs at 10 uA with a tenth of the resistance on a held line of its own, the vrn and vrp passes close once the ladder is back, and the rectifier replicas run at 0.1 uA, so the lines take up their float in sleep within a microsecond.
     - ``wake_held`` prints vrn and vrp at 5 us and at the latch.
   * - 19
     - The whole-channel benches kept ngspice's default gmin of 1e-12, so every junction on vf leaked about 1 pA through gmin.
     - medium
     - The channel bench body sets gmin to 1e-15, as the block benches do.
     - ``wake_held`` and ``retention`` on one row.
   * - 20
     - Tying the load sources to vbp in sleep puts the row switch's leakage on the floating vbp line, and keeping vbp driven with the loads cut below lets every load conduct into vo.
     - high
     - The loads are cut at their drains with low-leakage switches (case 16).
     - As case 16.
   * - 21
     - The leakage of vf never stops and has one sign, so vo drifts over many frames and each ADAPT takes back only a share of the standing error. At fast a still scene was 47.6 mV above its first frame after 64 frames and still rising.
     - high
     - S_b and its dummy are lvt pfets in an n-well on vdda, so every diffusion on vf is p+, and the smallest contacted n+ diode on vf takes their leakage back out. ADAPT is scheduled by time in cycles of the 1 MHz clock. The model carries the leakage of vf as a fitted drift.
     - ``many_frames`` runs a row slice through 48 frames of a still bar scene at every corner and prints vo at every latch, the standing shift and the change over the last 16 frames (``make frames``, outside CI, because a corner takes about 16 CPU-minutes, with its figures in the README). The model's still-scene record of 1 s at 70 C is ``make record_still_hot``, outside CI.
   * - 22
     - The "5 us return" rule and the 1 uA sleep limit conflict if the bus reference ladder and the vtail master are simply kept on in sleep.
     - medium
     - The ladder and the vtail master stop in sleep and return fast at wake-up (cases 17 and 18), and no master but those of vbp and vcas runs through sleep.
     - ``supply`` at fast asleep, with the photocurrent (``sleep_current``).

Cases 23 and 24 belong to the frame modes, which are not built yet, and stand
in ``signoff/pending``.

The project found five more cases of its own, and a sixth came from a
KLayout run of the kit's front-end rules on the drawn slice:

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - An object moves from 5 m to 4.5 m during sleep. The receptors wake near their old outputs, so row 8 leads for the first microseconds and a WAKE that ends early on a stable word latches code 10 instead of 9.
     - high
     - WAKE always lasts 32 cycles, and stability only decides between valid and miss.
     - ``scene_move`` (whole channel, code at the second wake) and the moving-object case of ``make logic``.
   * - The RESET boost ended as S_b opened, so vf was left set for six times the load current and vo landed far below its range.
     - high
     - The boost is a sequencer output of its own. It lasts the first 50 of the 200 RESET cycles, so the loop settles at its normal current for 150 cycles before S_b opens.
     - ``startup``, and the boost timing in ``sequencer_check`` and ``make logic``.
   * - Nothing shielded the held node from light. The S_b and dummy diffusions on vf collect photocurrent, and 0.1 um2 of lit junction alone loses about 2.8 fC in 200 us.
     - high
     - The drawn slice is covered by grounded metal 5 that is open only over each photodiode, with the kit's guard rings around each photodiode and no diffusion of vf or node a under an opening.
     - DRC and LVS of the row slice, and ``retention`` and ``retention_2ms`` with an estimated residual photocurrent at vf and vo.
   * - Rows omitted their conditions: retention after a 38 us HOLD at 1 nA, wake-up for an appearing object, zero-contrast current on schematic slices at 0.8 V.
     - medium
     - Named. Retention is unmet at fast with the one-cycle HOLD.
     - ``wake_held_vo``, ``wake``, ``row_sml``
   * - The lower half of the S_b diffusion ended 0.20 um past its gate on vf in every pixel, below the kit's 0.25 um source and drain length (poly.7), which the sign-off's KLayout deck does not carry.
     - high
     - The diffusion runs 0.25 um past the gate over its whole width, and the dummy stands 0.05 um nearer, so the p+ on vf keeps its 1.60 um2.
     - ``make kitrules`` in ``make check`` (0 errors), and the planted ``short_source_drain`` in ``make tests`` (8 errors).
   * - The model's restart fit had two near-equal minima, because the row passes part of its law before restarting, and eight winner-take-all cells at wake-up currents need far more lead than the two-cell fit.
     - high
     - A partial share before the restart, a fit that fails on a second minimum, and an eight-cell lead-charge fit.
     - ``model`` (``model_wake``), and the restart-fit cases of ``make tests``.
   * - The model's amplifier pole, fitted to awake steps, regained the wake-up contrast 18% too slowly at slow.
     - high
     - The pole is fitted to the row wake-up's contrast from 1 to 2 us.
     - ``model`` (``model_rise_1us``, ``model_rise_2us``, ``model_wake``), ``make tests``.
