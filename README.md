# agave-ramp

agave-ramp is an 8-bit single-slope ADC hard macro for the telemetry channel of a power-management
chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It converts 0 to 0.768 V with a
3 mV LSB by counting a 32 MHz clock, 288 cycles (9 us) a conversion with sampling and auto-zero. The
input is sampled onto the bottom plate of a 2 pF capacitor while the first preamplifier is
auto-zeroed, and the bottom plate then moves to a rising ramp. The comparator's input returns to its
own auto-zero point exactly when the ramp crosses the input, so the comparator always decides at
the same voltage and its offset drops out of the code. The macro sleeps between conversions and
wakes into a valid first conversion.

```
            +-----------+  smp       +---------+ bp  +----------------------------------+
  vin ----->|           |----------->|         |---->| Cs | T-switch auto-zero           |
            |  control  |  rsel      | sampler |     | preamp 1 -> preamp 2 -> preamp 3  |--- cmp
  clk ----->|  ctrl.sv  |----------->|         |     | StrongARM latch, SR output        |    |
  rst_n --->| (d_cosim) |            +---------+     +----------------------------------+    |
  start --->|           |  rrst  +------+  ramp  ^          ^ az, en, pd, clk (gated)          |
            |           |------->| ramp |--------+          |                                  |
  data <----|           |        +------+                   |                                  |
  ready <---|           |<--------------------------------------------------------------------+
            +-----------+  pd    +------+ nbias (tails)     |
  iref ------------------------->| bias |-------------------+
  ref_en <-----------------------|      |--- pbias, pcas (ramp)
                                 +------+
```

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | NMOS diode under a cascode copy on `iref`, `nbias` for the tails, `pbias` branch whose sink sees the diode's own Vds, `pcas` for the ramp's cascodes from a copy of them under an rppd drop, wake boost timed by a PMOS gate capacitor and ended one PMOS Vsg below vdd, power-down clamps, `ref_en` |
| ramp | spice/ramp.spice | Self-cascoded long-channel PMOS source units on `pbias` (40 base units and a 1, 2, 4, 8 trim, nominal slope near code 7), each segment reaching the ramp node through one PMOS cascode on `pcas` that its trim bit switches with the units, 10 pF cap_cmim, stacked NMOS reset with a held middle node |
| sampler | spice/sampler.spice | Split input transmission gate with a held middle node, narrow on the plate side, ramp transmission gate with a short NMOS, make-before-break interlock so the bottom plate is driven at every moment |
| comparator | spice/comparator.spice | 2 pF Cs and Cd, PMOS T-switches, three rsil-loaded preamplifiers (spice/preamp.spice) with a swing clamp on the first, StrongARM latch with NAND SR output (spice/latch.spice), latch-based strobe gate. Drawn by layout/comparator.py |
| control | rtl/ctrl.sv, spice/control.spice | Sequencer and counter, co-simulated in ngspice through d_cosim with Icarus Verilog. Auto-zero starts with the release of power-down |
| adc | spice/adc.spice | Top level joining the blocks |
| model | rtl/model.sv | Real-number model of ramp, sampler and comparator around the same rtl/ctrl.sv, in Verilator and Icarus |

The model takes its parameters at each corner from block simulations that the bench itself runs
(benches/model_blocks.py): one conversion's sampling from the reset ramp at four inputs, and in
bench model every 24 mV as well, then the ramp released onto the loaded bottom plate (slope,
curvature, start level and its shift with the held input, how far the plate falls short of the
input when `az` falls, the ramp gate's resistance
from the plate's lag, and the top plate's share of the plate's swing, which sets the charge drawn
through Cs), the ramp source current, the comparator's offset and its latch delay against overdrive
from strobed runs, the preamplifier chain's delay from the phase of its output against the top
plates, and the noise estimate of bench noise. The model holds the input when `az` falls, as the
top plate does. It then converts an input every sixteenth of a code from below code 0 to above code
255, once back to back and once with every input the first conversion after power-down, and INL
and DNL come from the code histograms with an end-point fit. The converter bench runs
the same block simulations again and compares the model's codes with its own at 10, 50 and 75% of
full scale, and below one code the bottom plate's rise above its sampled level at each transistor
decision against the model's at the same time after the ramp release. The logic has its own testbench around the nominal model
(benches/logic_tb.sv, in Verilator and Icarus), a reset test in Icarus (benches/reset_tb.sv), and
goes through the kit's stock OpenROAD flow (flow/).

