Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure names the
bench and the corner of its ``signoff sim`` run, and whether that run
simulated the schematic or the extracted row slice.

Receptor output above 1.1 V at the slow corner
----------------------------------------------

With a standard-threshold feedback nfet, vo rose above the 1.1 V that the
focus slice inputs allow at the slow corner and 5 nA. The feedback gate vf
must sit a threshold above the photodiode node, and vo follows vf. The
feedback nfet is now an lvt device of the same 1/16 size, which puts vo
between 0.94 and 1.08 V at the slow corner (``receptor_op``).

Slice tail and bus devices out of headroom at the slow corner
-------------------------------------------------------------

The focus slice inputs, the bus2 rectifier nfet and the summer's pfet
cascodes ran out of drain-source voltage at the slow corner, so the tail and
the bus copies left saturation. They are lvt devices now. The lowest tail
voltage is 0.30 V at the fast corner and 0.1 nA (``row_op``).

RESET boost ending as S_b opens
-------------------------------

The receptor load runs at six times its current while the boost is on. When
the boost ended together with RESET, vf was left set for the boosted current
and vo landed about 0.35 V low in ADAPT (``receptor_tran``). The boost is now
a sequencer output of its own that ends well before RESET, so the loop
settles at its normal current before S_b opens.

Start-up slower than 100 us
---------------------------

With the boost on for the first 150 of the 200 RESET cycles, vo sat about
96 mV above its final value until the boost ended and settled 15 us later,
so every receptor was ready only after about 165 us at every corner
(``startup``). Without any boost the loop needs 88 to 144 us. The boost now
lasts the first 50 cycles, which leaves 150 cycles for the loop to settle at
its normal current before S_b opens.

Bias lines too slow to return after sleep
-----------------------------------------

The first whole-channel run at tt latched a miss. Every row gave the same
current after wake-up, because the receptor load, cascode and rectifier lines
had been pulled to their rails in sleep. Their masters carry 9 to 72 nA, and
the lines carry up to 9 pF of gates across the array, so they need more than
100 us to return. These four lines are now held by their own gate
capacitance through sleep, with only the masters' drains cut off, and the
receptor branches are cut by two switches in each row instead. The 3 m scene
then gives code 6 (``scene_3m0``, tt).

Winner-take-all without a winner at the slow corner
---------------------------------------------------

The three scenes latched a miss at the slow corner, and the wake-up never
settled. With ideal row currents of 1.2 uA against 0.25 uA, the standard-Vt
pfet diode that copies the winner's M2 current needed more than 1.1 V at the
slow corner, so the drain of the winner's M2 fell to vc and the copy never
reached I_C/2. The mirror pair is now lvt, which leaves the winner's drain at
0.86 V and its compare node at 1.55 V at the slow corner (8-cell operating
point, schematic).

Bias current of the bus floor line 11% high
-------------------------------------------

The 1/8 sink that feeds the vfp master gave 11% more than half a 1/4 unit,
so vref1 and vref2 came out at 0.55 and 1.33 V at tt. Its length is now 8.9 um,
which gives 0.50 and 1.20 V (``row_op``).

Row offset above 8%
-------------------

The first row offset run gave 9.2% sigma over 30 samples at tt against the
8% limit (``row_offset``). The receptor outputs alone differed by 2.7 mV
sigma against the 1.5 mV of the plan. The runs that followed are these, all
30 samples at tt on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - Row offset
     - Step at fast
   * - feedback nfet and load pfet as two 2/16 devices in series instead of 1/16
     - 8.6%
     - 44.7 mV
   * - the same, and C1 of thirteen units instead of ten
     - 5.5%
     - 62.5 mV, above the 60 mV limit
   * - the same, and C1 of twelve units
     - 5.6%
     - 58.9 mV

The larger devices cost nothing in the loop, because their gates sit on vf
and on the held vbp line. The higher gain lifts the focus signal, while the
adapted offsets of vo stay where they are. The design keeps the last line.
The step at the fast corner is left with 1.1 mV of margin.

Code latched one cycle early
----------------------------

The sequencer judged the winner word over the four cycles that ended one
cycle before WAKE ended, and took the code from the second-to-last cycle. A
change in the last cycle was missed. The stability count now includes the
current cycle and the code comes from the synchronised word itself
(``make logic``).

Whole-channel run over its time budget
--------------------------------------

