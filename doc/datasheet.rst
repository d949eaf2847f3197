agave-ramp datasheet
====================

agave-ramp is an 8-bit single-slope analog-to-digital converter, a hard macro for IHP SG13G2
(sg13_lv devices only) that runs from one 1.08 to 1.32 V supply between -40 and 105 C. It converts
0 to 0.768 V in 288 cycles of a 32 MHz clock (9 us), with a 3 mV LSB at the nominal ramp slope of
96 mV/us. The input is sampled onto a 2 pF capacitor while the comparator's first preamplifier is
auto-zeroed, so the comparator always decides at its own auto-zero point and its offset drops out of
the code. The macro sleeps between conversions and draws about 1 uA then. A 4-bit trim sets the ramp
slope, and so the gain, in steps of about 2.1%.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain for the analog blocks and the logic
   * - vin
     - input
     - Analog input, 0 to 0.768 V. It is tracked on 2 pF for the first 24 cycles of each
       conversion and held when the 24th ends. The figures hold for a source of 1 kOhm. The
       auto-zero loop still draws current through Cs when the input is held, and it drops across
       the source, so a source of higher impedance leaves the sample further short of the input
   * - iref
     - input
     - Reference current, 10 uA sunk by the macro while ``ref_en`` is high. Pulled to vss in power-down
   * - ref_en
     - output
     - High while the macro needs ``iref``. The reference may be switched off while it is low
   * - clk
     - input
     - 32 MHz conversion clock, standard-cell levels
   * - rst_n
     - input
     - Asynchronous reset, active low. Puts the macro into power-down at once
   * - start
     - input
     - Sampled on each rising clock edge. High in power-down starts a conversion, and high at the end
       of a conversion starts the next one back to back
   * - trim3 to trim0
     - input
     - Ramp slope trim code, static. Code 7 is nominal at the typical corner
   * - data7 to data0
     - output
     - Code of the last conversion, valid from ``ready`` until the next ``ready``
   * - ready
     - output
     - One-cycle pulse when a new code is on ``data``

Operation
---------

A high ``start`` wakes the macro. Power-down is released on the next rising clock edge, with the
first preamplifier already in unity feedback, so its input plates settle at their auto-zero level
during the 16 wake cycles. The first conversion then begins. Every conversion takes exactly 288
cycles:

.. code-block:: text

   cycle        0                  24  25 26  28                          287 | 0
   start   ____/-------------------------------------------------- ... ------|----  (back to back)
   sample      |<-- vin tracked, preamp auto-zeroed -->|
   vin held                        ^ cycle 24
   strobes                                 |<-- every clk low until the count ends
   ramp                                       /
                                             /  released at cycle 28
   ready   ______________________________________________________ ... _____/--\___
   data    ======== previous code ================================ ... ===X= new code

The input is tracked on the bottom plate of Cs from cycle 0 while the first preamplifier settles in
unity feedback, and it is held at the clock edge that begins cycle 24, where auto-zero ends and the
top plates float. The bottom plate then moves to the ramp node, which is released from ground at
cycle 28. The comparator is strobed in every low half of
the clock, and the logic counts rising edges until the first high decision. The code is that count
less one, clamped to 0 to 255, and an input above the ramp's reach at cycle 286 reads 255. If
``start`` is low at cycle 287, the macro returns to power-down after the ``ready`` pulse. The first
conversion after power-down ends 9.5 us after ``start`` is taken.

With an ideal ramp and comparator, code c covers inputs from (c - 0.5) to (c + 0.5) LSB, so the
first transition lies at the customary half LSB. The ideal ramp stands at (k + 0.5) LSB at strobe k
after the release (k = 0, 1, and so on, each half a cycle after a rising edge), and a first high
decision there gives code k. The zero-scale error below is then the ramp's resting level and start step alone,
less the comparator chain's lag.

Trim
----

The ramp source is 40 base units and binary segments of 1, 2, 4 and 8 units, each segment reaching
the ramp node through its own PMOS cascode, which the trim bit switches together with the units'
gates. Trim code k runs (40 + k) units and the slope scales as (40 + k) / 47 of its value at code 7. Each step is 2.13% of
code 7 (bench ramp, schematic). The gain is trimmed once per part against a known input.