## Results

The figures below come from the CI run of 2026-12-26 on revision 6aeff9c: `bash .ci/run` on a clean
clone of main with the specification beside it, which ended in SIGNOFF OPEN for agave_ramp (every
failure on signoff/pending) and SIGNOFF PASS for the comparator. The View column says where each
figure comes from. Extracted means that the comparator is its extracted layout (Magic, capacitance
only) while bias, ramp and sampler are schematic with estimated wire loads. Model means rtl/model.sv
with the parameters that its bench fits to block simulations at the same corner, themselves on the
extracted comparator. Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives), fast_hot (ff, 1.32 V, 105 C, bcs passives). Codes are at trim code 8, one step above the
nominal slope, before any gain trim, and code c covers c - 0.5 to c + 0.5 LSB at the nominal slope.
doc/datasheet.rst gives the same run as an integrator's datasheet.

| Row | Limit | typical | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|
| Codes at 10, 50 and 75% of full scale | | 25, 125, 187 | 28, 140, 211 | 22, 111, 166 | extracted | |
| Smallest step between the three codes (codes_ordered, typical_codes_ordered) | at least 1 | 62 | 71 | 55 | extracted | met |
| Distance of the 10 and 75% codes from 0 and 255 (codes_unclipped) | at least 1 | 25 | 28 | 22 | extracted | met |
| 50% code against the line through the other two (mid_code_error) | -1 to 1 LSB | 0.31 | -0.62 | 0.38 | extracted | met |
| Codes at 10, 50 and 75% at ss, 105 C, 1.08 V, wcs passives (crossing_codes_ordered, crossing_codes_unclipped) | at least 1 | | 27, 138, 207 | | extracted | met |
| Same crossing, 50% code against the line (crossing_mid_code_error) | -1 to 1 LSB | | 0.23 | | extracted | met |
| Model code less transistor code, worst of the three (model_agreement) | -1 to 1 LSB | -1 | 0 | 0 | model against extracted | met |
| Bottom plate's rise above its sample at each decision, transistors less model, worst of three (model_fraction_agreement) | -0.5 to 0.5 LSB | 0.014 | -0.025 | -0.024 | model against extracted | met |
| INL over every code, end-point fit (model_inl, model_inl_margin) | at most 0.5 and 0.35 LSB | 0.16 | 0.17 | 0.17 | model | met |
| Same, stretch goal (model_inl_stretch) | at most 0.25 LSB | as above | as above | as above | model | met |
| INL over every code, each input the first conversion after power-down (model_inl_wake) | at most 0.5 LSB | 0.16 | 0.16 | 0.21 | model | met |
| Bottom plate less input when `az` falls, sampled from the reset ramp, worst every 24 mV | reported | -0.002 | -0.109 at 0.504 V | -0.041 | model's block runs, extracted | |
| First transition less 0.5 LSB (zero_scale_error) | -0.5 to 0.5 LSB | 0.17 | 0.26 | 0.26 | model | met |
| DNL, largest magnitude | reported | 0.129 | 0.120 | 0.127 | model | |
| Gain error before trim, end-point LSB against 3 mV | reported | 2.7% | -9.0% | 15.6% | model | |
| Offset after auto-zero, 10 mismatch samples (offset_after_autozero) | -1.5 to 1.5 mV | -0.40 to 0.43 | -0.34 to 0.42 | -0.47 to 0.42 | extracted | met |
| Same, stretch goal | -0.5 to 0.5 mV | as above | as above | as above | extracted | met |
| Offset after auto-zero without mismatch (offset_nominal) | -0.2 to 0.2 mV | 0.049 | 0.042 | -0.007 | extracted | met |
| Offset with auto-zero disabled, sigma of 10 samples | reported | 1.37 mV | 1.23 mV | 1.61 mV | extracted | |
| Input-referred noise, an estimate from .noise and sampled kT/C (input_noise) | at most 300 uV | 79.1 | 68.6 | 94.8 | extracted | met |
| Phase margin of the auto-zero loop (autozero_phase_margin) | at least 60 deg | 102.1 | 114.4 | 102.0 | schematic sub-blocks | met |
| Power-down release to the end of the first conversion (wake_conversion_time) | at most 10 us | 9.485 | 9.485 | 9.485 | extracted | met |
| First conversion after power-down less the next one (wake_code_error) | -1 to 1 LSB | 0 | 0 | 0 | extracted | met |
| Power-down supply current, reference included (powerdown_current) | at most 2 uA | | | 1.04 | extracted | met |
| Supply power over a conversion at 50% input, reference included (active_power) | at most 200 uW | 143.7 | | | extracted | met |
| Logic bench failures, Verilator and Icarus (logic_bench) | 0 | 0 | | | RTL | met |
| Logic outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | RTL | met |
| Setup slack, slow and fast cells, 5% derate (logic_setup_slack) | at least 0 ns | 22.15 (slow) | | | routed logic | met |
| Hold slack, same (logic_hold_slack) | at least 0 ns | 0.108 (fast) | | | routed logic | met |
| Detailed-route violations (logic_route_violations) | 0 | 0 | | | routed logic | met |
| Trip-point shift after the bottom plate is held 0.7 V down for 8 us (hold_droop) | -0.1 to 0.1 mV | -0.067 | 0.003 | -0.569 | extracted | missed at fast_hot, out of reach after three recorded attempts, pending |
| Top plate's highest level, first full-scale conversion after power-down (plate_peak) | at most 1.65 V | 1.285 | 1.177 | 1.399 | extracted | met |
| Same, less vdd (plate_above_vdd) | at most 400 mV | 85 | 97 | 79 | extracted | met |
| Same, full-scale conversion after a 0 V one (plate_above_vdd_after_zero) | at most 400 mV | | 78 | | extracted | met |
| Bottom plate rise from smp falling to the ramp release, full scale (bottom_plate_rise) | -10 to 10 mV | -0.005 | 0.027 | -0.092 | extracted | met |
| Step response of the auto-zero loop, undershoot (autozero_step_overshoot) | at most 10% | 0 | 0 | 0 | extracted | met |
| Same, settling to 0.05 mV (autozero_step_settling) | at most 750 ns | 43 | 86 | 38 | extracted | met |
| Ramp slope at trim code 0 against 96 mV/us (trim_reach_low) | at most -2% | -14.8 | -24.6 | -3.8 | schematic ramp, extracted load | met |
| Ramp slope at trim code 15 against 96 mV/us (trim_reach_high) | at least 2% | 17.2 | 3.8 | 32.1 | schematic ramp, extracted load | met |
| Largest trim step (trim_step) | at most 2.2% | 2.13 | 2.13 | 2.13 | schematic | met |
| Ramp source current change from 0 to 0.85 V (ramp_current_change) | at most 0.2% | 0.011 | 0.015 | 0.101 | schematic | met |
| Ramp current 1.375 us after pd falls, trim codes 8 and 0, the larger error (pbias_wake) | -0.1 to 0.1% | 0.009 | 0.005 | 0.023 | schematic | met |
| Bottom plate error after 24 cycles sampling 0.576 V from 0 V, sampler alone, top plate held through 10 kOhm (sampler_settling) | -0.3 to 0.3 mV | | -0.0001 | | schematic | met |
| Ramp current drawn by the off input gate, averaged over the ramp, vin falling to 0 V (sampler_off_leak) | at most 1 nA | | | 0.126 | schematic | met |
| Current that the sampler puts into the ramp node and bottom plate, largest from 0 to 0.85 V (sampler_plate_leak) | at most 0.5 nA | | | 5.26 | schematic | missed after three recorded attempts, pending |
| Second of two back-to-back 10% codes less the first, cmp left high (stale_cmp_code) | 0 | 0 | | | extracted | met |
| cmp before the second conversion's first strobe (stale_cmp_present) | at least 0.9 of vdd | 1 | | | extracted | met |

