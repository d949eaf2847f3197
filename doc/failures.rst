Design failures
===============

Each entry is a failure met while the design was simulated, with its cause and the fix that went in.
Figures are from the schematic unless an entry says otherwise.

Ramp source bends over the ramp
-------------------------------
A single 1 um by 8 um PMOS source unit changed its current by about 2.1% from 0 to 0.85 V at
slow_cold (1.8% at L of 10 um), against the 1% row. Channel-length modulation at 0.23 V of headroom
was the cause. Each unit is now a 1 um by 8 um PMOS under a 4 um by 2 um one with the same gate,
which changes by 0.15% (bench ramp, slow_cold).

pbias too slow after power-down
-------------------------------
The 10 uA pbias branch alone left the ramp current about 10% low at ramp start, 1.375 us after
``pd`` fell, because pbias carries the gates of 577 long source units. A one-shot built from
transistors now switches two more sink units onto the branch for a few hundred nanoseconds (see
Wake boost length). The current is then within 0.014% at slow_cold and 0.082% at fast_hot (bench
bias_wake, schematic).

pbias sink off by up to 18%
---------------------------
The bare sink unit that feeds the pbias diode sat at the diode voltage and ran 6 to 18% above
10 uA over the corners. A cascode on the sink brought it to 1 to 6.5%, because the cascode's gate
came from a stack fed by a loose 2 to 4.5 uA, so the sink's Vds still missed the diode's. A copy of
the cascode now sits, diode connected, between ``iref`` and the nbias diode, and the sink's cascode
takes its gate from ``iref``. Both carry the same current, so the sink's drain sits at nbias and the
sink is within -0.16 to +0.64% of the diode's current at every corner and crossing (operating point
of bias and bench reference, schematic). The rest is the cascode's DIBL at fast_hot, where the two
copies see 0.13 V and 0.7 V across them.

The ``iref`` pin now sits one cascode Vgs higher, 0.76 V at slow_cold against 0.44 V before, and the
bench reference's PMOS mirror delivers 9.80 uA there instead of 10.03 uA. A reference that drives the
pin must keep its accuracy up to 0.32 V below vdd.

Wide PMOS fingers in the sampler
--------------------------------
A 24 um PMOS drawn as one finger conducted about five times less than 24 fingers of 1 um at
slow_cold, which left the input gate at 15.6 uS. The gate now uses 1 um fingers and reaches 41 uS.

Long NMOS leak more in this kit
-------------------------------
A 4 um by 0.5 um ramp reset switch leaked 79 nA at fast_hot. In sg13_lv the NMOS threshold falls
with length, so the reset switch is now a stack of two 0.8 um by 0.13 um devices, and the sampler's
bp-side NMOS is short as well.

First preamplifier gain
-----------------------
With the first pair at W/L of 28 um by 0.6 um each stage gave a gain of 5.4, because the pair ran at
an inversion coefficient of about 3. At 56 um by 0.3 um, with the same gate area, the gain is 5.9 at
typical. This is below the plan's 7 to 10, and the offset after auto-zero (sigma 0.45 mV at typical)
shows it.

Noise read from the wrong integral
----------------------------------
ngspice's ``inoise_total`` integrates the input-referred density up to 10 GHz, where the chain's gain
has fallen away, and read 27 mV. The noise bench now divides ``onoise_total`` by the mid-band gain.

Operating point with the logic in the loop
------------------------------------------
The whole-converter decks failed their operating point, or fell back to a transient one that
then stopped on a too-small step. The cause was the input bridge that senses ``cmp`` for the logic:
each Newton pass moved ``cmp``, the event loop restarted, and 100 iterations (the default itl1) ran
out. With ``cmp`` unsensed the same decks converged at once. The sign-off configuration now sets
itl1 to 1000, and the decks give a starting guess for the floating plates and the bias lines in
power-down.

Logic outputs at the operating point
------------------------------------
d_cosim holds its outputs low until its first step, so the operating point saw ``pd`` and ``rrst``
low, with the ramp released and the SR latch not reset. The logic now sends both out inverted and
the netlist inverts them back, so the operating point sees the reset state.

One co-simulation per ngspice run
---------------------------------
A second ``tran`` in the same ngspice session left the logic dead, with only a warning about
mismatched input counts and exit code 0. A missing compiled design gave the same silent result. The
command benches therefore run each conversion in its own ngspice process and fail on either message.

Hold droop from gate tunnelling
-------------------------------
The droop bench read -0.30 mV at typical and -1.04 mV at fast_hot against the 0.1 mV row. The
fast_hot figure was clipped: its ramp spanned only 1 mV, and the trip point lay below the ramp's
start. With the ramp now starting 4 mV low, the same circuit reads -3.34 mV (droop, fast_hot,
schematic), and a trip in the ramp's first cycles leaves the figure unprinted.

The T-switches are not the cause. The droop currents bench (``make droop-currents``) builds the
front end and the first preamplifier from their subcircuits with 0 V ammeters between them, and
averages the currents into each top plate over the 8 us hold. At fast_hot (schematic, before the
fixes below) it reads:

============================  ==========  ==========
Current into the plate        Cs side     Cd side
============================  ==========  ==========
First-pair gate               +239 pA     -97 pA
T-switch                      +15 pA      +6 pA
============================  ==========  ==========

The Cs-side device is off while the bottom plate is low, with its gate at 0.28 V and its drain at
1.32 V, so its gate-to-drain overlap tunnels 239 pA onto the plate. The Cd-side device carries the
whole tail with its gate at 0.92 V and its drain at 0.54 V and loses 97 pA through its gate. Both
move the differential plate voltage the same way, 346 pA in all, which is 2.85 mV over the hold.

Three changes were tried, each at fast_hot first.

1. A cascode on the first pair's drains, gates at vdd. The droop bench still read -1.04 mV, but
   that was the clipped bench. The droop currents bench over a 2 us hold (a scratch copy, fast_hot,
   schematic) read 574 pA into the Cs-side gate against 240 pA without the cascode. The off
   device's drain is then held by nothing but the cascode's leakage and creeps up to 1.29 V
   during the hold, and its overlap capacitance carries that onto the plate. Not kept.
