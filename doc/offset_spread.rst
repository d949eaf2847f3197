Offset spread
=============

Offset after auto-zero over 30 mismatch samples at each corner (bench offset, extracted comparator),
from ``make offset-spread`` run on 2026-12-26 on revision 96acea9 with seed 7,
whose samples are not those of CI. Written by benches/offset_spread.py. A sample whose trip point
lies outside the bench's input ramp gives no value, is listed as missing and counts as beyond
both limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a value
     - Worst (mV)
     - Mean (mV)
     - Sigma (mV)
     - Beyond 0.5 mV
     - Beyond 1.5 mV
     - Missing samples
   * - fast_hot
     - 30 of 30
     - -1.022
     - -0.003
     - 0.427
     - 7
     - 0
     - none
   * - typical
     - 30 of 30
     - -0.775
     - 0.064
     - 0.332
     - 3
     - 0
     - none