Two rows stay open. hold_droop, a row of the project's own, is missed at fast_hot and is held out
of reach after three recorded attempts (doc/attempts, and Design failures, Hold droop from gate
tunnelling), so it is printed as unmet and stays on signoff/pending. Its effect on the codes is a
gain error and a bow, which mid_code_error and the model's INL judge. The shorter T-switches leak
a little more into the held plate, and the figure at fast_hot moved from -0.52 to -0.57 mV.
sampler_plate_leak, also a row of the project's own, reads 5.26 nA at 0 V at fast_hot against
0.5 nA (1.15 nA averaged over the levels). Between about 0.35 and 0.55 V at slow_cold only the NMOS
conduct, and at 105 C they leak below threshold and tunnel (Design failures, Plate leakage below
0.5 nA out of reach, and three attempts in doc/attempts). It stays on signoff/pending with that
figure.

The macro sleeps between conversions, so most conversions in use sample the input from the reset
ramp. Row model_inl_wake converts every input of the INL sweep that way, with the sampled level's
shortfall taken every 24 mV from the block runs. The auto-zero T-switches are 1 um by 0.2 um, so the
top plates' common level, which the first stage does not amplify, settles within the 24 auto-zero
cycles after the sampling step. The plate then stands at most 0.11 mV short of the input (slow_cold,
0.504 V), where it stood 3.27 mV short with the earlier 0.5 um by 1 um switches and the wake INL read
0.97 LSB (bench model on the circuits of 198ee7d, and Design failures, Sampled level short of the
input after a large step). The faster
switches also pull the kicked plate down sooner, so the plate rises less than 100 mV above vdd after
wake, and the first conversion after wake reads the same code as the next one at every corner. The
converter's codes at ss, 105 C, 1.08 V with wcs passives are judged as a crossing in CI, since that
corner has the lowest auto-zero level.

