Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it by hand
at the worst corners. A second reading of the plan and the specification added two cases (9 and 10).
A review of the plan's changes after the first cut added cases 11 to 13, simulations of the first
cut on transistors added cases 14 to 20, and a review of the drawn comparator and the logic's wake
sequence added cases 21 to 27. A review of the ramp's source and the model after the fourth landing
added cases 28 to 36, and conversions from sleep added case 37.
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
     - Each auto-zero switch is a T-switch of two PMOS devices whose middle node is clamped to vss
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
     - Bench powerdown. It printed each block's current until the extracted comparator, whose
       deck stops with zero-volt ammeters on the blocks' supplies (Design failures, Supply ammeters
       and KLU), and now prints the total.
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
     - Bench model at every corner. Its ramp run on the loaded bottom plate gives the ramp gate's
       resistance against ramp voltage (from the plate's lag) and the top plate's share of the
       bottom plate's swing against the plate's distance from the input (so the charge drawn
       through Cs), and rtl/model.sv integrates both. The first run found the ramp gate's own
       channel charge, a larger term (Design failures, Ramp gate channel bends the ramp).
   * - 11
     - At full-scale input the bottom plate floated from ``smp`` falling to ``rsel`` rising, and in
       power-down and wake. The input gate's channel charge and its middle node lifted it by 0.44 V
       before the ramp release, and the held top plate followed it upward.
     - major
     - The ramp gate holds the plate whenever the input gate is off, including power-down and wake.
       ``smp`` and ``rsel`` change on the same edge, and the sampler turns its input gate off only once
       the ramp gate's NMOS gate is high (make before break), so the charge lands on the ramp node,
       which the reset switch clears before the release. No nodeset on ``bp`` is needed.
     - Row bottom_plate_rise (bench bottom_plate) at every corner: 443.7 mV at typical on the logic
       and sampler as they were (schematic), 0.009, 0.042 and -0.036 mV at typical, slow_cold and
       fast_hot after (extracted comparator, CI run of 2026-12-25 on 2462245).
   * - 12
     - Trim reach: code 8 gave a slope about 17.5% high at fast_hot and 11% low at slow_cold, and the
       pbias sink ran 6.5% high at fast_hot, so codes 0 and 15 could not reach both ends.
     - major
     - The sink's cascode takes its gate from a diode-connected copy above the nbias diode, so the sink
       sees the diode's own Vds. The nominal slope falls near code 7, in steps of 2.13%.
     - Rows trim_reach_low, trim_reach_high and trim_step (bench ramp) at every corner.
   * - 13
     - CI on a 2-core machine: the offset bench's two transients per sample and the converter's nine
       conversions came to about four fifths of 174 CPU-minutes.
     - major
     - The offset before auto-zero comes from a DC sweep of the preamplifier chain in each sample. Every
       transient bench steps at 1 ns at most, which changed no code and moved no figure by more than a
       tenth of its margin against 0.1 ns. With the model, its block runs in the converter bench, the
       flow and four faults, the offset bench and the model's comparator decks start auto-zeroed from
       the operating point rather than after a 16-cycle wake and 24 cycles of auto-zero.
     - The CPU-minutes of the whole CI run and the step comparison, in the README.
   * - 14
     - Bench stale_cmp could not fail: ``pd`` cleared the high ``cmp`` forced at the operating point
       0.2 ns into the run.
     - serious
     - The strobes now stop with the capture, so each conversion that follows another with ``start``
       held begins with ``cmp`` high. The bench runs two such 10% conversions and compares the codes.
     - Rows stale_cmp_code and stale_cmp_present (``cmp`` high before the second conversion's first
       strobe). With the first strobe one cycle after the release (``en`` at cycle 29, a copy of
       rtl/ctrl.sv, schematic, 1 ns step) the second code read 0 and code_change -24 at typical. With it on the release
       cycle (cycle 28) the code was unchanged, because the logic first reads ``cmp`` at cycle 29 and
       that strobe falls half a cycle earlier.
   * - 15
     - ramp_current_change was judged at slow_cold only, while the source current bends most at
       105 C.
     - minor
     - The row runs at every corner (0.105, 0.159 and 0.695% at typical, slow_cold and fast_hot,
       schematic ramp, CI run of 2026-12-25 on 2462245).
     - Row ramp_current_change.
   * - 16
     - The conversion logs held "Too many iterations without convergence" and, at fast_hot, the rsil
       model's vmax warning.
     - minor
     - Both come from the operating point's solution path, which completes by gmin stepping (Design
       failures, Operating point messages in the conversion logs). A transient operating point would
       be harmful, and the conversion benches now fail on it.
     - Benches converter, wakeup, stale_cmp and bottom_plate.
   * - 17
     - Comments that disagreed with simulation: the plate-side T-switch's Vsg in hold, the sampler's
       divider "near vdd/2" (it sits at 0.37 to 0.52 V) and the bias boost's length.
     - minor
     - Comments corrected from bench runs (droop, sampler_leak and bias_wake).
     - Benches droop, sampler_leak and bias_wake.
   * - 18
     - The gate and switch currents in the droop diagnosis came from a deck outside the repository.
     - minor
     - The deck is bench droop_currents, run by ``make droop-currents``.
     - ``make droop-currents``.
   * - 19
     - The ramp reset switch's middle node fell to -0.35 V at every release, and the ramp rests about
       2 mV above ground while reset, so inputs below it read code 0.
     - minor
     - A 96 fF capacitor holds the middle node to -15 mV. The resting level stays (the source current
       through the switch) and is reported as the zero-scale error.
     - Bench ramp prints reset_level_mv, reset_node_min_mv and ramp_intercept_mv.
   * - 20
     - ``make conversion`` ran for six minutes with no output and then failed, because the converter
       prints no model figure yet.
     - minor
     - It runs the converter through benches/diagnostics.toml, a configuration without rows for runs
       outside CI, shows each run as it starts and ends with its expected time, and fails only when a
       simulation fails.
     - ``make conversion``.
   * - 21
     - Narrowing the first pair to 14 to 20 um for hold droop: its area falls from 16.8 to 4 to
       6 um2, so its offset grows 1.7 to 2 times and A1 falls to 0.84 to 0.88 of today's. The sigma
       after auto-zero rises from about 0.39 to 0.53 to 0.60 mV, and the chance that one of 30
       corner samples passes 1.5 mV from about 0.5% to 14 to 33%, while the droop still reads 0.13 to
       0.19 mV.
     - major
     - The first pair keeps its area. hold_droop is held out of reach with its three attempts
       (``out_of_reach`` in signoff/agave_ramp.toml) and stays printed as unmet, because its effect
       on the codes is a gain error and a bow (Design failures, Hold droop from gate tunnelling).
     - Rows offset_after_autozero at every corner, mid_code_error and model_inl, and
       ``make offset-spread`` (30 samples a corner with another seed, doc/offset_spread.rst).
   * - 22
     - The top plate above vdd after wake. ``az_b`` is NOR(``az``, ``pd``) and ``az`` rose only
       at the first sample, so the T-switches opened when ``pd`` fell and the plates floated at the
       first preamplifier's power-down level, vdd, through 16 wake cycles. The first full-scale
       sample lifted them to 1.874 V at fast_hot. An ordinary 0 V conversion followed by a
       full-scale one also lifts the plate above vdd.
     - major
     - ``az`` rises with the release of power-down (rtl/ctrl.sv), so the loop brings the plates to
       their auto-zero level before sampling. The peaks are now 1.44 to 1.57 V, inside the kit's
       1.65 V, and the plate-side junction stays below its knee (Design failures, Top plate above
       the supply after wake). The input gate's turn-on was left as it is.
     - Rows plate_peak and plate_above_vdd (bench top_plate, every corner) and
       plate_above_vdd_after_zero (bench top_plate_after_zero, slow_cold), and the logic bench,
       which expects ``az`` high through wake.
   * - 23
     - The extracted comparator read +0.71 mV after auto-zero at fast_hot without mismatch (schematic
       +0.15 mV), and one of ten mismatch samples passed 1.5 mV. The latch's outputs were loaded
       unequally (21.2 against 17.1 fF, a supply track beside ``outp`` only, and SR-latch gate loads
       that differed with the latch's state), and that offset reaches the input divided by the gain
       ahead of it, about 107 at fast_hot.
     - major
     - The latch's outputs are drawn as mirror images with the same neighbours, the SR latch loads
       them alike in either state, and every other paired net is equalised in the layout (Design
       failures, Offset after auto-zero at fast_hot on the extracted comparator). The second pair's
       area is four times what it was (Design failures, Offset spread after auto-zero).
     - Row offset_nominal (no mismatch, within ±0.2 mV at every corner) and offset_after_autozero.
   * - 24
     - ``az_b`` and ``azd_b`` coupled 29 fF in the layout, which kicked ``azd_b`` to 0.43 V when
       auto-zero opened and stretched the clamp delay from about 1 ns to about 10 ns.
     - minor
     - The clamp-delay inverters moved to the far end of the logic rows, and the two spines leave on
       opposite sides. They couple 1.28 fF in the extracted netlist. The clamp delay itself was not
       measured again.
     - Rows offset_nominal and offset_after_autozero on the extracted comparator.
   * - 25
     - vdd's Metal4 spine ran 0.875 um from ``ind`` for 42 um with nothing matching on ``ins``, only
       ``ind`` crossed the first tail's spine, and ``ins`` and ``ind`` took the same slots in both
       first-pair rows.
     - minor
     - Spines of unpaired nets keep 3 um from paired spines and cross both nets of a pair or neither,
       each tail net has two mirrored spines, and ``ins`` and ``ind`` swap slots between the two rows.
       Both now couple 0.11 fF to vdd and carry 35.71 and 35.77 fF.
     - Row offset_nominal.
   * - 26
     - Comments that disagreed with simulation: the first pair "near IC of 1" (it runs in weak
       inversion, IC about 0.1), and held plates that "go below ground at full scale", which holds
       only where the auto-zero level is lowest (ss, 105 C, 1.08 V).
     - minor
     - Comments corrected in spice/comparator.spice and spice/preamp.spice. The figures behind them
       are in Design failures (Hold droop from gate tunnelling, Offset spread after auto-zero).
     - None. They are comments.
   * - 27
     - A mismatch sample whose offset lay beyond the offset bench's ±2 mV input ramp gave no figure,
       so the bench could not show how far a bad sample missed.
     - minor
     - The input ramp spans ±3 mV, twice the specification's limit either way, at the same 0.0625 mV
       a strobe.
     - Bench offset, and ``make offset-spread``, which lists any sample without a figure.
   * - 28
     - At fast_hot and trim code 8, an off trim segment whose cascode gate stays biased while its
       units' gates are at vdd rests its drain node near 0.91 V. Clamped high in power-down, that node
       drains into the ramp through the cascode for about a microsecond after wake, about +0.03 to
       +0.04% of the ramp current at ramp start, and trim code 0 doubles the term.
     - medium
     - Each trim segment is switched at its cascode's gate as well as at its units' gates, both to
       vdd when the bit is clear (spice/ramp.spice).
     - Row pbias_wake (bench bias_wake), which runs at trim codes 8 and 0 and judges the larger error.
   * - 29
     - The segment cascodes take about 0.15 to 0.2 pF of unit drains off the ramp node, so the slope
       rises by 1.3 to 2%, while each unit's current falls by about 0.8%. At fast_hot code 0 would
       move from -2.85% to between -2.5 and -1.8% against the row's -2%.
     - medium-low
     - The trim is centred again with 87 fF of cap_cmim added to the ramp node, so the nominal slope
       stays near code 7.
     - Rows trim_reach_low, trim_reach_high and trim_step (bench ramp) at every corner.
   * - 30
     - ``make conversion`` stopped after 10 s on a fresh clone, because the comparator's layout had
       not been built.
     - minor
     - The target builds the layout first, as every target that simulates the extracted comparator
       does.
     - tests/test_make.py checks that each such target builds the layout before it runs signoff.
   * - 31
     - Bench sampler_leak judged the average of the off input gate's current (0.187 nA) while the
       same run printed -3.30 nA at its start, without saying which figure moves the code, and its
       deck held a 1 pF Cs.
     - minor
     - The figure is named ``leak_avg_na`` and the largest magnitude is printed beside it. The
       comment says why the average is the one that moves the code: the charge that the current
       moves over the ramp shifts the crossing. The deck holds the 2 pF Cs.
     - Row sampler_off_leak.
   * - 32
     - The fast_hot model_ramp deck was reported to log about 200 rsil ``vmax`` warnings.
     - minor
     - r3_cmc's ``vmax`` is 9.9e9 V by default, so such a warning can only come from a Newton iterate
       of the operating point's search. The command benches count these warnings, note them, and fail
       a run that gives one during the transient (Design failures, Solver warnings from resistor bodies).
     - tests/test_solver_warnings.py, and every command bench.
   * - 33
     - The ramp gate's comment gave 84 uS or more at slow_cold, while bench sampler printed 80.58 uS.
     - minor
     - The 84 uS came from a 50 mV grid. Netlist comments now give the reason for a size only, and
       the history is in Design failures (Ramp gate conductance read on a coarse grid).
     - Bench sampler prints ``g_min_ramp_us``, 85.32 uS for the new gate.
   * - 34
     - ``make model-check`` and ``make plots`` had not been run again after the comparator changed.
     - minor
     - Both were run on the straightened ramp, and their results name that run.
     - The README and the datasheet.
   * - 35
     - The model held the input when ``smp`` fell, while the top plate is isolated when ``az`` falls,
       one cycle earlier. DC inputs do not show it; a moving one would.
     - minor
     - The model takes ``az`` and holds the input when it falls in a conversion.
     - Two logic-bench conversions step the input half a cycle after ``az`` falls. With the model
       holding at ``smp`` instead, the bench gives 270 failures in each simulator.
   * - 36
     - Code c covered c + 0.5 to c + 1.5 LSB at the nominal slope, so one LSB of the 1.06 to 1.35 LSB
       zero-scale error was the counting convention alone.
     - minor
     - The logic subtracts a latency of one cycle, not two, so code c covers c - 0.5 to c + 0.5 LSB.
       The logic bench, the model and the datasheet follow.
     - Row zero_scale_error (model, every corner, ±0.5 LSB) and the logic bench.
   * - 37
     - From sleep the held level fell 3.3 mV short near 0.5 V at slow_cold, as the top plates'
       common level settled slowly through the T-switches.
     - major
     - T-switch devices 1 um by 0.2 um.
     - Rows model_inl_wake and crossing_mid_code_error.
