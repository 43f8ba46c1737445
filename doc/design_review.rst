Design review
=============

Faults found in the plan before the circuits were designed are listed below, each with the fix taken into the design and the run that covers it. Cases 1 to 7 come from the first reading of the plan, cases 8 to 11 from a second one. No limit was eased for any of them.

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
     - ``row_offset`` with 30 samples at typical. The 200-sample run outside CI is not run yet.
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
     - The row slice must be covered by grounded top metal that is open only over the photodiodes, with a guard ring around each photodiode. The layout is not drawn yet, so this stands as a rule of the layout and as a pending item.
     - ``retention`` and ``retention_2ms`` add an estimated residual photocurrent at vf and vo.
   * - 11
     - Each ADAPT joins node a, charged to vo in HOLD, to vf. This is a switched-capacitor path that removes about C_a/C2 of a still object's response in every frame.
     - medium
     - The case holds: each ADAPT takes 4.0 to 4.7% of the response (10 us ADAPT, ``still_object``, schematic). The sequencer now enters ADAPT only every 16 frames, which stretches the decay of a still object from about 6 ms to 64 to 92 ms. How often to adapt must be set again from node a's extracted capacitance, so the case stays on the pending list.
     - ``still_object`` measures the loss in each ADAPT at every corner.
