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