The first whole-channel run took 4.4 minutes of CPU, against 3 minutes.
About 50 time points a cycle were spent on the edges of the analog clock.
The benches now use the KLU solver and give the sequencer a digital clock,
which is not an analog pin of the channel.

Co-simulation voided at a latch
-------------------------------

The first ``scene_move`` run stopped with a time reversal in Icarus's
d_cosim bridge at the second latch, although the code it read was right.
Time steps that end on an output event could not be cut back to it within
the 33 ps margin that a 100 ps output delay leaves. The sequencer's outputs
now leave the bridge 10 ns after the clock edge, which is nothing against the
1 us cycle, and the run completes at every corner.

Wake-up timed past the end of WAKE
----------------------------------

The first ``wake`` run gave 65 us at tt, because it asked for the right word
to hold to the end of the run, and the winner outputs fall in the next
sleep. The wake-up is now timed within the awake window that ends at the
next rise of ``sleep``.

Photodiode that Magic cannot draw
---------------------------------

The receptor was simulated with a 6 x 6 um kit photodiode. Magic's
generator draws the kit photodiode only as 3 x 3 um units inside their own
n-well and deep n-well rings, and two units do not fit the 30 um pixel pitch
with the deep n-well spacing. Each pixel now has one unit, and the schematic
uses the device and size that Magic extracts from it
(``sky130_fd_pr__model__parasitic__diode_ps2dn``, area 9). The smaller input
node raises the receptor's phase margin at 0.1 nA to 72.3 to 73.9 degrees
(``receptor_loop``, schematic, every corner).

Step too close to its upper limit
---------------------------------

The step at the fast corner was 58.9 mV against the 60 mV limit, and every
femtofarad that the drawn slice adds from vf to ground raises the transient
gain. C1 now has eleven units instead of twelve, which gives a gain of
12/kappa and a step of 48.2, 43.8 and 55.4 mV at tt, slow and fast
(``step``, schematic). The row offset rose from 5.64% to 5.82% sigma over
30 samples (``row_offset``, schematic, tt).

Held bias lines kicked at wake-up
---------------------------------

With the full 200-cycle SLEEP every receptor output was 97 to 111 mV below
its held value when the code was latched (``wake_held``, schematic, fast and
tt). In sleep the masters' own nodes left their values (vbp_d rose 0.94 V,
vcas_d fell 0.79 V and vrn_d fell to 0 V at fast), and their charge landed
on the held lines when the pass switches closed. vbp peaked 40 mV high 2 us
after wake, and the receptor output moves about 12 mV for each mV of vbp.
The vbp and vcas masters now run through sleep as diodes on their own nodes,
and IBIAS stays in its master, so the held lines are back within 0.7 mV at
the latch. Driving vbp through sleep without a pass switch was tried first
and left vo 409 mV low, and floating diode nodes for vrn and vrp leaked 0.37
to 0.82 V in sleep. The sleep current rose from 0.50 to 0.62 uA at fast
(``supply``).

Whole channel stalled at the top of the photocurrent range
----------------------------------------------------------

The 3 m scene on a 4.5 nA background stopped with a time step too small at a
photodiode node. No oscillation was found. Before the sequencer's first
clock edge, sb and sc are both low, so vf floats near ground and a lit
photodiode is forward biased. The scenes now start dark and light up once
the sequencer holds RESET, and the scene and supply benches cap the time
step at 250 ns, which also brought a whole-channel run at 4.5 nA from about
210 s to 77 to 89 s of CPU (``scene_bright``, schematic).

Step read while the outputs still settled
-----------------------------------------

The first ``step`` run on the extracted slice gave 56.2 mV at tt against
48.3 mV on the schematic. The step came 18 us after HOLD began, while the
outputs still settled from the switch edges (about 60 us on the extracted
slice, with its larger output load), so the reading took part of that
settling as step. The step now comes 118 us after HOLD begins, which gives
49.3 mV at tt on the extracted slice.

Co-simulation voided on the extracted slice
-------------------------------------------

With the extracted row slice, the whole-channel runs stopped with a time
reversal in Icarus's d_cosim bridge at a latch or a wake (``scene_3m0`` and
``supply`` at the crossings). ngspice cut a time step back by up to 65 ns,
past the 10 ns by which the sequencer's outputs followed the clock edge. The
outputs now leave the bridge 200 ns after the edge, a fifth of the 1 us
cycle, which delays every control line alike, and ``scene_3m0`` completes
at the crossing where it failed (ss, 1.62 V, 0 C).