The table gives the ramp slope for each code at the three corners. The slopes are the model's,
from the slope at code 8 that bench model fits at each corner in the CI run on 6aeff9c, scaled by the
unit count. Bench ramp measures codes 0, 8 and 15 on transistors in the same run and agrees within
0.15 mV/us. The code that comes nearest 96 mV/us is 7 at typical, 13 at slow_cold and 2 at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - Slope against code 7
     - typical (mV/us)
     - slow_cold (mV/us)
     - fast_hot (mV/us)
   * - 0
     - 0.851
     - 81.8
     - 72.5
     - 92.2
   * - 1
     - 0.872
     - 83.8
     - 74.3
     - 94.5
   * - 2
     - 0.894
     - 85.9
     - 76.1
     - 96.8
   * - 3
     - 0.915
     - 87.9
     - 77.9
     - 99.1
   * - 4
     - 0.936
     - 90.0
     - 79.8
     - 101.4
   * - 5
     - 0.957
     - 92.0
     - 81.6
     - 103.7
   * - 6
     - 0.979
     - 94.1
     - 83.4
     - 106.0
   * - 7
     - 1.000
     - 96.1
     - 85.2
     - 108.3
   * - 8
     - 1.021
     - 98.2
     - 87.0
     - 110.7
   * - 9
     - 1.043
     - 100.2
     - 88.8
     - 113.0
   * - 10
     - 1.064
     - 102.2
     - 90.6
     - 115.3
   * - 11
     - 1.085
     - 104.3
     - 92.4
     - 117.6
   * - 12
     - 1.106
     - 106.3
     - 94.3
     - 119.9
   * - 13
     - 1.128
     - 108.4
     - 96.1
     - 122.2
   * - 14
     - 1.149
     - 110.4
     - 97.9
     - 124.5
   * - 15
     - 1.170
     - 112.5
     - 99.7
     - 126.8

.. image:: plots/ramp_trim.png
   :width: 60%

Electrical characteristics
--------------------------

Every figure comes from the CI run of ``bash .ci/run`` on a clean clone of revision 6aeff9c (2026-12-26).
The three corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives)
and fast_hot (ff, 1.32 V, 105 C, best-case passives). Min and max are over the three corners, and
the corner that gives each is named. The trim code is 8 throughout, one step above nominal, so the
gain error is the untrimmed one. View says where a figure comes from: extracted means that the
comparator is its extracted layout (capacitance only) while bias, ramp and sampler are schematic
with estimated wire loads, and model means rtl/model.sv with its parameters from block simulations
at the same corner, themselves on the extracted comparator.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
   * - Code at 10% of full scale (76.8 mV)
     - 22 (fast_hot)
     - 25
     - 28 (slow_cold)
     -
     - extracted
   * - Code at 50% of full scale (384 mV)
     - 111 (fast_hot)
     - 125
     - 140 (slow_cold)
     -
     - extracted
   * - Code at 75% of full scale (576 mV)
     - 166 (fast_hot)
     - 187
     - 211 (slow_cold)
     -
     - extracted
   * - 50% code against the line through the 10 and 75% codes
     - -0.62 (slow_cold)
     - 0.31
     - 0.38 (fast_hot)
     - LSB
     - extracted
   * - INL, end-point fit, largest magnitude over codes 1 to 255
     - 0.16 (typical)
     - 0.16
     - 0.17 (slow_cold, fast_hot)
     - LSB
     - model
   * - Same, each conversion the first after power-down
     - 0.16 (typical, slow_cold)
     - 0.16
     - 0.21 (fast_hot)
     - LSB
     - model
   * - Bottom plate less input when ``az`` falls, sampled from the reset ramp, worst every 24 mV
     - -0.109 (slow_cold, 0.504 V)
     - -0.002
     - -0.002 (typical)
     - mV
     - extracted, block runs of bench model
   * - Codes at 10, 50 and 75% at ss, 105 C, 1.08 V, wcs passives
     -
     - 27, 138, 207
     -
     -
     - extracted
   * - DNL, largest magnitude
     - 0.120 (slow_cold)
     - 0.129
     - 0.129 (typical)
     - LSB
     - model
   * - Model code less transistor code, worst of the three inputs
     - -1 (typical)
     - -1
     - 0 (slow_cold, fast_hot)
     - LSB
     - model and extracted
   * - Bottom plate's rise above its sample at each decision, transistors less model, worst of three
     - -0.025 (slow_cold)
     - 0.014
     - 0.014 (typical)
     - LSB
     - model and extracted
   * - LSB, end-point fit at trim code 8
     - 2.730 (slow_cold)
     - 3.082
     - 3.466 (fast_hot)
     - mV
     - model
   * - Gain error before trim (LSB against 3 mV)
     - -9.0 (slow_cold)
     - 2.7
     - 15.6 (fast_hot)
     - %
     - model
   * - Zero-scale error (first transition less 0.5 LSB)
     - 0.17 (typical)
     - 0.17
     - 0.26 (slow_cold)
     - LSB
     - model
   * - Comparator offset after auto-zero, 10 mismatch samples
     - -0.47 (fast_hot)
     - -0.40 to 0.43
     - 0.43 (typical)
     - mV
     - extracted
   * - Comparator offset before auto-zero, sigma of 10 samples
     - 1.23 (slow_cold)
     - 1.37
     - 1.61 (fast_hot)
     - mV
     - extracted
   * - Input-referred noise, an estimate from .noise plus sampled kT/C
     - 68.6 (slow_cold)
     - 79.1
     - 94.8 (fast_hot)
     - uV rms
     - extracted
   * - Comparator strobe to ``cmp`` at 1 mV overdrive
     - 0.81 (fast_hot)
     - 1.12
     - 1.78 (slow_cold)
     - ns
     - model fit to extracted runs
   * - Preamplifier chain delay (phase at 1 MHz, output against the top plates)
     - 10.9 (fast_hot)
     - 11.9
     - 12.7 (slow_cold)
     - ns
     - extracted
   * - Power-down release to the end of the first conversion
     - 9.485
     - 9.485
     - 9.485
     - us
     - extracted
   * - First conversion after power-down less the next one (50% input)
     - 0
     - 0
     - 0
     - LSB
     - extracted
   * - Supply power over a conversion, 50% input, reference included
     -
     - 143.7
     -
     - uW
     - extracted, typical only
   * - Power-down supply current, reference included
     -
     -
     - 1.04 (fast_hot)
     - uA
     - extracted, fast_hot only
   * - Phase margin of the auto-zero loop
     - 102.0 (fast_hot)
     - 102.1
     - 114.4 (slow_cold)
     - deg
     - schematic front end
   * - Trip-point shift after 8 us of hold, bottom plate 0.7 V down
     - -0.57 (fast_hot)
     - -0.07
     - 0.00 (slow_cold)
     - mV
     - extracted

