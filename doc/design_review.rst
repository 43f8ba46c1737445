Design review
=============

Faults found in the plan before the circuits were designed are listed below, each with the fix taken into the design and the run that covers it. Cases 1 to 7 come from the first reading of the plan, cases 8 to 11 from a second one, cases 12 to 19 from the review of the first whole-channel design on transistors, and case 20 from the review of the real-number model's plan. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A fixed WAKE of 40 cycles at 1 MHz puts ``valid`` 41 us after the fall of ``sleep`` at every corner, past the 40 us wake limit, however fast the analog settles. The wake figure would then only count clock cycles.
     - high
     - WAKE lasts 32 cycles, and the code is valid if the synchronised word has held one one-hot value for its last 4 cycles (see case 8). The wake figure is timed on the analog winner word from the fall of ``sleep``.
     - ``wake`` prints ``t_valid_us`` and ``t_code_us`` at every corner. ``make logic`` checks a late word, a word that never settles and a wrong word that is stable early.
   * - 2
     - The receptor input node was counted as the photodiode alone. The amplifier gate and the feedback source add 15 to 30 fF, so the damping at 0.1 nA falls to about 0.4 and the phase margin to 42 to 44 degrees.
     - high
     - The whole pd node is budgeted (about 49 fF with a 6 x 6 um photodiode) and the amplifier current is set to 9 nA.
     - ``receptor_loop`` at 0.1, 1 and 5 nA at every corner.
   * - 3
     - With a 2-pixel bar period each receptor's offset enters its row coherently with a weight of 2. A 1/1 um feedback nfet alone gives 4.5 mV and two rows differ by about 15 % sigma against the 8 % limit.
     - high
     - Long feedback, amplifier and load devices for a vo offset near 1.5 mV sigma, 2/2 um slice inputs, and a budget that uses the coherent weight. The design aims at 6 % because 30 samples estimate sigma only to about 13 %.
     - ``row_offset`` with 30 samples at typical, and ``make offset200`` with 200 samples outside CI (7.40%, see the corner crossings).
   * - 4
     - A bus clamp is a two-stage loop whose right-half-plane zero sits at gm2/Cc. A blurred row carries only nanoamps, so gm2 falls far below gm1 and the clamp oscillates (seven rows of the 1.5 m scene).
     - high
     - A 0.25 uA floor current on each bus, removed in the summer by a matched copy, an OTA tail of 0.1 uA and a poly nulling resistor in series with the Miller capacitor.
     - ``clamp_loop`` with no contrast and at the sharp-row current, at every corner, reporting the worse margin.
   * - 5
     - In RESET the amplifier drives C1 directly, so a cold start slews about 1.1 pF with 15 nA and takes 60 to 80 us.
     - medium
     - The load current rises 6 times during the first 50 of the 200 RESET cycles (see case 9 and the start-up entry of the design failures).
     - ``startup`` at every corner.
   * - 6
     - Opening IBIAS in sleep leaves the bench's 1 uA with no path. The pin runs out of compliance, 1 uA disappears from the supply reading and the stored charge kicks every bias line at wake-up.
     - medium
     - In sleep IBIAS is steered into a matched dummy diode. The bench feeds IBIAS from its own supply and the supply figures read VDDA alone.
     - ``supply`` prints ``sleep_ua``, ``ibias_ua`` and the IBIAS pin voltage asleep and awake.
   * - 7
     - Weak-inversion receptor devices put vo near 0.56 to 0.66 V at the fast corner and 1 nA, and lower at 0.1 nA, leaving the slice tail about 70 mV.
     - medium
     - vo is held within 0.55 to 1.1 V over 0.1 to 5 nA by long feedback and amplifier nfets, and the slice keeps at least 0.15 V across its tail.
     - ``row_op`` prints the lowest and highest vo and the lowest tail voltage at 0.1 and 5 nA at every corner, held to the project's own rows.
   * - 8
     - An object moves from 5 m to 4.5 m during sleep. The receptors wake near their old outputs, so row 8 leads for the first microseconds and a WAKE that ends early on a stable word latches code 10 instead of 9.
     - high
     - WAKE always lasts 32 cycles, which still meets the 40 us limit, and stability only decides between valid and miss.
     - ``scene_move`` (whole channel, code at the second wake) and the moving-object case of ``make logic``.
   * - 9
     - The RESET boost ended as S_b opened, so vf was left set for six times the load current and vo landed far below its range.
     - high
     - The boost is a sequencer output of its own. It lasts the first 50 of the 200 RESET cycles, so the loop settles at its normal current for 150 cycles before S_b opens.
     - ``startup`` and ``receptor_tran``, and the boost timing in ``sequencer_check`` and ``make logic``.
   * - 10
     - Nothing shields the held node from light. The S_b and dummy diffusions on vf collect photocurrent, and 0.1 um2 of lit junction alone loses about 2.8 fC in 200 us against the 1 fC budget.
     - high
     - The row slice is covered by grounded metal 5 that is open only over the photodiodes, with the kit's guard rings around each photodiode (case 19).
     - ``retention`` and ``retention_2ms`` add an estimated residual photocurrent at vf and vo.
   * - 11
     - Each ADAPT joins node a, charged to vo in HOLD, to vf. This is a switched-capacitor path that removes about C_a/C2 of a still object's response in every frame.
     - medium
     - The case holds: each ADAPT takes 4.0 to 4.7% of the response (10 us ADAPT, ``still_object``, schematic). The sequencer now enters ADAPT only every 16 frames, which stretches the decay of a still object from about 6 ms to 64 to 92 ms. How often to adapt must be set again from node a's extracted capacitance, so the case stays on the pending list.
     - ``still_object`` measures the loss in each ADAPT at every corner.
   * - 12
     - With the full 200-cycle SLEEP the held bias lines are kicked when ``sleep`` falls, because the masters' own nodes leave their values in sleep and dump charge on the lines when the pass switches close. Every receptor output was 97 to 111 mV below its held value at the latch (3 m scene, schematic, fast and tt).
     - high
     - The vbp and vcas masters run through sleep as diodes on their own nodes and IBIAS stays in its master, so the lines come back within 0.7 mV. The receptor outputs still float in sleep and are 13.6 to 19.7 mV off at the latch on the schematic and up to 19.2 mV on the extracted slice (CI run of f1ea4e4), against the project's own 10 mV row, which stays on the pending list with the retention row (see the design failures).
     - ``wake_held`` prints each held line and the worst receptor output of rows 3 to 5 at the latch at every corner (``wake_held_vo``). ``retention`` is read at the end of WAKE with the other seven rows' gates on the bias lines (27.2 mV at fast on the extracted slice, unmet).
   * - 13
     - Every ADAPT leaves the switch's net charge on vf and takes back only a share of the standing error, so a still scene settles away from its adapted level, and the spread of that level between pixels is a row offset that no single-frame bench shows.
     - high
     - Measured rather than assumed: on the extracted slice each ADAPT moves a still pixel by 0.1 to 0.8 mV and takes back 3.8 to 7.6% of the error (tt, fast and the four crossings), so a still scene settles 2 to 16 mV from its adapted level, and the spread of that level adds at most 1.9% to the row offset over 30 samples at tt. No circuit change was made. ADAPT stays at every 16 frames, which sets how long a still object stays visible (a decay of about 80 ms).
     - ``adapt_charge`` runs eight ADAPT cycles on a row slice with a still object on one pixel and prints the shift per cycle (mean and sigma), the share and the standing offset, with 30 mismatch samples at every corner (``adapt_offset``).
   * - 14
     - The code is latched only if the synchronised word has held for 4 cycles before cycle 32, so a channel that settles after about 26 us passes the wake row and raises ``miss`` in every frame.
     - medium
     - WAKE stays at 32 cycles, because a longer WAKE breaks the 40 us row.
     - ``wake`` prints ``valid`` at every corner, held to 1 (``wake_valid``).
   * - 15
     - Magic draws the kit photodiode only as 3 x 3 um units in their own rings, extracted as ``sky130_fd_pr__model__parasitic__diode_ps2dn``, so the 6 x 6 um schematic diode could be neither drawn in the pixel pitch nor matched in LVS.
     - medium
     - One unit a pixel, and the schematic uses the extracted device and size.
     - LVS of the row slice, and ``receptor_loop`` at 0.1 nA at every corner.
   * - 16
     - The step at the fast corner was 58.9 mV against 60 mV, and the drawn slice adds capacitance on vf that raises the gain.
     - medium
     - C1 has eleven units instead of twelve. The step on the extracted slice is 44.6 to 56.6 mV, 3.4 mV inside the upper limit, with the row offset still met.
     - ``step`` on the extracted slice at every corner, and ``row_offset``.
   * - 17
     - The whole channel at a 4.5 nA background did not finish at the slow corner.
     - medium
     - No oscillation was found. The run stalled in the simulator, because before the sequencer's first edge vf floats and a lit photodiode is forward biased. The scenes now start dark and light up once RESET holds, and the scene benches cap the time step at 250 ns.
     - ``scene_bright`` on the 3 m scene at 4.5 nA at every corner (row 4), 77 to 89 s of CPU on the schematic.
   * - 18
     - A row with no contrast still gives 0.04 uA at tt and 0.16 uA at slow, because the drains of the slice input pair sit at different voltages.
     - medium
     - Not cascoded. A cascode on the pair alone leaves the slow corner at 0.13 uA, because the slice mirror's own drains differ by 0.33 V there (see the design failures). The current is common to every row and its spread is inside the measured row offset.
     - ``row_sml`` at zero contrast at every corner, and ``row_offset``.
   * - 19
     - The S_b and dummy diffusions on vf collect light, which the schematic only estimates.
     - high
     - The drawn slice is covered by a grounded metal-5 shield that is open only over each photodiode, each photodiode has its own guard rings with the p+ ring on VSSA, and no diffusion of vf or node a lies under an opening.
     - DRC and LVS of the row slice, and ``retention`` with the estimated residual photocurrent.
   * - 20
     - By calculation, a first-order receptor model with a time constant proportional to 1/I reaches 8% and 20% of its step 53% and 34% too early against the two-pole loop, and it has no term for the 3 to 5 us in which vtp and vtail return and no slice conducts. The model's wake-up time would then agree by chance or not at all.
     - high
     - The model takes the two-pole loop (input pole proportional to the light, amplifier pole fixed), the zero-contrast current, and a restart fitted from a row wake-up with the array's loads. That run showed that the row ends come back about 14 us after wake, not 3 to 5 us, because the slices kick the held vrn line and its 9 nA master restores it slowly, so the restart has a delay, a share and a time constant, and the float of vo in sleep and the restart surge are modelled too. Every parameter is fitted from block runs, none from the channel's own wake-up.
     - The model bench (``model``) prints the model's and the transistors' t_valid and their times to 10% and 50% of the sharp row's current at every corner (``model_wake``).
