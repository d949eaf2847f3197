Plate leakage, attempt 2: gates cut below their settling conductance
====================================================================

Change: on top of attempt 1, the plate-side devices of both gates narrowed until the input gate
conducts 10 uS and the ramp gate 25 uS at slow_cold, below the 20 uS that the sampler's settling
needs, in a scratch copy of the sampler.

Run: the DC sweep of bench sampler_leak at fast_hot, schematic.

Result: still 1.5 nA at 0 V, because the thin-oxide NMOS that alone conduct between about 0.35 and
0.55 V at slow_cold leak about 1.8 nA per um below threshold with a plate near 0 V as their source,
and tunnel about 5 nA per um2 with their gates at vdd.

Outcome: not kept, since it misses the row and gives up the settling. Design failures, Plate
leakage below 0.5 nA out of reach.