Row offset higher on the extracted slice
----------------------------------------

On the extracted slice the row offset is 7.47% sigma over the 30 samples of
the sign-off, against 5.82% for the same samples on the schematic, and the
200 samples on the schematic give 7.40%. The sharp row carries 1.60 uA on
the extraction against 1.76 uA on the schematic, so the same offsets weigh
more. The row is met with little margin. Larger receptor devices or in-pixel
trim would widen it. With the bus clamps' sleep switches the CI run of f1ea4e4
gives 6.75%.

Bus clamps conducting in sleep
------------------------------

At the crossing ss_low_rc (ss, 1.62 V, 0 C, low resistors and capacitors)
the channel drew 1.46 uA in sleep, against 0.55 uA at cold_slow with typical
resistors and capacitors (``supply`` with the short SLEEP, extracted slice,
``make crossings``). The bias generator's own devices carried about 110 nA at
both. In every row the bus1 device of the clamp sank 168 nA, against 38 nA at
cold_slow. The clamp amplifiers lose their tails in sleep (vtp goes to vdda
and vtn to ground), so the gates of both bus devices floated on their Miller
capacitors near their awake values (gate1 at 0.63 V). A current then ran from
vdda through the bus2 device into bus2, through the slice rectifiers, which
the held vrn and vrp lines keep biased, into bus1 and down the bus1 device.

Each clamp now has a minimum nfet that pulls gate1 to vssa in sleep and a
minimum pfet that pulls gate2 to vdda, driven by the sleep_n that the row
already makes for its foot switch. The figures below come from ``signoff
sim`` runs of the extracted slice, with the bias generator and the kit
buffers as schematic, before and after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Bench
   * - sleep supply current (uA)
     - ss_low_rc
     - 1.46
     - 0.219
     - ``supply``
   * - sleep supply current (uA)
     - fast
     - 0.803
     - 0.457
     - ``supply``
   * - active supply current (uA)
     - ss_low_rc
     - 38.7
     - 39.3
     - ``supply``
   * - active supply current (uA)
     - fast
     - 43.0
     - 43.4
     - ``supply``
   * - receptor step on 1 nA (mV)
     - tt
     - 49.3
     - 49.3
     - ``step``
   * - wake-up to a valid winner (us)
     - tt
     - 14.0
     - 14.4
     - ``wake``
   * - wake-up to a valid winner (us)
     - slow
     - 14.9
     - 15.3
     - ``wake``
   * - receptor outputs at the latch after the full SLEEP (mV)
     - tt
     - -16.6
     - -19.1
     - ``wake_held``
   * - retention through 200 us of sleep (mV)
     - fast
     - 29.1
     - 27.2
     - ``retention``

The buses now float in sleep (bus1 near 0.87 V and bus2 near 1.27 V at
ss_low_rc), and the clamps start from their off rails once the bias lines
return, about 8 us after the fall of sleep. Both buses are within 1 mV of
their final values 24 us after the fall of sleep, as before, but bus2 dips
further on the way (0.52 V against 0.91 V at 16 us, settling at 0.98 V). The
winner is valid about 0.4 us later, and the receptor outputs at the latch
move 2.5 mV further from their held values at tt, a row that was already
open. The active figures rose because their average starts 16 us after the
fall of sleep, while the clamps still settle. From 20 to 28 us after the
fall of sleep the supply current at ss_low_rc is within 0.15 uA of its value
before the change. The clamp loop keeps its phase margin of 69.1 degrees at
tt (``clamp_loop``, schematic).

Wake measure closing its window at once
---------------------------------------

The first transistor point after a 1 ms SLEEP printed a wake-up time of
-1205 us (``make record_points``, extracted, tt). The measure found the next
sleep by the first sample past t_wake with ``sleep`` high, and after a long
run t_wake is rounded so that samples on the falling edge itself lie past
it, which closed the awake window at once. The measure now looks for the
next sleep from 100 ns after the wake, counts a word that is already right at
the wake as valid at once, and has a test for it. The point then read
14.4 us.

Model waking up twice as fast as the transistors
------------------------------------------------