2. Two diode-connected NMOS (6 um by 0.13 um) across the first preamplifier's outputs. They hold
   the off drain near 1.11 V and the on drain near 0.73 V, and a scratch copy of the currents
   bench with the clamp reads +118 pA and -15 pA at the gates (fast_hot, schematic). The droop
   bench reads -1.34 mV at fast_hot and -0.17 mV at typical (schematic). A 2 um clamp left the off
   drain at 1.15 V and the gates at +133 pA and -19 pA (same bench). Kept.
3. Cs and Cd of 2 pF in place of 1 pF, with the clamp. The droop bench reads -0.73 mV at fast_hot
   (schematic), -0.094 mV at typical and -0.014 mV at slow_cold. Kept.

With both kept changes the other rows hold on the schematic:

==============================================  ===========  ===========  ===========
Row (bench)                                     typical      slow_cold    fast_hot
==============================================  ===========  ===========  ===========
Hold droop (droop)                              -0.094 mV    -0.014 mV    -0.73 mV
Phase margin (autozero_loop)                    100.1 deg    104.1 deg    101.4 deg
Input noise (noise)                             78.7 uV      66.9 uV      94.9 uV
Offset after auto-zero, worst of 10 (offset)    0.84 mV      not run      1.10 mV
Sampler settling error (sampler)                             -0.0003 mV
==============================================  ===========  ===========  ===========

All figures are from the schematic.

The loop's crossover falls from 7.5 to 4.2 MHz with 2 pF (autozero_loop, every corner). With 1 pF the
worst offset samples were -0.78 mV at typical and -0.97 mV at fast_hot in the CI run of 2026-12-25. The sampler bench's
own copy of Cs is 2 pF as well.

The row is still missed at fast_hot, by a factor of seven. What is left grows with the first
pair's gate area and falls with the storage capacitance, and the on device's share depends on its
Vgs more than on its drain.

After these three attempts the row is held out of reach (``out_of_reach`` in
signoff/agave_ramp.toml, with a record of each attempt in doc/attempts), printed as unmet with its
best figure, -0.52 mV at fast_hot on the extracted comparator (CI run on 9000b34, -0.53 mV on
f4d0199). A fourth attempt does not pay, for these reasons.

- The first pair runs in weak inversion, not near an inversion coefficient of 1. On the schematic
  its gm/Id is 27 per volt at typical (Vgs 0.302 V against a threshold of 0.339 V, IC about 0.1),
  35 per volt at slow_cold and 22 per volt at fast_hot. Its 56 um a device buys little gm, but the
  overlap tunnelling that moves the plate scales with its width.
- Narrowing it to 14 to 20 um would cut that tunnelling to about 33 to 47 pA, which still moves the
  plate by 0.13 to 0.19 mV over 8 us on 2 pF. Its gate area would fall from 16.8 to 4 to 6 um2, so
  its own offset grows 1.7 to 2 times while A1 falls to 0.84 to 0.88 of today's, and the sigma after
  auto-zero, which the specification's offset row judges, rises from about 0.39 to 0.53 to 0.60 mV.
- A larger Cs lowers the droop in proportion but lowers the auto-zero loop's crossover and raises
  the area, and 2 pF already halved it once.

The droop acts on the codes as a small gain error and a bow, because the plate moves for as long as
the ramp runs below the input. Those are judged by mid_code_error on transistors and by the model's
INL, both met at every corner.

Floating top plates in power-down
---------------------------------
Three of ten mismatch samples of the offset bench at slow_cold found no operating point, and the
droop and offset decks otherwise converged only through ngspice's transient fallback. With the
tails off in power-down and the T-switches open, the top plates were held by nothing but gate and
junction leakage, a few fA at -40 C. The T-switches are now closed while ``pd`` is high as well, so
the plates sit at the preamplifier outputs (at vdd, since no tail current flows). Auto-zero now
starts when ``pd`` falls (Top plate above the supply after wake).

Trim centred on the current
---------------------------
The converter's codes at trim code 8 in the last CI run before this change (schematic) put the gain
at -0.4% at typical, -11.5% at slow_cold and +14% at fast_hot against 3 mV a code. With code 0 at
42/50 and code 15 at 57/50 of code 8, code 0 moved the 50% code by about +19% at typical and code 15
by about -12%, and at slow_cold code 15 reached only +0.9%, inside the 2% margin. The trim was
centred on the current at code 8, while the gain also moves with the capacitor corner (0.9x to
1.1x), the sink error above and the ramp's own load (sampler and comparator add about 1.8% to the
10 pF). With the sink fixed, the base is now 40 units and the pbias diode 472 units, so code 7
gives 96 mV/us at typical and every code moves the slope by 2.13% of code 7. The slopes against
96 mV/us (bench ramp, schematic, ramp loaded by sampler and comparator) are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
   * - typical
     - -14.9%
     - +2.1%
     - +17.0%
   * - slow_cold
     - -24.6%
     - -9.5%
     - +3.6%
   * - fast_hot
     - -2.8%
     - +16.2%
     - +32.9%
   * - ss, -40 C, 1.32 V
     - -22.9%
     - -7.4%
     - +6.0%
   * - ss, 105 C, 1.08 V
     - -22.7%
     - -7.4%
     - +5.9%
   * - ff, 105 C, 1.08 V
     - -4.2%
     - +14.6%
     - +31.1%
   * - ff, -40 C, 1.32 V
     - -4.4%
     - +14.7%
     - +31.3%
   * - ss, bcs passives, -40 C, 1.08 V
     - -8.3%
     - +10.0%
     - +26.0%
   * - ff, wcs passives, 105 C, 1.32 V
     - -20.0%
     - -4.3%
     - +9.4%

Code 0 reaches fast_hot with 0.8% to spare beyond the 2% margin, and code 15 reaches slow_cold with
1.6% to spare. The rows trim_reach_low, trim_reach_high and trim_step hold this at the three corners.

Ramp bend judged at slow_cold only
----------------------------------
The source current change from 0 to 0.85 V was judged at slow_cold alone, where it reads 0.16%. It
reads 0.69% at fast_hot and 0.78% at ff, 105 C and 1.08 V (bench ramp, schematic). The reset
switch's leakage at 0.85 V (0.58 nA) is 0.06% of the source current, and the rest comes from the
source array and the junctions on the output at 105 C. Both are inside the 1% row, which now runs at every corner.

