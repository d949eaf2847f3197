Plate leakage, attempt 1: a thick-oxide ramp gate and a narrow plate side
=========================================================================

Change: the ramp gate's thin-oxide NMOS cut from 1 um by 1 um to 1 um by 0.3 um, beside a new 6 um by
0.45 um thick-oxide NMOS that does not tunnel and carries the low end, the PMOS at 5 fingers of 1 um
by 0.25 um. The input gate's bp side narrowed (NMOS 1.45 um, PMOS 16 fingers of 1 um by 1 um) and
its vin side widened (NMOS 4 um, PMOS 48 fingers), so both gates keep their slow_cold conductance.

Run: bench sampler_leak at fast_hot (DC sweep of the sampler in its ramp phase, 0 to 0.85 V, vin at 0
and 0.768 V), schematic, revision 80aca2a, and bench sampler at slow_cold.

Result: 5.26 nA at most (at 0 V) and 1.15 nA on average, from 10.6 and 2.32 nA. The gates keep 41.9
and 85.3 uS. What is left at 0 V is 1.62 nA of tunnelling in the thin-oxide ramp-gate NMOS, 2.51 nA
of the bp-side NMOS's channel, and about 1.1 nA of PMOS drain junctions.

Outcome: kept without the thick-oxide NMOS, which was taken out because the macro uses sg13_lv
devices only. Without it the sweep gives the same 5.26 and 1.15 nA (bench sampler_leak, run outside
CI on the circuits of revision 9095856). Design failures, Plate leakage from the ramp gate's
tunnelling.
