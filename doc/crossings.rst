Corner crossings
================

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, with ``make crossings``
(``sim/crossings.toml``, ``scripts/crossings.tcl``). The benches that hold a
row slice simulate its extraction, and the others simulate the schematic
blocks. No mismatch was simulated. The crossings are:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - cold_slow
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - hot_fast_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 70 C
     - high

Results
-------

The table holds the run of ``make crossings`` on the design of commit
1c91caf (the circuits of the CI run that the README names), with the row
slice extracted. It took 8 minutes with its 6 jobs on 8 cores, beside other
runs. No mismatch was simulated, so the still-object figures of
``adapt_charge`` carry no spread between pixels.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - cold_slow
     - hot_fast_low
     - ss_low_rc
     - ff_high_rc
   * - receptor phase margin, worst of 0.1 to 5 nA (at least 45 deg)
     - 70.6
     - 69.9
     - 69.8
     - 71.1
   * - lowest vo at 0.1 nA (at least 0.55 V)
     - 0.945
     - 0.716
     - 0.945
     - 0.715
   * - highest vo at 5 nA (at most 1.1 V)
     - 1.072
     - 0.869
     - 1.072
     - 0.868
   * - lowest slice tail voltage (at least 0.15 V)
     - 0.413
     - 0.300
     - 0.413
     - 0.302
   * - row current at zero contrast (at most 0.2 uA)
     - 0.099
     - 0.043
     - 0.048
     - 0.044
   * - bus clamp phase margin (at least 45 deg)
     - 69.1
     - 66.7
     - 65.5
     - 72.1
   * - receptor step on 1 nA (20 to 60 mV)
     - 46.0
     - 56.6
     - 47.3
     - 53.0
   * - start-up (at most 100 us)
     - 68.3
     - 69.8
     - 67.9
     - 71.7
   * - still object through ADAPT: shift a cycle (mV), share (%), standing level (mV)
     - 1.14, 10.1, 11.3
     - -0.23, 10.7, -2.1
     - 1.16, 11.6, 10.0
     - -0.39, 7.1, -5.5
   * - retention through 200 us, read at the latch (within 10 mV)
     - 0.39
     - 0.70
     - -0.66
     - 4.21
   * - receptor outputs at the latch after the full SLEEP (within 10 mV)
     - 6.71
     - 7.99
     - 6.60
     - 7.63
   * - float of the outputs at the end of SLEEP (within 30 mV)
     - -20.4
     - -13.4
     - -20.6
     - -22.9
   * - worst bias line 5 us after the wake and at the latch (within 5 and 1 mV)
     - -0.33, 0.16
     - -1.38, -0.33
     - -1.25, 0.18
     - 0.76, 0.44
   * - active and sleep supply current (uA)
     - 51.8, 0.177
     - 50.6, 0.380
     - 50.4, 0.177
     - 51.9, 0.532
   * - code and row of the 3 m scene (6 and 4)
     - 6, 4
     - 6, 4
     - 6, 4
     - 6, 4

Findings
--------

Every figure stays within its limit at every crossing, and the script found
no line with a miss or a failure (``build/crossings/summary.txt``). The held
outputs at the latch, which miss the 10 mV row at the fast corner
(11.5 mV), stay within 8.0 mV at the four crossings, and the worst of them is
hot_fast_low (ff, 1.62 V, 70 C). ``retention`` and ``wake_held`` were added to
the crossings with the power-down of the rows.

An earlier run of the crossings, before the power-down, found 1.46 uA of
sleep current at ss_low_rc from the bus clamps, which led to the clamps'
sleep switches (see the design failures, "Bus clamps conducting in sleep").

Row offset with 200 samples
---------------------------

``row_offset`` ran with 200 mismatch samples at tt on the extracted slice of
the design of commit 1c91caf, with the command of ``make offset200`` and 4
jobs instead of 2 (``signoff sim signoff/jesrange.toml row_offset --corner tt
--samples 200 -j 4``). The sigma of the offset is 6.93% against the 8% limit,
where the 30 samples of the CI run give 7.84%. The uniform-light offset has a
sigma of 2.85%, and the sharp row carries 1.38 to 1.84 uA (sigma 0.084 uA).
Before the slice was drawn, the same run on the schematic gave 7.40%.