Ramp reset below ground and above zero
--------------------------------------
At every release the middle node of the two stacked reset devices fell to -0.33 V at typical and
-0.40 V at ss, -40 C and 1.32 V, because the lower device's channel charge landed on a node with
only junctions on it. A 96 fF MIM capacitor on that node now holds it to -14 mV at typical and -19 mV
at worst (bench ramp, schematic).

While reset, the ramp source keeps running into the switch, so the ramp rests at the source
current times the switch's 1.8 kOhm. Widening the switch would raise its leakage at fast_hot, which
bends the ramp. Steering the source current away during reset was not tried, because the
self-cascode middle nodes would then have to recover after the release and the ramp would start
late by an amount that depends on the corner. The offset stays and is part of the zero-scale error. Bench ramp prints the resting level (``reset_level_mv``) and the intercept of
the ramp's straight line at the release (``ramp_intercept_mv``), both at code 8 on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Resting level
     - Intercept
   * - typical
     - 1.87 mV
     - 1.76 mV
   * - slow_cold
     - 2.22 mV
     - 2.13 mV
   * - fast_hot
     - 2.01 mV
     - 1.92 mV
   * - ss, -40 C, 1.32 V
     - 1.53 mV
     - 1.41 mV
   * - ss, 105 C, 1.08 V
     - 2.72 mV
     - 2.66 mV
   * - ff, 105 C, 1.08 V
     - 2.45 mV
     - 2.39 mV
   * - ff, -40 C, 1.32 V
     - 1.51 mV
     - 1.34 mV
   * - ss, bcs passives, -40 C, 1.08 V
     - 2.23 mV
     - 2.11 mV
   * - ff, wcs passives, 105 C, 1.32 V
     - 1.99 mV
     - 1.92 mV

An input below the intercept meets a ramp that starts above it, so it reads code 0, and the whole
transfer is offset by the intercept, 0.45 to 0.89 LSB.

Wake boost length
-----------------
The boost was written down as lasting 300 to 380 ns after ``pd`` falls. That held at the three
corners on the bias as it was (297, 336 and 381 ns at fast_hot, typical and slow_cold), but the MIM
timing capacitor follows the passive corner while the pbias load does not. With the sink change
above the boost spanned 282 ns (ff, 105 C, 1.08 V) to 479 ns (ss, -40 C, 1.32 V) over the crossings,
and at ff with wcs passives, 105 C and 1.32 V it overshot and left the ramp current 0.17% high
1.375 us after ``pd`` fell (0.16% before the sink change), against the 0.1% budget. These figures
come from wake transients of bias, bench reference and ramp without the comparator's load on nbias.

An NMOS gate as the timing capacitor brought every corner inside 0.085% but drew 0.31 uA through its
oxide in power-down at fast_hot, where the node sits at vdd (power-down supply 1.33 uA against
1.02 uA). The capacitor is now 68 um2 of PMOS gate, which draws 31 nA there. Bench bias_wake
(schematic, comparator on nbias) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Boost
     - Ramp current at ramp start
   * - typical
     - 343 ns
     - +0.010%
   * - slow_cold
     - 369 ns
     - -0.014%
   * - fast_hot
     - 321 ns
     - +0.082%
   * - ss, -40 C, 1.32 V
     - 410 ns
     - +0.011%
   * - ss, 105 C, 1.08 V
     - 326 ns
     - -0.098%
   * - ff, 105 C, 1.08 V
     - 286 ns
     - +0.027%
   * - ff, -40 C, 1.32 V
     - 351 ns
     - +0.014%
   * - ss, bcs passives, -40 C, 1.08 V
     - 354 ns
     - -0.012%
   * - ff, wcs passives, 105 C, 1.32 V
     - 330 ns
     - +0.087%

The margin is thin at ss, 105 C, 1.08 V, where the boost ends too early, and at the fast corners,
where it overshoots. Row pbias_wake holds the 0.1% at the three corners.

Floating bottom plate
---------------------
``bp`` was driven by nothing in power-down, during wake and for the cycle between ``smp`` falling and
``rsel`` rising. At full-scale input the input gate's channel charge and its middle node landed on
the floating plate when ``smp`` fell, and the plate rose 443.7 mV above its sampled level before the
ramp release (bench bottom_plate, typical, schematic, on the logic and sampler as they were). The held
top plate followed it upward.

The ramp gate now holds the plate on the reset ramp whenever the input gate is off, which includes
power-down and wake, and the operating point converges with no nodeset on ``bp``. A first try moved
``rsel`` up one cycle ahead of ``smp`` in the logic. The two gates then conducted together for a
whole cycle, the input charged the ramp node to 242 mV through them, and the reset switch had only
brought it back to 12.9 mV by the release, an input-dependent start of the ramp (about 3.7 LSB at
full scale, typical, schematic). Both signals now change on the same edge and the sampler makes
before it breaks: its input gate turns off only once the ramp gate's NMOS gate is high. The plate's
own charge then lifts the 10 pF ramp node by about 19 mV, and the reset switch clears that to within
0.14 mV of its resting level by the release. The rise is now 0.014 mV at typical, 0.051 mV at
slow_cold and -0.023 mV at fast_hot (bench bottom_plate, schematic).

Operating point messages in the conversion logs
-----------------------------------------------
Every conversion log holds "Too many iterations without convergence" at the first ``stop when``.
The operating point's direct Newton solve runs out of its 1000 iterations (itl1), as it has since
the logic joined the loop (see "Operating point with the logic in the loop" above), and ngspice's
dynamic gmin stepping then completes it, which the log notes as "Dynamic gmin stepping completed".
The message is the failed first attempt's, kept by ngspice and printed when the first ``stop when``
pauses the transient, so the 50% run, which never pauses, does not print it. The operating point
itself is a converged DC solution with ``pd`` high and the SR latch reset (the 10% log of bench
converter, typical, schematic). What would matter is the step after gmin and
source stepping, a transient operating point, which ngspice only notes as "Transient op started";
the conversion benches now fail on that note.

At fast_hot the same logs also hold the kit's rsil warning "V(i1,c) voltage is greater than
specified by vmax", three times for each load resistor. It comes from the resistor model's check of
a terminal against its body and appears only among the operating point's lines, ahead of "Initial
Transient Solution", while the Newton iterations move nodes far outside the rails, and never during
the transient. In the converged operating point every load sits between vss and vdd, so we leave it
as a note of the solver's path rather than of the circuit.

