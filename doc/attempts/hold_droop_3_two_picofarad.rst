Hold droop, attempt 3: Cs and Cd of 2 pF
========================================

Change: Cs and Cd of 2 pF in place of 1 pF (cap_cmim of 36.5 um a side), with the swing clamp.

Runs: bench droop, schematic, -0.094 mV at typical, -0.014 mV at slow_cold and -0.73 mV at
fast_hot. On the extracted comparator, -0.53 mV at fast_hot in the CI run on f4d0199, and -0.52 mV in
the CI run on 9000b34 after the comparator's layout changes.

Outcome: kept. The row is still missed at fast_hot. Design failures, Hold droop from gate
tunnelling, item 3, and the analysis after it.
