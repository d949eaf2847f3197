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

Floating top plates in power-down
---------------------------------
Three of ten mismatch samples of the offset bench at slow_cold found no operating point, and the
droop and offset decks otherwise converged only through ngspice's transient fallback. With the
tails off in power-down and the T-switches open, the top plates were held by nothing but gate and
junction leakage, a few fA at -40 C. The T-switches are now closed while ``pd`` is high as well, so
the plates sit at the preamplifier outputs (at vdd, since no tail current flows). The auto-zero
phase pulls them down to the auto-zero level well inside its 24 cycles.
