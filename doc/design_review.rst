Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it by hand
at the worst corners. A second reading of the plan and the specification added two cases (9 and 10).
Each case below failed in the plan as it stood. The table gives the fix that went into the design
and the bench or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast_hot the Cs-side first-pair device is off while the ramp runs, so its drain sits at vdd
       and a plain PMOS auto-zero switch leaks into the held top plate, on that side only. The 75% code
       reads 2 to 4 low.
     - fatal
     - Each auto-zero switch is a T-switch of two long PMOS devices whose middle node is clamped to vss
       while ``az`` is low (spice/comparator.spice, subcircuit frontend).
     - Row hold_droop (bench droop) at every corner. It is not met: the first pair's gate current, not
       the switch, moves the held plate (Design failures, Hold droop from gate tunnelling).
   * - 2
     - The first strobe fell on the cycle where counting starts, so the logic could read a ``cmp`` left
       from before the conversion. An operating point leaves the SR latch undefined, and a stale high
       gives code 0 for every input.
     - serious
     - The latch is strobed from cycle 26, two cycles ahead of the ramp release, and the SR latch is
       held reset while ``pd`` is high.
     - Row stale_cmp_code (bench stale_cmp): a 10% conversion with the SR latch forced high at the
       operating point must give the normal code.
   * - 3
     - At slow_cold a minimum transmission gate leaves a dead band between about 0.44 and 0.63 V, and
       the bottom plate is 14 mV short after 24 cycles at 75% input.
     - serious
     - Both sampler gates are sized at slow_cold, with PMOS split into 1 um fingers, for 41 uS or more
       from 0 to 0.85 V.
     - Row sampler_settling (bench sampler) at slow_cold, which also prints the least conductance.
   * - 4
     - In power-down the bench's 10 uA reference had no return, so the operating point failed or the
       pin rose far above the supply.
     - serious
     - ``iref`` is pulled to vss in power-down and the new output ``ref_en`` turns the bench reference
       (a PMOS mirror with 1 pF on the pin) off. Its current counts in the supply.
     - Bench powerdown prints ``iref_v`` and ``iref_ua`` from a transient that starts from a converged
       operating point.
   * - 5
     - At L of 5 um the ramp source loses 1.5% of its current over the ramp at slow_cold, 0.45 LSB of
       INL. A longer device slows the release of ``pbias`` past ramp start.
     - serious
     - Each source unit is a 1 um by 8 um PMOS under a 4 um by 2 um one with the same gate, and a
       one-shot wake boost adds two sink units for about 300 ns after ``pd`` falls.
     - Row ramp_current_change (bench ramp) at every corner; ``pbias_error_mv`` in bench wakeup.
   * - 6
     - Three full conversions per converter job and long wake runs would take CI past its time limit.
     - serious
     - The 10% and 75% runs end soon after their capture, the wake deck after its second count, the
       offset ramp spans a few mV, and the circuit fault sits on the short powerdown row.
     - CPU seconds per simulated cycle, printed by bench converter and written in the README.
   * - 7
     - Gain at fast_hot, noise and offset were optimistic in the budget.
     - minor
     - Budgets restated. The first pair runs near IC of 1 at the shortest length that keeps its area.
     - Rows input_noise, offset_after_autozero and autozero_phase_margin at every corner.
   * - 8
     - At fast_hot the clamps put charge back into ``pbias`` and a toggling clock buffer draws current,
       so a short averaging window reads high.
     - minor
     - The clock is gated with ``pd`` at the comparator's first gate, and the current is averaged from
       2 us after ``pd`` over 5 us.
     - Bench powerdown, which also prints each block's current.
   * - 9
     - At fast_hot, with vin falling to 0 V after sampling 0.70 V, the off input gate leaks ramp
       current into the input, about 2.4 LSB high.
     - serious
     - The input gate is split in two with the middle node held near vdd/2 by a divider of long
       devices while ``smp`` is low.
     - Row sampler_off_leak (bench sampler_leak) at fast_hot.
   * - 10
     - The model computes INL from the ramp and comparator only, while the ramp gate's lag and the
       varying load of Cs bend the converter's transfer by about 0.5 LSB near 0.53 V at slow_cold.
     - serious
     - The model is to add the ramp gate's conductance and the charge drawn through Cs, measured against
       input voltage in short block decks at each corner, before computing INL.
     - Not built yet: the model stands in signoff/pending with this rule in its reason.