EXTBlock notches between rsil segments
--------------------------------------
The first comparator layout placed the load segments at a 1 um pitch, and the kit's deck found 282
EXTBlock space errors (EXTB.b, 0.31 um), because each segment's own EXTBlock ended 0.14 um from the
next. One EXTBlock rectangle now covers each load's whole array.

Off-grid and small metal in the first layout
--------------------------------------------
Capacitor tabs at a quarter of the plate width and spines at a median position fell off the 5 nm
grid (74 Metal3 and 104 Metal4 markers among others). Via landings 0.3 um square on the same Metal3
track left notches under M3.b (17 errors), and single-via tracks and pads were under the 0.144 um2
minimum area. Every coordinate is now snapped to 5 nm with via centres first, tracks and spines
enclose their own cuts, and a short track is drawn at least 0.8 um long.

Slow transients on the extracted comparator
-------------------------------------------
The offset bench at typical took 123 s of CPU on the schematic and had not finished after 590 s on
the extracted comparator, where signoff stopped it at the bench's 10 minutes. A 1 us cut of the same
deck took 20 s and 114 s, with the matrix factoring at 2.4 s and 72 s. Magic extracts the body of
every rsil segment as a floating node (100 of them), tied to ground through 1e15 Ohm and coupled to
the loads' own nets, the supplies and nearby wires. Sparse 1.3 orders such a matrix badly. Dropping
those couplings in a copy of the netlist brought the cut back to 27 s, and keeping spines 1 um
beside the arrays was not enough (91 s). The transient decks that hold the comparator now ask for
KLU, which took the cut to 28 s with the same iteration count.

Top-plate coupling from asymmetric wiring
-----------------------------------------
The first extracted comparator read an offset after auto-zero of -1.28 mV at typical with no
mismatch (bench offset, 0.10 mV on the schematic). The right half of the layout was a copy, not a
mirror image, of the left, so the T-switch middle nodes coupled 1.1 fF into ins and 2.0 fF into ind,
and ``az_b`` coupled 0.58 fF into ins and 0.22 fF into ind. All of them step when ``az`` falls.
Removing the couplings of ins and ind in a copy of the netlist gave 0.03 mV. The right half of every
row is now drawn mirrored, the two top plates share one track between vss shields in the switch
channel and have vss shields in the pair channels, and mirror-paired spines sit at mirror-image
places. The couplings into ins and ind now agree within 0.03 fF for every switching net.

Latch drawn as a copy
---------------------
With the front end mirrored the extracted comparator still read 0.31 mV after auto-zero at typical
with no mismatch (bench offset, 0.10 mV on the schematic). Grounding every coupling capacitor in a
copy of the netlist gave 0.01 mV, and dropping only the couplings of the latch, clock gate and driver
nets gave 0.10 mV. The StrongARM core sat among the logic with its two halves drawn alike, so the
strobe and the logic wires loaded outp, outn, dp and dn unequally. The core now has its own two rows,
drawn in mirror image with the tail split in two halves, and the strobe track runs between outp and
outn. The same run then reads -0.07 mV. The bench resolves 0.0625 mV, one strobe of its ramp, so
the extracted and schematic figures now differ by between two and three steps.

Offset after auto-zero at fast_hot on the extracted comparator
---------------------------------------------------------------
With the 2 pF first stage the extracted comparator read +0.71 mV after auto-zero at fast_hot with
no mismatch, against +0.15 mV on the schematic (bench offset), and +0.36 against +0.09 mV at
typical. Ten mismatch samples gave up to 1.77 mV at fast_hot, so one missed the specification's
1.5 mV. Moving the input ramp 1 us later gave the same figure, and ins less ind stepped by only
-0.012 mV when auto-zero opened, so it was neither leakage nor injection. At the trip the third
preamplifier's outputs differed by 65 mV (13 mV on the schematic), which is what the latch needed
to flip. Only the first stage is auto-zeroed, so that latch offset reached the input divided by
the gain ahead of it, about 107 at fast_hot.

Three things loaded the latch unequally:

- The channel order in the layout script put only ``outp`` beside a supply track, so ``outp``
  carried 21.2 fF and ``outn`` 17.1 fF in the extracted netlist. Dropping the wiring capacitors of
  those two nets alone, in a copy of the netlist, gave 0.088 mV.
- The SR latch's gate load on ``outp`` was a 0.5 um NMOS and on ``outn`` a 0.75 um one. Making
  them equal on the schematic made things worse (0.34 mV at fast_hot), because before the trip the
  set side's NMOS had its channel on and the reset side's had it cut off, so the gate loads still
  differed with the latch's state. The outp and outn devices now sit at the bottom of equal
  three-high stacks, where their drains are at vss in either state (schematic 0.029, 0.008 and
  0.029 mV at typical, slow_cold and fast_hot).
- The middle-node clamps of the T-switches sat at the ends of a first-pair row beside the outer
  fingers, which are all on ``ins``, and coupled 0.05 fF more to ``ins``.

The SR latch now sits in the StrongARM rows, each output channel runs supply, ``outn``, strobe,
``outp``, supply, and every paired net (``o1p`` and ``o1n`` to ``o3p`` and ``o3n``, ``dp`` and
``dn``, ``ins`` and ``ind``, the two middle nodes) is drawn as mirror images with the same
neighbours. The latch outputs carry 17.55 and 17.59 fF, ``ins`` and ``ind`` 35.71 and 35.77 fF
(vss and ``bp`` together), and ``az_b`` couples 1.28 fF to ``azd_b`` instead of 29 fF. The
extracted comparator now reads +0.044, +0.041 and -0.013 mV without mismatch at typical,
slow_cold and fast_hot (bench offset), and copies of the deck with a ramp of ±0.5 mV, which
resolve about 0.01 mV, gave +0.019, +0.014 and -0.032 mV. Row offset_nominal holds this within
±0.2 mV at every corner.

Offset spread after auto-zero
-----------------------------
With the latch's outputs balanced, the spread after auto-zero is set by mismatch. Thirty fast_hot
samples of the earlier comparator, drawn with a seed that CI does not use, had a sigma of 0.61 mV
and five of 29 beyond 1.5 mV, and one more gave no figure because its trip point lay outside the
bench's ±2 mV input ramp. The ramp now spans ±3 mV.

Only the first stage is auto-zeroed, so what reaches the input is about

  Vos1 / (1 + A1) + Vos2 / A1 + Vos3 / (A1 A2) + Vlatch / (A1 A2 A3)