The ramp is straight since every source segment reaches the ramp node through its own cascode and
the sampler's ramp-gate NMOS is short (Design failures, Units' drains on the ramp node, and Plate
leakage from the ramp gate's tunnelling), so the INL stretch goal is met at every corner. At
typical the 50% input lies within 0.01 LSB of a code edge, so the transistors read 125 and the model
124, and model_agreement reads -1. The T-switches' new size changed the extracted comparator's
device order and so its mismatch draws, and the ten samples differ from those of earlier runs. In
this run every one lies within 0.5 mV.

``make offset-spread`` runs the offset row with 30 samples of another seed at typical and fast_hot
(doc/offset_spread.rst, revision 96acea9, the circuits of the run above): worst -0.78 and -1.02 mV,
sigma 0.33 and 0.43 mV at typical and fast_hot, no sample beyond 1.5 mV, and three and seven
samples beyond 0.5 mV. The same seed gave sigmas of 0.27 and 0.33 mV on revision a7cda28, whose
extracted comparator drew its mismatch in another device order. Ten fast_hot samples on the
schematic, where the order does not change, gave the same offsets within 0.07 mV with the old and
the new T-switches, so the wider spread comes from the draws and not from the switches.

The model was also held against two transistor conversions at inputs that no CI bench uses, with
`make model-check` at typical on the extracted comparator, outside CI. On revision 96acea9 (with
uncommitted changes to documents only), 30% of full scale gave 75 on transistors and 75 in the
model, and 90% gave 224 and 224, and the bottom plates agreed within 0.001 and 0.006 LSB at the two
decisions.

The offset before auto-zero is a DC sweep of the preamplifier chain in each sample. Its sigma of
ten samples is 1.37, 1.23 and 1.61 mV on the extracted comparator (typical, slow_cold, fast_hot) in
the run above.

The comparator's own configuration, signoff/comparator.toml (kind analog), judges the drawn
comparator alone: DRC clean in the kit's deck, LVS matched, input noise 79.1, 68.6 and 94.8 uV at
typical, slow_cold and fast_hot (an estimate from .noise plus sampled kT/C), and the project's own LU.b and
wide-metal spacing script with no violation. Its area is 40,725 um2 (122.7 by 331.9 um). The
auto-zero loop's phase margin comes from the schematic's front end and first preamplifier (bench
autozero_loop). On the extracted comparator its stability is shown by a step with the T-switches
closed (bench autozero_step): no undershoot, and settling to 0.05 mV in 38 to 86 ns.