The first fit of the real-number model woke up in 6.6 us at tt against
14.0 us for the transistors (about -53%, ``model``, model against the
extracted slice). Its restart came from the slices alone with ideal bus
holders and gate-only line loads. In the whole channel the row ends come
back about 14 us after wake, because the slices kick the held vrn line down
in sleep and at wake-up, and its 9 nA master needs over 30 us to restore it.
The restart is now fitted from a row wake-up through the full SLEEP with the
other rows as lumped loads that keep their slices, clamps, summer and
winner-take-all cell, and with the drawn slice's track capacitance. The model
then wakes up 1.68, 2.42 and 1.68% later than the transistors at tt, slow
and fast (``model``, model against the extracted slice, CI run of f1ea4e4).

Model adapting fully at every ADAPT
-----------------------------------

The first run of the sequencer bench around the model latched code 8 instead
of 9 for an object that moved from 5 m to 4.5 m during sleep
(``make logic_bench``, model, typical parameters). The model took the
present light as fully adapted at each ADAPT, so after the first frame's ADAPT
it answered only to the change of the scene, and the row between the old and
the new focus changed most. The receptors take back only 5 to 8% of a
standing response in each ADAPT (``adapt_charge``, extracted slice). The
bench now runs the model with that share (``+adapt_share=0.055``), as the
long records do, and the case latches code 9.

Receptor outputs floating in sleep
----------------------------------

The first power-down cut each row's receptors above the loads and below the
amplifiers, so vo floated. The slice tails jumped about 120 mV within 50 ns of
sleep and lifted vo by about 40 mV through the input gates, and the row's
floating load node then drained into vo. vo ended 0.45 to 0.56 V high in
mid-sleep and came back through the receptor loop with a time constant of
about 14 us, so at the latch it was still 17 to 25 mV high (``wake_held``,
schematic) against the project's own 10 mV row. Five attempts failed:
masters that drive vbp through sleep (vo 409 mV low), floating master nodes
for vrn and vrp (lines leak 0.37 to 0.82 V), the row's load node parked low in
sleep (vo still 22 mV high), every receptor kept running through sleep (vo
within 11.3 mV at tt, but 1.09 uA of sleep current at fast against 1 uA), and
a doubled amplifier current (10.0 mV at tt, and the highest vo at 5 nA 1.106 V
at slow against 1.1 V, both ``wake_held`` and ``row_op``, schematic).

The fix cuts every receptor at the drains of its loads and of its amplifier,
so the vbp line never sees a moving source (see the three entries that
follow), and cuts every slice at its tail with a dummy on each input (see
"Receptor outputs lifted by the slice inputs in sleep").

Amplifier cut at its source
---------------------------

The first receptor power-down cut each amplifier between its source and
VSSA. In sleep the node between the amplifier and the cut floated up, and at
wake-up the amplifier's channel formed again from pd, which pulled the pd
node about 50 mV low (``retention``, schematic, fast). vo then followed
through the loop and was still several millivolts off at the latch. The cut
now sits at the amplifier's drain, between it and the cascode, so the source
stays on VSSA and the channel never empties.

Channel charge of the amplifier at wake-up
------------------------------------------

With the drain cut the amplifier's channel stays, but its gate-drain overlap
and the cut's own charge lift pd by about 33 mV when the cut closes
(``retention``, schematic, fast). A dummy nfet with its gate on pd and both
diffusions on ``asleep``, which falls as the cut closes, takes back the same
charge. Its length was set by a sweep of the retention at the fast corner
with a width of 1 um: -1.9 mV at 1.5 um, -0.5 mV at 2 um, +2.4 mV at 3 um and
+5.3 mV at 4.5 um (schematic). The dummy is 1/2 um.

Slice tail line held by a bare pass
-----------------------------------

When each slice was first cut at its tail, vtail was held through sleep by
one nfet pass between its master and the line. The master's own drain fell
to VSSA in sleep, because its current source stopped, and when the pass
closed at wake-up it shared that charge with the line, so vtail fell to
about 0.33 V and the slices started weak (``wake_held``, schematic, fast).
The pass now closes only once the master is back.

Receptor outputs lifted by the slice inputs in sleep
----------------------------------------------------

With the receptors cut at their load and amplifier drains, vo still rose by
about 72 mV in sleep at the fast corner (retention row slice at 1 nA,
schematic) and by 105 mV on the held 3 m scene (``wake_held``, schematic,
fast), against the 30 mV of the project's float row. Each focus slice's tail
node floats up to its inputs once the tail is cut, the input channels empty,
and every floating vo is lifted by about 20 mV for each slice input that it
drives. The edge outputs drive three inputs, the second ones five and the
others four, so they floated by 51, 92 and 72 mV at tt. The float is undone
at wake-up, so retention was met, but a held node that swings by 100 mV in
sleep depends on it being undone exactly.