The kit draws each device's threshold with a sigma of 3.9 mV over the square root of its area in
um2, so a pair of WL um2 a device has a sigma of about 5.5 mV / sqrt(WL), and a 2 nm length draw
a device adds a little in short devices. A1 is the first stage's DC gain in auto-zero, measured
open loop on the schematic at its auto-zero level:

====================================  ===========  ===========  ===========  =====================
Figure (schematic)                    typical      slow_cold    fast_hot     ss, 105 C, 1.08 V, wcs
====================================  ===========  ===========  ===========  =====================
A1                                    5.88         6.97         4.83         5.78
Auto-zero level                       0.846 V      0.786 V      0.919 V      0.614 V
====================================  ===========  ===========  ===========  =====================

A1 is well below the load's drop over n UT (about 10), because in auto-zero each first-pair
device is diode-connected through its switch, so its Vds equals its Vgs, 0.2 to 0.4 V in weak
inversion, where its output conductance is large. A 3 mV source in series with one first-pair
gate, without mismatch, moved the offset after auto-zero by 0.56 mV at fast_hot and 0.44 mV at
typical (0.19 and 0.15 of it), which is 1/(1 + A1) as the expression says.

Budget at fast_hot, as sigmas at the input:

==========================  ==============  ==============  ==========  ==============
Term                        Area a device   Own sigma       Divided by  At the input
==========================  ==============  ==============  ==========  ==============
First pair                  16.8 um2        1.34 mV         1 + A1      0.23 mV
Second pair, before         8.4 um2         1.9 mV          A1          0.39 mV
Second pair, now            33.6 um2        0.95 mV         A1          0.20 mV
Third pair                  8.4 um2         1.9 mV          A1 A2       about 0.07 mV
Latch                       0.5 um2 inputs  about 10 mV     about 107   about 0.1 mV
==========================  ==============  ==============  ==========  ==============

The second pair was the largest term, so it is now four times the area (56 um by 0.6 um, ng=4,
the same W/L and so the same gm). On the schematic its ten fast_hot samples went from -0.97 to
1.22 mV, with one sample beyond the old ±2 mV ramp, to -0.78 to 0.84 mV with the same seeds. The
budget then comes to about 0.33 mV. Input noise and phase margin stayed within
their rows (noise 86, 74 and 104 uV and phase margin 98, 102 and 100 deg on the schematic).

The first pair keeps its area, because its own offset reaches the input as Vos1/(1 + A1) and hold
droop would not pay for a smaller one (Hold droop from gate tunnelling). A1 cannot grow much. A load
25% longer lowered the worst fast_hot samples by only about 0.06 mV on the schematic while it
lowered the auto-zero level at ss, 105 C, 1.08 V by about 0.09 V, where the PMOS T-switches
already have the least drive. A first pair of half the width at twice the length, the same area,
had less gain (5.45 at typical). Neither was kept.

On the extracted comparator the offset after auto-zero now spans -0.34 to 0.47 mV at typical,
-0.27 to 0.42 mV at slow_cold and -0.50 to 0.46 mV at fast_hot in the ten samples that CI uses
(bench offset, CI run on 9000b34), and ``make offset-spread`` gives a sigma of 0.27 mV at typical and 0.33 mV at
fast_hot over 30 samples with another seed (doc/offset_spread.rst). The stretch row (0.5 mV worst
of ten at every corner) is missed by one fast_hot sample at -0.505 mV, and three of the 30 other
samples at each corner pass 0.5 mV. Meeting it needs a sigma near 0.2 mV, which means about twice
A1 or a first pair of about four times the area, and neither fits the headroom and droop above.

Top plate above the supply after wake
-------------------------------------
On the first conversion after power-down at fast_hot with a full-scale input, the top plate
reached 1.874 V, 0.554 V above vdd. In power-down the T-switches are closed onto the first
preamplifier's outputs, which sit at vdd without tail current, and ``az_b`` is NOR(``az``, ``pd``),
so the switches opened when ``pd`` fell and the plates floated at vdd through the 16 wake cycles.
The first sample then lifted them by the input, past the 1.65 V that the SG13G2 Process
Specification allows between gate and source (sections 2.1 and 2.2) and with the plate-side
switch's diffusion forward-biased by more than half a volt.

``az`` now rises with the release of power-down, so the auto-zero loop brings the plates to their
auto-zero level during wake (rtl/ctrl.sv). An ordinary sequence still lifts the plate: a 0 V
conversion leaves it at the auto-zero level, and a full-scale sample then raises it until the
loop pulls it back. Bench top_plate reads the plate's peak on the extracted comparator (revision
42a52fe, whose comparator is the one that CI ran on 9000b34 with the same first row and 314 mV for
the second at slow_cold):

=====================================  ============  ============  ============
Plate peak, less vdd                   typical       slow_cold     fast_hot
=====================================  ============  ============  ============
First full-scale sample after wake     1.488 V, 288  1.436 V, 356  1.566 V, 246
Full-scale sample after a 0 V one      1.444 V, 244  1.394 V, 314  1.517 V, 197
=====================================  ============  ============  ============

The second column of each entry is in mV. After wake the plate is about 35 mV higher, because the
tails are still settling when the sample lands. The first pair's Vgs at the peak is 0.68 to 0.74 V.
The plate-side junction carries 0.05 nA at fast_hot, read from a DC sweep of that device at the
plate's level, and its knee (where the local ideality factor falls through 1.5 in the kit's model)
lies at 455 mV at 105 C and 485 mV at -40 C. Rows plate_peak (1.65 V) and plate_above_vdd (400 mV)
judge the wake case at every corner and plate_above_vdd_after_zero the other case at slow_cold,
where it comes closest. The input gate's turn-on was left as it is.

Ramp current at wake where the auto-zero level is lowest
--------------------------------------------------------
``make crossings`` on a7cda28 added the crossing ss, 105 C, 1.08 V with wcs passives, where the
first stage's auto-zero level is lowest (0.61 V). The comparator's rows hold there (noise 98.9 uV,
phase margin 100 deg, auto-zero step settling in 570 ns against 750, offset without mismatch
0.098 mV, on the extracted comparator). The ramp current 1.375 us after ``pd`` falls reads
-0.102% against its ±0.1% row (bench bias_wake, schematic), where the same crossing with typical
passives reads -0.096%. It is the bias block's wake boost, which these changes did not touch, and it
is not mended yet. The row holds at the specification's three corners.

