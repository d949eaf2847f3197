Hold droop, attempt 2: a swing clamp on the first preamplifier
==============================================================

Change: two diode-connected NMOS of 6 um by 0.13 um across the first preamplifier's outputs
(subcircuit swingclamp in spice/preamp.spice), so the off device's drain stays near 1.11 V and the
on device's near 0.73 V while the bottom plate is low.

Runs: bench droop_currents at fast_hot, schematic, +118 pA and -15 pA at the two gates (a 2 um clamp
gave +133 pA and -19 pA). Bench droop, schematic, -1.34 mV at fast_hot and -0.17 mV at typical.

Outcome: kept. Design failures, Hold droop from gate tunnelling, item 2.
