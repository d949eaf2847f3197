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
transistors now switches two more sink units onto the branch for 300 to 380 ns. The current is then
within 0.009% at slow_cold and 0.075% at fast_hot (wake transients of bias, reference and ramp).

pbias sink off by up to 18%
---------------------------
The bare sink unit that feeds the pbias diode sat at the diode voltage and ran 6 to 18% above
10 uA over the corners. A cascode on the sink brings it to 1 to 6.5%.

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
The droop bench reads -0.30 mV at typical and -1.04 mV at fast_hot against the 0.1 mV row. The
T-switch leakage is not the cause: at fast_hot it is 15 pA into the Cs plate and 6 pA into the Cd
plate, read from ammeters in series with the switches in a copy of the fast_hot droop deck. The
first pair's thin-oxide gate current is. Ammeters in series with its gates in the same copy read
-244 pA out of the Cs-side gate and 93 pA into the Cd-side gate while the bottom plate is held low.
A lone 56 um by 0.3 um device at ff, 1.32 V and 105 C, biased by DC sources, draws 23 pA into its
gate at the auto-zero point (gate at drain), -259 pA when it is off with its gate at 0.28 V and its
drain at vdd, and 114 pA when it is on with its drain pulled 0.35 V below its gate. The off device's
gate-to-drain overlap current is the largest term; with its drain held at 0.5 V it falls to -9 pA.

Not fixed yet. The row allows about 16 pA of difference between the two gates on 1.3 pF over 8 us,
which is less than the balanced gate current of the present pair at fast_hot. Holding the first
pair's drains with a cascode removes the overlap term but leaves the balanced current that the off
device loses; larger Cs and Cd and a smaller first-pair gate area divide what is left, at a cost in
gain, offset and settling that has to be simulated at every corner.

Floating top plates in power-down
---------------------------------
Three of ten mismatch samples of the offset bench at slow_cold found no operating point, and the
droop and offset decks otherwise converged only through ngspice's transient fallback. With the
tails off in power-down and the T-switches open, the top plates were held by nothing but gate and
junction leakage, a few fA at -40 C. The T-switches are now closed while ``pd`` is high as well, so
the plates sit at the preamplifier outputs (at vdd, since no tail current flows). The auto-zero
phase pulls them down to the auto-zero level well inside its 24 cycles.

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