It is mended since the wake boost ends one PMOS Vsg below vdd (Wake boost ran longest at the
highest supply): the crossing reads -0.025% (bench bias_wake, schematic, revision b8a6b99).

Operating points of the block benches with several copies
---------------------------------------------------------
Bench ramp drives three loaded ramps, each with its own reference, bias, sampler and comparator, and
two held copies. At slow_cold its operating points fell back to a transient one (signoff's note in
a CI run on the schematic), and bench bias_wake found no operating point at all at ss, -40 C and
1.32 V (``make crossings``), although both converged at the other corners. Both decks now put 1 TOhm
from every node to ground (``.option rshunt``), after which every corner and crossing converges
directly. The resistors draw 0.85 pA from the ramp at most, a millionth of its current.

Supply ammeters and KLU
-----------------------
With the extracted comparator the powerdown deck stopped on a too-small step at the first clock edge
(15.6 ns, fast_hot), while every conversion deck ran on. Without the clock, or with Sparse 1.3 in
place of KLU, or with no ammeters on the blocks' supplies, the same deck ran through. 1 Ohm sense
resistors ran through as well, but a microampere drops a microvolt on them, far below the solver's
voltage tolerance, so the deck now measures only the total supply current and the reference pin,
and no longer each block's share.

Ramp gate channel bends the ramp
--------------------------------
The first model run (bench model, extracted comparator) gave an end-point INL of 0.51 LSB at typical
and 0.91 LSB at fast_hot, against 0.5. The ramp slowed by about 1.8% between 0.35 and 0.77 V, where
the ramp source's own current changes by 0.1%. A small-signal sweep of the ramp node's load showed
the sampler's share rising from 51 to 148 fF between 0.35 and 0.65 V at typical. That is the channel
of the ramp gate's PMOS (8 um by 1 um) forming as the ramp passes its threshold, and the ramp
supplies its charge. Each ramp-gate device now has about 1 um2 of gate (NMOS 1 um by 1 um, PMOS four
1 um by 0.25 um fingers). The long NMOS reaches further up and the short PMOS conducts more above
0.55 V than the 8 um by 1 um device did, so the gate still conducts 84 uS or more from 0 to 0.85 V
at slow_cold (DC sweep of the two devices in 50 mV steps, least at 0.55 V). The sampler's share now rises by 9 fF at fast_hot, and the
model INL is 0.17, 0.13 and 0.46 LSB at typical, slow_cold and fast_hot. At fast_hot the ramp still
slows by 2.1% from 0.05 to 0.89 V. The source current gives 0.6% of that and the ramp block's own
junctions 0.3%. The rest is the sampler. With a second ammeter at the comparator's input (fast_hot,
bottom plate holding 0.768 V), the comparator drew a steady 107 fF times the slope until the ramp
neared the input, while the sampler's share rose from 6 to 56 fF times the slope between 0.1 and
0.8 V. A DC sweep of the sampler alone shows why: with the input gate off, about 4.9 nA leaks into
the bottom plate and on to the ramp node at 0.1 V, falling to 0.34 nA at 0.85 V. Only 0.25 nA of
it is the bp-side NMOS's channel, and halving the bp-side PMOS removed only a tenth, so most of it
is junction and gate-induced leakage of the plate's devices at 105 C. It speeds the low end of the
ramp by about 0.5%. The fast_hot range is also the widest, because at trim code 8 the ramp there is
15% fast and the model sweeps every code up to 0.9 V. The model INL at fast_hot is 0.49 LSB in CI
(revision f4d0199), inside the 0.5 LSB row with little margin, and this leakage is the next term to
remove.

Model parameters read differently by the two simulators
-------------------------------------------------------
The first model read its parameter file with ``$fscanf`` and a ``case`` on the name. Icarus compares
strings in a ``case`` wrongly and matched no name, and ``$fscanf`` in Verilator returns -1 where a
format asks for more fields than a line holds, so every two-field line was skipped there and the
nominal values stood. Running one file in both simulators showed it. The model now reads
line by line with ``$fgets``, scans each line for exactly the fields it must hold, and compares
names in an if chain. Both simulators then give the same codes for the same file.

Plate leakage from the ramp gate's tunnelling
---------------------------------------------
With the ramp gate on and the input gate off, about 10.6 nA leaked into the ramp node and the bottom
plate at 0 V at fast_hot and 4.9 nA at 0.1 V (DC sweep of the sampler in its ramp phase, with an
ammeter in every plate-side terminal, revision 6988816). Half of it at 0 V, and 3.5 of the 4.9 nA
at 0.1 V, was gate tunnelling of the ramp gate's 1 um by 1 um thin-oxide NMOS, whose gate sits at vdd
over a channel at the plate's level. The bp-side NMOS's channel gave 3.7 nA at 0 V but only 0.25 nA at
0.1 V, and the bp-side PMOS's drain junctions about 1.1 nA at 0 V. The ramp gate's NMOS is now
1 um by 0.3 um. The input gate's bp side was narrowed (NMOS 1.45 um, PMOS 16 fingers) and its vin
side widened (4 um, 48 fingers), so it keeps 41.9 uS at slow_cold and the ramp gate 85.3 uS. The
leakage is now 5.26 nA at most (at 0 V) and 1.15 nA on average over 0 to 0.85 V (bench sampler_leak).

A first version of this repair put a 6 um by 0.45 um thick-oxide NMOS beside the short one. It
carried no leakage of its own and did not set the least conductance, but its channel faded near the
top of the range at fast_hot while the PMOS channel formed, which held the plate's load within
0.33 fF from 0.1 to 0.8 V (12.7 fF without it). It was taken out because the macro uses sg13_lv
devices only. Without it the leakage and the conductances are the same to 0.01 nA and 0.01 uS, and
the model's INL is 0.166, 0.167 and 0.164 LSB at typical, slow_cold and fast_hot, against 0.165,
0.161 and 0.122 LSB with it (bench model, extracted comparator, runs outside CI on the circuits of
revision 9095856 with and without the device).