Five planted faults are caught in the same run. tests/faults/nbias_unclamped.patch (a bias gate left
without its power-down clamp) reads 82.6 uA against the 2 uA power-down row.
tests/faults/ramp_gate_wide.patch (the ramp gate's PMOS drawn with 24 fingers of 1 um by 1 um) bends
the ramp, and the model's INL reads 0.88 to 1.51 LSB against 0.5.
tests/faults/trim_cascode_biased.patch (the trim segments' cascode gates wired to `pcas`, so an off
segment's cascode stays biased) reads +0.156% against the ±0.1% wake row at fast_hot, from its trim
code 0 run. tests/faults/count_from_cycle.patch (the code taken from the cycle count before the
capturing edge) gives 52 failures in the logic bench. tests/faults/pair_finger_swapped.patch (a
first-pair finger wired to the wrong side in the layout script) fails LVS.

The crossings of process, supply, temperature and passives are in doc/crossings.rst, from
`make crossings` on the schematic (revision 96acea9 with uncommitted changes to documents only, so
its circuits and relative tolerance are those of the run above). Every block bench and a 50%
conversion ran at all seven. The ramp source's current changes by 0.32% at worst (ff, 105 C, 1.08 V,
against 0.35% there), the ramp current at wake is within 0.024% at trim codes 8 and 0 at every
crossing, and the auto-zero loop keeps at least 99.7 deg of phase margin. The only figures outside
their limits are those of the open row sampler_plate_leak, which misses 0.5 nA at five of the seven
crossings (0.62 to 5.26 nA), all but the two at slow process and -40 C.

## Set-up and use

`signoff` is a tool the project needs: it is the sign-off, installed on the project's machines, and
it judges every bench against the specification's rows. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

| Command | What it does |
|---|---|
| `make conversion` | Three conversions at typical on the extracted comparator (about 5 minutes), each run shown as it starts and ends, then the three codes, the figures made from them and the model's codes at the same inputs. It fails only when a simulation fails |
| `make test` | Sets up, builds the logic and the comparator layout, runs the own layout-rule script and pytest, prints signoff/pending and runs `signoff run` on both configurations. `.ci/run` calls it |
| `make crossings` | The block benches and a 50% conversion at the six crossings, written to doc/crossings.rst (about 35 CPU-minutes) |
| `make droop-currents` | Gate and T-switch currents into the held top plates at fast_hot |
| `make logic`, `make flow` | The logic's testbench and reset test, and its OpenROAD flow, outside sign-off |
| `make offset-spread` | The offset after auto-zero over 30 mismatch samples at typical and fast_hot on the extracted comparator, with a seed that CI does not use, written to doc/offset_spread.rst (about 30 CPU-minutes) |
| `make model-check` | The model against one transistor conversion at 30 and 90% of full scale, inputs that no CI bench uses, at typical (about 10 CPU-minutes) |
| `make plots` | Benches model and ramp at the three corners, then doc/plots from benches/datasheet_plots.py (installs matplotlib) |
| `make logic` | ctrl around the real-number model in Verilator and Icarus, every code checked against the ideal transfer, then the Icarus reset test (about 12 CPU-seconds) |
| `make layout`, `make drc`, `make rules` | The comparator's GDS, the kit's DRC deck on one thread, the own LU.b and wide-metal check |

`.ci/run` installs the Debian packages (make, patch, rsync) and calls `make test`. The Python
packages are pinned in requirements.txt. Runs outside CI use benches/diagnostics.toml, a
configuration without rows, so they print figures and judge none.

## CI time

The whole of `.ci/run`, faults included, took 171.9 CPU-minutes (10215 s user plus 98 s system,
from /usr/bin/time) and 30.0 minutes of wall time on this machine's 8 cores, on revision 1bd39c2,
on a clean clone with an empty HOME. That is far over the 120-minute limit. The same work took 135.2
CPU-minutes (8034 s user plus 80 s system, 22.7 minutes of wall time) on revision 3a4bb5e an hour
earlier, and 106.6 (6326 s user plus 70 s system, 18.0 minutes of wall time) on f441cd1: the
revisions between them changed only documents and netlist comments, and every figure came out the
same in all three. The difference is the machine's speed, which varies by far more than 10% and
within minutes: inside the run on 3a4bb5e the 10% conversion of bench converter at typical took 1.2
CPU-minutes and the 50% one 4.6, and the same decks run alone on the same machine within the next
half hour took 2.4 and 1.9. Earlier pairs of runs of the same work differed by up to 13% (87.6 and
96.7 CPU-minutes on revision 70b9a19, 105.6 on 6aeff9c and 93.8 on the documents after it). The
limit has no margin on this machine, so the next change has to win CPU time back before it adds any
simulation. The command benches' own logs give converter 39.9, wakeup 26.2, model 13.2,
converter_crossing 11.0, stale_cmp 6.6, top_plate_after_zero 5.5, bottom_plate 2.6 and top_plate 2.5
CPU-minutes in the run on 1bd39c2 (the time of each deck rounded to a tenth of a minute), and the
planted fault ramp_gate_wide runs bench model at its three corners again for 15.1 more. Of the deck
benches, run alone at one corner on the same machine after the run on 3a4bb5e, powerdown (fast_hot
only) took 5.0 CPU-minutes, droop 3.7 at typical, offset 0.35 for the first of its 30 mismatch
samples, and ramp, bias_wake, autozero_step, noise and sampler_leak 0.5 or less each.

Bench model's sampling decks every 24 mV, the second INL sweep from sleep and the three conversions
of converter_crossing add about 14 CPU-minutes, counting the planted fault that runs bench model
again. Three changes won some of it back. The model's block decks give up the operating point's
direct solve after 100 iterations, not 1000, since it never converges in them and gmin stepping
finishes it, which saves about 0.8 s a deck with every figure the same. The sampling-only decks stop
once `az` has fallen and take a 2 ns step. Bench droop, offset and powerdown take a 2 ns step in
place of 1 ns, about 8% less (table below).

The same CI run on revision 5fd0a61, with the relative tolerance at 1e-4 and a thick-oxide NMOS
still in the sampler, took 115.8 CPU-minutes (6884 s user plus 62 s system, 21.5 minutes of wall
time). The ramp's cascodes, their switches and bias and the sampler's new devices add about 8% to
the cost of a simulated cycle (a 10% conversion at slow_cold took 78 CPU-seconds against 72
before), and the model's sampling decks, bias_wake's second trim code and the fault aimed at it
add about 5 CPU-minutes. The relative tolerance of the sign-off configuration was then raised, on
the same rule as the maximum step below: every figure that a row judges was compared between runs,
and no code changed and no figure moved by more than a tenth of its margin.

| Revision | Relative tolerance | CPU-minutes | Wall minutes | Codes at 10, 50, 75% (typical, slow_cold, fast_hot) |
|---|---|---|---|---|
| 5fd0a61 (thick-oxide NMOS in the sampler) | 1e-4 | 115.8 | 21.5 | 25/125/187, 28/140/210, 22/111/166 |
| 9095856 (the same circuits) | 2e-4 | 101.7 | 18.3 | the same |
| 7116f1b (sg13_lv devices alone) | 2e-4 | 101.6 | 18.5 | 25/124/187, 28/140/210, 22/111/166 |
| 198ee7d (the same circuits) | 1.5e-4 | 107.9 | 19.6 | the same |

At 2e-4 the 50% conversion of `make crossings` stopped on a too-small step at both cold,
high-supply crossings, where 1e-4 and 1.5e-4 run through with the same code, so CI stays at 1.5e-4
(Design failures, Relative tolerance raised too far). The largest moves of judged figures between
the runs at 1e-4 and 2e-4 on the same circuits, and between 2e-4 and 1.5e-4, against their rows'
margins:

| Figure (row) | 1e-4 (5fd0a61) | 2e-4 (9095856) | 2e-4 (7116f1b) | 1.5e-4 (198ee7d) | Margin |
|---|---|---|---|---|---|
| Offset without mismatch, typical (offset_nominal) | 0.0476 mV | 0.0465 mV | 0.0474 mV | 0.0479 mV | 0.15 mV |
| Offset after auto-zero, worst fast_hot sample (offset_after_autozero) | -0.5669 mV | -0.5700 mV | 0.548 mV | 0.554 mV | 0.95 mV |
| Trip-point shift, fast_hot (hold_droop) | -0.5227 mV | -0.5179 mV | -0.5177 mV | -0.5224 mV | |
| Bottom plate rise, fast_hot (bottom_plate_rise) | -0.096 mV | -0.022 mV | -0.053 mV | -0.123 mV | 9.9 mV |
| Top plate above vdd, slow_cold (plate_above_vdd) | 357.30 mV | 357.58 mV | 358.14 mV | 358.06 mV | 42 mV |
| Active power, typical (active_power) | 143.80 uW | 143.79 uW | 143.77 uW | 143.77 uW | 56 uW |
| Power-down current, fast_hot (powerdown_current) | 1.0378 uA | 1.0375 uA | 1.0376 uA | 1.0377 uA | 0.96 uA |

The comparator's configuration keeps 1e-4. Its one simulated row, the noise estimate, is a
small-signal analysis and gave the same figures as the converter's configuration at 2e-4 in the run
on 9095856.

The model, its block runs inside the converter bench, the flow, the logic bench and two more faults
first brought the total to 117.5 CPU-minutes (revision f8e3840). Three changes took it back under
100. The offset bench and the model's comparator decks now start auto-zeroed from the operating
point, where the T-switches are closed, in place of a 16-cycle wake and 24 cycles of auto-zero
(the first two typical samples moved by 0.02 and 0.007 mV). The powerdown deck averages the
supply over 2 us, from 1 us after sleep, in place of 5 us from 2 us after (1.0395 against
1.0373 uA at fast_hot). A larger maximum step did not help: a 10% conversion at slow_cold took
72, 86 and 81 CPU-seconds at 2, 3 and 4 ns, because clock and strobe edges set the step, and
device evaluation is 85% of the time (ngspice's own counts).

Most of it is transient simulation with the extracted comparator, which costs about 1.6 times the
schematic's CPU time a cycle even with KLU (Design failures, Slow transients on the extracted
comparator). Three levers brought the first cut's 174 CPU-minutes down. The offset before auto-zero
is a DC sweep rather than a second transient, the offset and droop transients stop a cycle after
their trip, and every transient bench takes a larger maximum step (2 ns, and 5 ns for the model's
full ramp). The step was chosen by running each bench at the smaller and the larger step and
keeping the larger only where no code changed and no figure moved by more than a tenth of its
margin:

| Bench (view, revision) | Figure | Smaller step | Larger step |
|---|---|---|---|
| converter (schematic, e4305f8), 0.1 and 1 ns | codes, typical, slow_cold, fast_hot | 24/127/191, 27/143/215, 21/111/167 | the same |
| | active power, slow_cold and fast_hot | 122.69, 165.08 uW | 122.69, 165.08 uW |
| wakeup (schematic, e4305f8), 0.1 and 1 ns | first and second codes | 127/127, 143/143, 111/111 | the same |
| | pbias error at ramp start | -0.0089, -0.0030, -0.033 mV | -0.0089, -0.0029, -0.033 mV |
| droop (schematic, e4305f8, earlier bench), 0.1 and 1 ns | trip-point shift | -0.3126, -0.0309, -1.0432 mV | -0.3125, -0.0309, -1.0433 mV |
| offset (schematic, e4305f8, two typical samples), 0.1 and 1 ns | after auto-zero | -0.0282, 0.4717 mV | the same |
| | before auto-zero | -0.2574, 1.1131 mV | -0.2574, 1.1132 mV |
| bottom_plate (schematic, e4305f8), 0.1 and 1 ns | rise | 0.014, 0.051, -0.023 mV | 0.011, 0.051, -0.009 mV |
| stale_cmp (schematic, e4305f8, typical), 0.1 and 1 ns | code change | 0 | 0 |
| powerdown (schematic, e4305f8, fast_hot), 0.2 and 1 ns | supply current | 1.0046 uA | 1.0044 uA |
| converter (extracted, 7bc06ec and a82b213), 1 and 2 ns | codes | 24/124/187, 27/139/210, 21/109/165 | the same |
| | active power | 141.00, 120.25, 162.09 uW | 141.00, 120.25, 162.08 uW |
| wakeup (extracted, 7bc06ec and a82b213), 1 and 2 ns | first and second codes, wake time | 124/124, 139/140, 109/109, 9.4847 us | the same |
| bottom_plate (extracted, 7bc06ec and a82b213), 1 and 2 ns | rise | 0.003, 0.030, -0.013 mV | 0.009, 0.042, -0.036 mV |
| stale_cmp (extracted, typical), 1 and 2 ns | code change | 0 | 0 |
| droop (extracted, db0296d), 1 and 2 ns | trip-point shift | -0.0671, 0.0025, -0.5687 mV | -0.0674, 0.0025, -0.5687 mV |
| offset (extracted, db0296d, two samples a corner), 1 and 2 ns | after auto-zero, largest change | | 0.0005 mV |
| | before auto-zero | | the same |
| powerdown (extracted, db0296d, fast_hot), 1 and 2 ns | supply current | 1.0365 uA | 1.0365 uA |
| model's sampling-only decks (extracted, 96acea9), 1 and 2 ns | sampled level at 0.12 and 0.505 V | | within 0.1 uV |

At 1 ns the powerdown bench first stopped on a too-small step at slow_cold on the schematic, while
zero-volt ammeters sat in the blocks' supplies. With 1 Ohm sense resistors in their place it ran at
1 ns at slow_cold and fast_hot on the extracted comparator, and the deck now measures the total
supply alone (Design failures, Supply ammeters and KLU): 1.035 uA at fast_hot.
