Plate leakage, attempt 3: a lower hold for the middle node
==========================================================

Change: on top of attempt 1, the middle node's divider of four long diodes replaced by two PMOS
diodes and one NMOS diode, so the middle node of the off input gate sits near 0.23 V instead of
0.37 V and the bp-side NMOS sees less drain voltage, in a scratch copy of the sampler.

Run: the DC sweep of bench sampler_leak at fast_hot, and the divider's current at typical,
schematic.

Result: 0.45 nA less at 0 V. The divider's current rose from 9 to 29 nA at
typical, and it flows in power-down as well.

Outcome: not kept. Design failures, Plate leakage below 0.5 nA out of reach.