A capacitor of 4 fF from every vo to ``sleep_n`` (an ideal element in the
bench) left the interior outputs within 2 mV, but the edge and second
outputs at -26 and +27 mV at fast and at +4 and +34 mV at slow, because it
does not scale with the inputs that an output drives. Each slice input now
has a dummy lvt nfet with its gate on the input and both diffusions on
``awake``. In sleep the dummy's channel forms and takes back the charge
that the input's channel gives up, so the compensation follows the number of
inputs and the threshold of the corner. With dummies of 1/0.5 um the outputs
fell 6 to 18 mV in sleep at fast, with 1/1 um by 59 mV, and the dummies are
1/0.4 um (2/0.4 um for the two centre inputs). The row float is then -9.4,
-6.7 and +7.2 mV at fast, tt and slow, and the whole-channel float 11.7 mV at
fast and 7.2 mV at slow (``wake_held``, schematic).

Model restart fitted through the wake-up surge
----------------------------------------------

With the bias lines held and every slice cut at its tail, the transistor
channel wakes up in 0.69 us at tt, 0.78 us at fast and 1.64 us at slow
(``model``, schematic), against about 14 us before. The model then woke up
38% early at tt. Its restart came from the sharp row's current over its slice
law, and in the first 0.5 us both rows carry a surge of up to 2.9 uA that the
law does not have, so the fit read an immediate restart. The model also
stepped every 100 ns, a seventh of the whole wake-up.

Three changes were tried. A two-cell winner-take-all bench with six more
cells 5% below the second gave a smaller resolution (0.05% against 0.1%), and
was dropped. A restart fitted to the lead in amps, which weighs lightly the
samples where the laws hardly differ, left the model 32% early at tt and 35%
late at slow. The restart is now fitted to the sharp row's lead over the flat
row against the lead of their slice laws, on samples every 50 ns through the
first 4 us of WAKE where the laws lead by at least 2% of their final lead, so
the surge and the zero-contrast current cancel, and the model steps every
10 ns through the first 2 us after the wake. The model then woke up 2.9%
late at tt and 10.8% late at fast, but 34.7% late at slow (``model``,
schematic), where the slice law's dead zone of 5.45 mV held the model's rows
level until the contrast passed it, while the transistor rows, whose
rectifiers have a soft knee, led by 3% at half of it. The slice law now
rounds its dead zone with a knee fitted from the sweep point nearest below
it (0.86 mV at slow, none at tt and fast). The model then wakes up -0.85%,
+3.18% and -11.4% from the transistors at tt, slow and fast (``model``,
extracted, CI run of a69de7b).

Held bias lines kicked by sb in the layout
------------------------------------------

On the first drawing of the power-down devices the receptor outputs were
42.9 mV off at the latch on the extracted slice at fast, against -4.3 mV on
the schematic of the same revision (``wake_held``). In every pixel the vbp
trunk ran 0.2 um beside the ``sb`` line to the T-switch dummy (29 fF a row),
the ``sb`` stub ran 1 um beside the vrn stub across the band (3.2 fF a row),
and ``sb`` reached the vcas trunk. ``sb`` falls one cycle before SLEEP, and the
masters of 9 to 72 nA could not take the kick back before their passes
opened, so vbp slept 12.9 mV, vcas 35 mV and vrn 47 mV high. The vbp trunk now
runs 1.7 um from ``sb``, a grounded metal-2 line on the metal-3 fill screens the
vbp and vcas trunks from it, and a grounded stub runs between the ``sb`` and
vrn stubs. The lines are then within 0.5 mV at the latch and the outputs
within 3.3 mV at every corner (``wake_held``, extracted, before the node-a
dummy).

Compensation capacitors over the bias band
------------------------------------------

The clamps' MIM bottom plates, which are their nulling nodes and swing at
wake-up, lay over the bias band and took about 0.75 fF from every band track.
They now sit above the nulling resistors, and vrn 5 us after the wake moved
from 6.63 to 5.98 mV (``wake_held``, extracted, fast).

Old GDS kept after a layout script error
----------------------------------------

