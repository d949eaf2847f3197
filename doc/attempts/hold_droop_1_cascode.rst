Hold droop, attempt 1: a cascode on the first pair's drains
===========================================================

Change: a cascode NMOS on each first-pair drain, gates at vdd, in a scratch copy of the comparator.

Run: bench droop_currents over a 2 us hold at fast_hot, schematic, before the swing clamp and the
2 pF capacitors.

Result: 574 pA into the Cs-side first-pair gate, against 240 pA without the cascode. The off
device's drain is held by nothing but the cascode's leakage, creeps up to 1.29 V during the hold,
and its overlap capacitance carries that onto the plate. The droop bench, whose ramp then spanned
only 1 mV, read -1.04 mV, clipped.

Outcome: not kept. Design failures, Hold droop from gate tunnelling, item 1.