Plate leakage below 0.5 nA out of reach
---------------------------------------
At slow_cold only the NMOS conduct between about 0.35 and 0.55 V, because the PMOS start near
0.5 V. The kit's thick-oxide devices do not tunnel, but they lie outside the sg13_lv devices that the
macro uses, and they would not serve there either: their NMOS stop near 0.35 V and their PMOS conduct
nothing below 0.85 V. At fast_hot a thin-oxide NMOS leaks about 1.8 nA per um when it is off with a plate near 0 V as its
source, and tunnels about 5 nA per um2 with its gate at vdd. Both NMOS on the plate are the smallest
that keep 41 and 85 uS at slow_cold. With the gates cut to 10 and 25 uS, below the 20 uS that the
settling needs, the sweep still gave 1.5 nA at 0 V. A lower hold for the middle node (two PMOS
diodes and one NMOS diode, 0.23 V) removed 0.45 nA at 0 V but tripled the divider's current, which
also flows in power-down, so it was not kept. The row sampler_plate_leak stays open at 5.26 nA, with these three attempts recorded in doc/attempts.

Shorter input-gate PMOS raised the top plate at wake
----------------------------------------------------
A first cut of the leakage repair used 0.5 um input-gate PMOS, which conduct more per micrometre at
slow_cold but about 60% more at fast_hot above 0.6 V. The plate's faster edge at the start of
sampling raised the top plate's peak at wake from 1.566 to 1.591 V (bench top_plate, fast_hot,
extracted comparator). The PMOS are back at 1 um, with the vin side wider than the bp side, and the
peak is 1.563 V.

Sampler load read through its leakage
-------------------------------------
The sampler's share of the ramp node, 6 to 56 fF between 0.1 and 0.8 V at fast_hot, was read from a
transient as current over slope, so it included the leakage. A small-signal sweep of the ramp node
and bottom plate together gives 50.6 fF at 0.1 V and 60.0 fF at 0.8 V (revision 6988816), and at
111 mV/us the 4.9 nA of leakage accounts for the missing 44 fF at 0.1 V. With the repaired gates
the load rises by 12.7 fF from 0.1 to 0.8 V at fast_hot (bench sampler_leak), about 0.12% of the
ramp node, which the model's slope fit carries.

Ramp gate conductance read on a coarse grid
-------------------------------------------
The ramp gate's least conductance at slow_cold was given as 84 uS from a DC sweep in 50 mV steps,
which missed the minimum between two points. Bench sampler's 5 mV sweep gave 80.58 uS for the old
gate, and gives 85.3 uS for the repaired one.

Model held the input itself
---------------------------
The model held the input exactly, and read one code high at 75% at slow_cold. On the extracted
comparator the bottom plate was still short of the input when ``az`` fell, because the auto-zero
loop was still settling from the plate's step at the start of sampling, and its current through Cs
dropped across the source and the input gate. For 10, 50 and 75% of full scale sampled from the
reset ramp the shortfall was 0.03, 0.15 and 0.33 mV at typical, 0.06, 0.58 and 1.45 mV at slow_cold
and 0.03, 0.09 and 0.14 mV at fast_hot (converter decks, revision c20f6ea). The model adds the
plate's shortfall, looked up by the step from the level that the top plate last settled at (0 after
power-down, otherwise the last held input), from sampling decks that start on the reset ramp. Three
inputs besides full scale missed the shortfall's peak (see Sampled level short of the input after a
large step).

Chain delay carried the drive's RC
----------------------------------
The chain delay was the phase of the preamplifier chain's output against an AC source that drives
the top plate through 1 kOhm into Cs, so it included about 1.8 ns of that RC (15.6 against 13.7 ns
at typical). The model decided about 0.06 LSB late, one code high at 75% at fast_hot, where the
transistors decided with only 0.03 mV to spare. The phase is now taken from the top plates.

Ramp start fitted on a full-scale sample
----------------------------------------
The reset switch has three cycles to clear the charge that the bottom plate dumps on the ramp node
when ``smp`` falls, so the ramp's start rises with the input (1.83 to 1.96 mV over the range at
typical). The fit took it from a full-scale sample, and the model's ramp stood up to 0.42 mV high at
10% at slow_cold. The model now shifts its start by the held input, from the same sampling decks.

Model times truncated in Verilator
----------------------------------
Verilator truncates ``$realtime * 1e-9`` to whole nanoseconds, where Icarus does not, so the model's
strobe and release times were up to 0.75 ns off (0.025 LSB) in Verilator. The time is now copied to
a real before it is scaled.

Sampled level short of the input after a large step
---------------------------------------------------
When the bottom plate steps from the reset ramp to the input, the top plate of Cs is kicked up, the
first preamplifier's other output rises, and the dummy plate is pulled up with it through its
T-switch. The two top plates then return to the auto-zero level together through the T-switches
alone, since the first stage has no gain for their common level. With T-switch devices of 0.5 um by
1 um that took a time constant of about 250 ns at slow_cold, and the current that it still drew
through Cs when ``az`` fell dropped across the input gate. The gate conducts least between about
0.35 and 0.55 V at slow_cold, where only its narrow bp-side NMOS carries it, so the plate stood
3.27 mV short at 0.504 V, 0.37 mV short at full scale, and 0.32 mV short at worst at typical (bench
model on the extracted comparator, circuits of 198ee7d). Bench sampler holds the top plate at 0.85 V
through 10 kOhm, so it never showed this. The model's table of four inputs read the peak as about
1 mV, and the back-to-back INL sweep steps each sample only about 0.2 mV from the last held level,
so the model's INL missed it too. With every input the first conversion after power-down, the
model's INL was 0.97 LSB at slow_cold against 0.5 LSB.

The T-switch devices are now 1 um by 0.2 um, ten times the conductance for twice the leakage into
the held plate. Short devices were chosen over wide ones, because that leakage (junction and gate
overlap) grows with W and the conductance with W over L. A schematic study at slow_cold and 0.505 V
gave -1.08 mV at 1 by 1 um, -0.29 mV at 2 by 1 um, -0.32 mV at 1 by 0.5 um and -0.10 mV at 1 by 0.2
um. On the extracted comparator the plate now stands at most 0.11 mV short at slow_cold (0.504 V),
and the model's INL from sleep is 0.16, 0.16 and 0.21 LSB at typical, slow_cold and fast_hot. The
faster switches also pull the kicked plate down sooner, so after wake the top plate rises 97 mV
above vdd at slow_cold where it rose 358 mV. The Cs-side T-switch leaks 33 pA into the held plate at
fast_hot against 16 pA (bench droop_currents, schematic), and hold droop there reads -0.57 against
-0.52 mV.