Magic carries on after a Tcl error and exits without one, so ``make layout``
left the previous GDS in place and LVS judged the old layout. The layout
script now deletes the GDS before drawing, so a failed drawing leaves no file
and the checks fail.

Switching line beside vf
------------------------

The first drawing of the node-a dummy put its gate contact above S_b and ran
``sb`` on metal 2 over the T-switch, which raised the coupling from vf to ``sb``
from 0.072 to 0.166 fF on the extraction. The contact now sits below, joined
by a metal-1 link under the grounded fill, and the vf plate ends before the
link, which gives 0.097 fF.

Rectifier lines slow to return from their sleep float
-----------------------------------------------------

In sleep the slices' x nodes float up and carry the held vrn line with them
(1.124 to 1.299 V at fast). At wake-up the line came back with x, but the last
20 to 40 mV, with the kick of its master node resting near vdda, were taken
up by the replica's own 9 nA, so on the extraction vrn was 6.0, 7.0 and 6.3 mV
high 5 us after the wake at fast, tt and slow (``wake_held``). Ten copies of
9 nA on the vbp and amplifier masters brought vrn back but kicked those
masters as the replica drains swung (vcas 1.94 mV off at the latch, vo 16 mV,
fast, extracted). Both replicas now run at 0.1 uA at the same current
density, from a copy of the vtp master and from the winner-take-all line,
which restart at wake-up anyway. The worst line is then within 0.77 mV at
5 us at every corner (``wake_held``, extracted), for 0.18 uA more awake and
nothing more in sleep.

Charge of switch_c at each ADAPT
--------------------------------

With S_b and its dummy as pfets, a still pixel moved by about +5 mV in every
ADAPT at fast, and its standing level came out 99 to 198 mV from where it
adapted (``adapt_charge``, 30 samples, schematic). S_c leaves part of its
channel on node a as ``sc`` falls, and node a hands it to vf when ADAPT begins.
A pfet dummy of 0.74/0.35 um on node a, gated by ``sb``, turns off as ADAPT
begins and refills node a with its holes. Over 0.42 to 0.95 um it moves the
charge of each ADAPT by about -8.9 mV a micrometre, and at 0.74 um a still
scene balances (``many_frames``, schematic).

ADAPT every 16th frame
----------------------

With ADAPT in every 16th frame, a still scene at fast rose 32.5 mV in 48
frames and still moved 9.7 mV over the last 16 (``many_frames``, schematic).
ADAPT is now scheduled by time, at the first latch 1000 cycles after the last
ADAPT began, which is every fifth frame with the default SLEEP.

Default tolerances on a held node
---------------------------------

At ngspice's default abstol of 1e-12 and reltol of 1e-3, the many-frame bench
drifted 0.24 mV a frame where its 56 fA of residual photocurrent gives about
0.15 mV, and the charge of one ADAPT moved by up to 50% with the tolerance.
The bench runs at abstol 1e-15 and reltol 1e-4. The charge of one ADAPT is
then -2.25, -3.28 and -2.76 mV at reltol 1e-3, 1e-4 and 1e-5 (fast, node-a
dummy of 0.95 um), so about 0.5 mV of it is uncertain.

Hold repair out of buffers after the ADAPT timer
------------------------------------------------

With ADAPT scheduled by time, the sequencer gained a 10-bit counter of the
cycles since the last ADAPT. In the first CI run of that RTL the flow stopped
after the clock tree: the hold repair at the fast corner inserted 101 buffers
and reached the flow's default limit of 20% of the cells (RSZ-0060), so no
slack was reported. The post-CTS repair now allows 40%. The routed sequencer
then has 796.8 ns of setup slack at slow and 0.089 ns of hold slack at fast,
with no routing or DRC violation (``flow``, CI run of a69de7b).

Planted faults that no longer applied
-------------------------------------

After the vbp pass became a T closed by ``ready``, the patches of the faults
``hold_bp_phase`` and ``load_unit_length`` no longer applied to the bias
generator, so their rows could not have run. Both patches now act on the
ready-gated pass. On patched copies at fast (schematic) ``op_vo_high`` reads
1.377 V against 1.1 V and ``startup`` 387.7 us against 100 us, so both are
caught. Note that ``git apply`` run inside a subfolder of a clone applies
nothing and says nothing, where ``patch -p1`` works.

S_b diffusion short of its gate on vf
-------------------------------------