The plots come from ``make plots`` on revision 96acea9, with uncommitted changes to documents
only, outside CI, and were drawn by benches/datasheet_plots.py as committed here from that run's
output. Their circuits are those of the run above, and their ramp slopes and model INL are the same. The model's INL and DNL come from sweeps with 16
inputs a code, so they are resolved to about 0.06 LSB. The dashed INL curves convert every input as
the first conversion after power-down. At fast_hot the code range reaches 0.9 V at trim code 8,
beyond the 0.768 V input range.

.. image:: plots/transfer.png
   :width: 60%

.. image:: plots/inl_dnl.png
   :width: 60%

.. image:: plots/latch_delay.png
   :width: 60%

The control logic, routed by the kit's stock OpenROAD flow on sg13g2_stdcell at 32 MHz with a 5%
derate, has 22.15 ns of setup slack at the slow corner (1.08 V, 125 C), 0.108 ns of hold slack at
the fast corner (1.32 V, -40 C) and no routing violation.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Block
     - Area (um2)
     - Source
   * - comparator
     - 40,725 (122.7 by 331.9 um)
     - Drawn by layout/comparator.py, DRC clean and LVS matched
   * - control
     - 3,738 of cells in a 10,288 core (100.8 by 102.1 um)
     - OpenROAD flow (bench flow)
   * - bias
     - about 23,400
     - Estimate: 7,759 um2 of device gate area (W times L times m, summed) times 3, and 75 um2 of rppd
   * - ramp
     - about 10,200
     - Estimate: 899 um2 of gate area times 3, and 6,785 um2 of MIM capacitor times 1.1
   * - sampler
     - about 220
     - Estimate: 73 um2 of gate area times 3
   * - total
     - about 78,300
     - Before the top-level wiring, which is not drawn

The estimates are not layouts. The bias block is large because its pbias diode is 472 copies of the
ramp's 1 um by 8 um source unit, so that each unit runs 1/472 of the 10 uA reference (about 21 nA).

Not met
-------

- Trip-point shift in hold (a row of the project's own, 0.1 mV): -0.57 mV at fast_hot, from the
  first pair's gate tunnelling on the held top plate. It is held out of reach after three recorded
  attempts (Design failures, Hold droop from gate tunnelling), and its effect on the codes, a gain
  error and a bow, is within the mid-code and INL rows.
- Leakage into the bottom plate and the ramp node (a row of the project's own, 0.5 nA): 5.26 nA at
  0 V at fast_hot, 1.15 nA averaged from 0 to 0.85 V (Design failures, Plate leakage below 0.5 nA
  out of reach). Its effect on the codes is in the model's INL.
- Stretch goals, which gate nothing, are both met in this run: INL within 0.25 LSB at every corner,
  and offset after auto-zero within 0.5 mV in all thirty samples.
