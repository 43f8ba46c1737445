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

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - cold_slow
     - hot_fast_low
     - ss_low_rc
     - ff_high_rc
   * - receptor phase margin, worst of 0.1 to 5 nA (at least 45 deg)
     - 73.2
     - 72.5
     - 72.4
     - 73.8
   * - lowest vo at 0.1 nA (at least 0.55 V)
     - 0.945
     - 0.716
     - 0.945
     - 0.715
   * - highest vo at 5 nA (at most 1.1 V)
     - 1.072
     - 0.868
     - 1.072
     - 0.868
   * - lowest slice tail voltage (at least 0.15 V)
     - 0.413
     - 0.300
     - 0.412
     - 0.302
   * - row SML at zero contrast and at 36 mV (uA)
     - 0.104, 1.215
     - 0.045, 1.165
     - 0.050, 1.200
     - 0.047, 1.202
   * - bus clamp phase margin (at least 45 deg)
     - 69.2
     - 66.9
     - 65.5
     - 72.2
   * - receptor step on 1 nA (20 to 60 mV)
     - 45.9
     - 56.6
     - 47.2
     - 53.0
   * - start-up (at most 100 us)
     - 73.3
     - 71.1
     - 73.4
     - 73.1
   * - still scene through ADAPT, row offset of its spread (at most 5.5%)
     - 1.48
     - 2.17
     - 2.39
     - 2.28
   * - active and sleep supply current (uA)
     - 38.7, 0.55
     - 40.3, 0.76
     - 38.7, 1.46 (39.3, 0.219 after the fix)
     - 41.6, 0.65
   * - code and row of the 3 m scene (6 and 4)
     - 6, 4
     - 6, 4
     - 6, 4
     - 6, 4

Findings
--------

The first run of the whole channel stopped at every crossing with a time
reversal in the co-simulation bridge. The sequencer's outputs now follow the
clock edge by 200 ns (see the design failures), and the 3 m scene and the
supply bench were run again at the crossings with that change. The table
holds the second runs.

The sleep current at ss_low_rc was 1.46 uA, above the 1 uA that the
specification sets at the fast corner alone. In sleep the bus clamps lost
their tails, their output gates floated, and a path ran from VDDA through the
bus2 clamp device, the slices' rectifiers and the bus1 clamp device to ground
(168 nA a row at ss_low_rc, 38 nA at cold_slow). Each clamp now turns its
output devices off in sleep (see the design failures, "Bus clamps conducting
in sleep"). ``supply`` at ss_low_rc, rerun alone on the extracted slice after
the fix, gives 0.219 uA asleep and 39.3 uA awake. The other figures in the
table come from the runs before the fix. Every figure stays within its limit
at every crossing.

Row offset with 200 samples
---------------------------

``make offset200`` ran ``row_offset`` with 200 mismatch samples at tt on the
schematic, before the slice was drawn. The sigma of the offset is 7.40%
against the 8% limit, where the first 30 of the same samples give 5.72% and
the 30 samples of the sign-off gave 5.82%. The uniform-light offset has a
sigma of 3.22%, and the sharp row carries 1.53 to 2.02 uA (sigma 0.098 uA).
On the extracted slice, the 30 samples of the sign-off give 7.47%, with a
sharp row of 1.60 uA at the nominal point against 1.76 uA on the schematic.
The 200-sample run was not repeated on the extraction. After the bus clamps'
sleep switches the 30 samples of the sign-off give 6.75% (CI run of f1ea4e4).