In every pixel the lower half of the 0.84 um wide S_b ended 0.20 um past its
gate on the vf side, where the upper half ran on to the dummy, so the kit's
rule poly.7 (0.25 um source and drain length) failed 8 times. The sign-off's
KLayout deck (``sky130A_mr.drc``) has no such rule and Magic's DRC did not
flag it. The lower half now runs 0.25 um past the gate and the dummy stands
0.05 um nearer, so the vf diffusions keep their 0.92 and 0.68 um2. The rule
now runs on the drawn slice in ``make kitrules``, and the planted patch
``short_source_drain`` gives its 8 errors in ``make tests``.

Open failures
-------------

Spread of the ADAPT charge
    The ADAPT charge of the pfet S_b, its dummies and S_c spreads by about
    0.3 mV a cycle (sigma). Each ADAPT takes back about 7% of the standing
    error, so the settled level spreads by about 5 mV, which gives a row offset
    of 9.9% on average and 20.9% in the worst of 30 samples at tt
    (``adapt_charge``, schematic) against the project's 5.5%, and 2.4 to 8.7%
    on the extracted slice (CI run of 1c91caf). The nfet S_b
    gave 1.92%, but it leaked 0.35 pA from vf at fast. How often ADAPT runs
    does not change the spread. Less switch charge or more capacitance on
    node a would lower it, and neither was tried.

Still scene under residual light
    The benches estimate the light that reaches the held node under the
    metal-5 shield as 1% of the 28 pA/um2 that a lit junction collects at
    1 nA. With S_b and its dummy as pfets, vf carries 1.60 um2 of p+ in an
    n-well, which pushes that light into vf, and only 0.084 um2 of n+, which
    takes it out, so 0.42 pA flows into vf where the nfet switches had taken
    56 fA out. The n+ diode balances the dark leakage of the p+, not its
    light. With that estimate a still scene at fast is 20.8 mV below its first
    frame after 48 frames and still falls 5.8 mV over the last 16 (12.1 and
    4.0 mV at tt, 7.8 and 3.2 mV at slow, ``many_frames``, extracted, run of
    1c91caf), where the schematic with the old estimate stayed within 1.1 and
    0.3 mV at fast. The attempts so far are the three of the entries above
    (ADAPT by time, the pfet switches with the n+ diode, the node-a dummy). A
    light balance needs n+ on vf in proportion to the p+, which then upsets
    the dark balance, or a tighter shield over the switches, or a larger share
    taken back in each ADAPT, and none of these was tried.

Node-a dummy and the held outputs
    The node-a dummy turns on as ``sb`` falls at the end of RESET, one cycle
    before the first SLEEP, and kicks vo through S_c. The receptor loop is
    still settling at the latch, so the outputs are 11.5 mV off at fast on the
    extracted slice against the project's 10 mV (8.5 mV at tt and 6.8 mV at
    slow, ``wake_held``, CI run of 1c91caf), where they were 3.3 mV without
    the dummy. The same kick follows every ADAPT, whose end is one cycle
    before SLEEP too. A HOLD long enough to settle after RESET and after
    ADAPT would remove it, and it is not built.

Row restart of the model between two fits
    On the extracted row wake-up at tt the row passes 12 to 20% of its slice
    law from 0.85 us after the wake and the rest from about 1.5 us. The
    model's restart law passed nothing before its restart, so the fit had two
    near-equal minima, a restart at 1.3 us with a step of 0.06 and one at
    1.5 us with a step of 0.62. With the S_b diffusion 0.25 um past its gate
    the fit took the later one, and the model's winner was valid at 1.605 us
    against 1.307 us, 22.8% late (``model``, CI run of 1c91caf). The law now
    has a partial share from t_partial to t_restart, and the fit fails when a
    second restart delay fits within 30% of the best (two minima on the
    extracted row at tt, the second 2.5 times the best). At fast the second
    is 1.30 times the best, just on the bar, and at slow 1.13 times, but
    within 2% rms (``model``, CI run of 370a370).

    The partial share alone left the model's winner valid at 0.915 us, 30%
    early at tt (``model`` on the same row, by hand). The transistor rows lead
    by some nanoamps from 0.85 us, but the winner-take-all cells decide only
    at 1.31 us: eight cells at about 100 nA need a lead of 2.8% and, beyond
    it, about 1.5 fC to discharge the other input nodes, where the two-cell
    run at 0.5 uA that the model was fitted from gave 0.1% and 57 ns. That run
    is now eight cells on one common node at 100 nA, with the summer's output
    cascode and the drawn wiring on each input, and the model needs wta_charge
    beyond wta_res before a word turns. The model's wake-up was then -14.7%,
    +25.3% and -1.0% at tt, slow and fast (``model``, runs outside CI
    before 370a370).

    At slow the row's law leads by less than 2% of its final lead until
    1.8 us, under the 4.85 mV dead zone, so those samples were left out and
    the model passed nothing until 1.85 us, while the row passes about half its
    law from 0.65 us. Samples now weigh the square of their law lead against
    2% of the final one, and the surge is the flat row's current beyond its
    own partial share. The model's wake-up is -14.66%, +19.81% and -4.82% at
    tt, slow and fast (``model``, CI run of 370a370). That run's bench left
    the winner bits without the 5 fF of the sequencer's input bridge; with it
    (2f3d481) the three figures are the same, and the committed parameter
    files come from those runs.

    Slow was still late; the next entry gives the cause and the fix.