Bench model now samples every 24 mV from the reset ramp and converts its sweep a second time with
every input the first conversion after power-down (row model_inl_wake), and bench
converter_crossing holds the three codes at ss, 105 C, 1.08 V with wcs passives. There they read
27, 138 and 207, 0.23 LSB from the line at 50%, where they read 27, 137 and 205 and 0.46 LSB before.

Model decision past its trace
-----------------------------
With the faster T-switches the first 50% conversion at typical read 125 on transistors and 124 in
the model, the input lying within 0.01 LSB of a code edge. The model resets its ramp at its own
capture, so its trace held no strobe at the transistors' decision one cycle later, and bench
converter stopped there. The plate up to one strobe past the trace is now read on the line through
the model's last two strobes (tests/test_agreement.py).

Solver warnings from resistor bodies
------------------------------------
A fast_hot log of the model's ramp deck was reported to hold about 200 rsil warnings that a terminal
stood beyond ``vmax`` from its body. The kit's resistor cards (rsil, rppd) do not set ``vmax``, and
r3_cmc's default is 9.9e9 V, which no solution comes near, so such a warning can only come from a
Newton iterate while the operating point is searched (by dynamic gmin stepping in these decks). The
command benches now count the warnings before the initial transient solution, note them in
progress.log, and fail a run that gives one during the transient. In the CI run on 9095856 one
appeared, in the fast_hot latch-delay deck of benches model and converter, from the bias block's
rppd, before the initial transient solution, and none in any other command bench's deck. The plain
decks are not counted: bench autozero_step's fast_hot log held two, also before the initial
transient solution, in the run on 5fd0a61.

Units' drains on the ramp node
------------------------------
At fast_hot each source unit's drain junction leaked about 90 pA into the ramp node, 0.42% of its
current, and the source current changed by 0.695% from 0 to 0.85 V (bench ramp), three quarters of
it from those junctions. Every segment (the 40 base units, and the 1, 2, 4 and 8 trim units) now
reaches the ramp node through one PMOS cascode of 0.25 um by 1 um a unit, so the node sees only the
cascodes' drains. The current changes by 0.011, 0.015 and 0.101% at typical, slow_cold and fast_hot,
and by 0.32% at worst over the crossings (ff, 105 C, 1.08 V, where it read 0.78%), and the model's
ramp slope change at fast_hot fell to 0.35% a volt with the sampler's repair beside it (bench
model, revision 606d1ce, extracted comparator). At 105 C and 1.08 V the cascodes keep only 46 to
69 mV at 0.85 V, under 4 UT, because unit and cascode cannot both saturate in the 0.23 V left there.

Cascode gate a fixed drop below pbias
-------------------------------------
The cascodes' gate, ``pcas``, was first taken 0.22 to 0.40 V below pbias, from a 24-unit copy of
the pbias diode at five times its current density under 100 kOhm of rppd. The current change met its
row (0.099% at fast_hot, 0.31% at ff, 105 C, 1.08 V), but at 1.08 V the cascodes were left 8 to 22 mV
at 0.85 V, so the units' drains joined the ramp node again near the top: the base segment's
capacitance rose by about 130 fF at slow_cold and 210 fF at ff, 105 C, 1.08 V between 0.05 and
0.85 V (AC sweep, schematic). ``pcas`` now comes from a copy of the cascodes (m=100) fed by an nbias
sink and hung from vdd under 78 kOhm of rppd, which sets the units' drain one resistor drop below
vdd: 0.146 V at slow_cold and 0.16 to 0.18 V at 105 C and 1.08 V.

Cascode bias sink leaking in power-down
---------------------------------------
With its gate clamped and ``pcas`` at vdd, the quarter-unit sink of the cascode bias leaked 16 nA at
fast_hot (operating point of bias, reference and ramp). An NMOS switched off in power-down now sits
in series with it, and the branch leaks 1.4 nA. The power-down current at fast_hot reads 1.042 uA
(bench powerdown, revision b8a6b99).

Wake boost ran longest at the highest supply
--------------------------------------------
With the cascodes in, bench bias_wake read +0.092% at fast_hot, and -0.110% and -0.114% at ss,
105 C, 1.08 V with typical and wcs passives. The one-shot ended at an inverter's threshold near
half of vdd, so it lasted longest at 1.32 V, while the charge that pbias needs grows with the pbias
diode's Vsg (0.26 V at ff, 105 C, against 0.36 V at ss, 105 C). It now ends when the timing node is
one PMOS Vsg below vdd, and the detector's load switches off with the boost. The boost lasts 275,
339 and 407 ns at fast_hot, typical and slow_cold, and the ramp current at ramp start is within
0.025% at the three corners and the seven crossings, at trim codes 8 and 0 (bench bias_wake,
schematic, revision b8a6b99).

Trim centred by a larger pbias diode
------------------------------------
The cascodes took about 0.15 pF of drains off the ramp node and about 0.8% of current off each
unit, which moved the nominal slope towards code 6. A 476-unit pbias diode centred it again but added
to pbias's load, and bias_wake at ss, 105 C, 1.08 V with wcs passives went from -0.113 to -0.122%
(with the old boost). The trim is now centred with 87 fF of cap_cmim on the ramp node instead. Code
7 is 0.03% from 96 mV/us at typical, code 0 reads -3.55% at fast_hot and code 15 reads +3.66% at
slow_cold (bench ramp, revision 2600224).

Relative tolerance raised too far
---------------------------------
With the ramp's cascodes and the sampler's repair, CI took 115.8 CPU-minutes (revision 5fd0a61),
so the sign-off configuration's relative tolerance was raised from 1e-4 to 2e-4, which gave 101.7
CPU-minutes with the same codes and no figure moved by a tenth of its margin (README, CI time). At
2e-4, though, the 50% conversion of ``make crossings`` stopped on a too-small step at 1.67 us, a
strobe a few cycles after the ramp release, at both cold, high-supply crossings (ss and ff, -40 C,
1.32 V, schematic comparator). The same deck at 1e-4 and at 1.5e-4 runs through and reads code 125
at ss, -40 C, 1.32 V, with the same supply power. The sign-off configuration and the runs outside
CI now use 1.5e-4.