Receptor wake-up of the model at slow
    At slow the model's winner was valid at 2.205 us against 1.840 us for the
    transistors, 19.8% late (``model``, CI run of 370a370). Its receptors
    regained the bar contrast of the sharp row more slowly than the
    transistor channel after the wake: 2.30 against 2.80 mV at 1 us and
    4.58 against 5.39 mV at 2 us (-18.2% and -15.0%, ``model_rise_1us`` and
    ``model_rise_2us``, model bench at slow on dfcd86f), while tt and fast
    were within 3.5%. The amplifier pole came from awake 10% steps, which
    weigh the first microseconds of a wake-up little, and the 4.85 mV dead
    zone of the slices at slow halves the law lead that a slow rise leaves.
    The pole is now fitted to the sharp row's bar contrast 1 to 2 us after
    the wake in the row wake-up run, 19% above the steps' pole at slow and
    2% and 3% above at tt and fast. The eight-cell winner-take-all run now
    caps its step at 10 ns, where 50 ns read its lead step's answer 20 ns
    early. The model's wake-up is -14.66%, +3.51% and -4.82% at tt, slow
    and fast, and its contrast within 3.5% at 1 and 2 us at every corner
    (``model``, runs outside CI on 6e18bf9). tt keeps 0.3 points of the 15%;
    at a 2 ns model step it reads -15.2% (by hand).

Photodiode cell flagged by the KLayout deck
    The kit's KLayout deck reports 32 errors of its deep n-well spacing rule
    (6.3 um) on the row slice, four inside each of the eight photodiode
    cells that Magic's generator draws. The generator places the photo deep
    n-well 5.3 um from the cell's own guard ring, which Magic's photodiode
    rule allows, and Magic's full DRC of the same GDS finds no error. No
    change inside the pixel can clear it, so it is listed as pending.

Late cascode bias in a supply ramp
    In the start-up run the drain of the vcas master is pulled below ground
    while the supply ramps, and the pfet pass that joins it to the held vcas
    line conducts only once vdda is near 1.6 V at tt. Start-up still meets its
    row at every corner (69 to 73 us, ``startup``), but with little supply
    margin at the slow corner. A transmission gate would pass the low
    voltage, at the cost of more leakage from the held line in sleep.

Focus current at zero contrast
    A row with no contrast still gives 0.04 uA at tt, 0.16 uA at the slow
    corner and 0.09 uA at the fast corner (``row_sml``, schematic), against
    about 1.2 uA for the sharp row. About 16 nA of it is the standing current
    of the eight class-AB rectifiers and is meant. A cascode on the input
    pair's drains (lvt, 2/0.5 um, gate on vrn) was tried in ``row_sml``: it
    brings tt to 0.031 uA and fast to 0.035 uA, but slow only to 0.127 uA,
    because the standard pfet diode of the slice mirror needs 1.05 V at the
    slow corner and leaves its drain at 0.58 V, 0.33 V below x, so the
    mirror's own drain voltages differ and the mirror-side cascode sits in
    triode. An lvt mirror moves the error to the fast corner (0.21 uA). Both
    drains of the mirror would have to be held too, which was not tried, so
    the pair is not cascoded. The current is common to every row, and its
    spread is part of the measured row offset (``row_offset``).
