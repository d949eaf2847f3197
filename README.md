# agave-ramp

agave-ramp is an 8-bit single-slope ADC hard macro for the telemetry channel of a power-management
chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It converts 0 to 0.768 V with a
3 mV LSB by counting a 32 MHz clock, 288 cycles (9 us) a conversion with sampling and auto-zero. The
input is sampled onto the bottom plate of a 1 pF capacitor while the first preamplifier is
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
  ref_en <-----------------------|      |--- pbias (ramp)
                                 +------+
```

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | NMOS diode on `iref`, `nbias` for the tails, cascoded `pbias` branch with a wake boost, power-down clamps, `ref_en` |
| ramp | spice/ramp.spice | Stacked long-channel PMOS source units on `pbias`, 4-bit gate-switched trim, 10 pF cap_cmim, NMOS reset |
| sampler | spice/sampler.spice | Split input transmission gate with a held middle node, ramp transmission gate |
| comparator | spice/comparator.spice | Cs and Cd, PMOS T-switches, three rsil-loaded preamplifiers (spice/preamp.spice), StrongARM latch with NAND SR output (spice/latch.spice), latch-based strobe gate |
| control | rtl/ctrl.sv, spice/control.spice | Sequencer and counter, co-simulated in ngspice through d_cosim with Icarus Verilog |
| adc | spice/adc.spice | Top level joining the blocks |

## Results

All figures below are from the schematic (no layout is extracted yet), made by the CI run of
2026-12-25: `bash .ci/run` on a clean clone of main with the specification beside it, which ended in
SIGNOFF OPEN with every open row on signoff/pending. Since that run only documents have changed, and benches/conversion.py, which was reorganised and writes the same control lines into the decks. Corners: typical (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 105 C). Codes are at trim code 8, before any gain trim.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Codes at 10, 50 and 75% of full scale | | 24, 127, 191 | 27, 143, 215 | 21, 111, 167 | |
| Smallest step between the three codes | at least 1 | 64 | 72 | 56 | met |
| Distance of the 10 and 75% codes from 0 and 255 | at least 1 | 24 | 27 | 21 | met |
| 50% code against the line through the other two | -1 to 1 LSB | 0.23 | 0.31 | 0.15 | met |
| Offset after auto-zero, worst of 10 mismatch samples | -1.5 to 1.5 mV | -0.78 | -0.67 | -0.97 | met |
| Same, stretch goal | -0.5 to 0.5 mV | -0.78 | -0.67 | -0.97 | missed (stretch, gates nothing) |
| Offset with auto-zero disabled, sigma of 10 samples | reported | 1.23 mV | 1.33 mV | 1.12 mV | |
| Input-referred noise, an estimate from .noise and sampled kT/C | at most 300 uV | 106.7 | 90.2 | 128.1 | met |
| Phase margin of the auto-zero loop | at least 60 deg | 97.5 | 100.3 | 99.2 | met |
| Power-down release to the end of the first conversion | at most 10 us | 9.485 | 9.485 | 9.485 | met |
| First conversion after power-down less the next one | -1 to 1 LSB | 0 | 0 | 0 | met |
| Power-down supply current, reference included | at most 2 uA | | | 1.02 | met |
| Supply power over a conversion at 50% input, reference included | at most 200 uW | 144.7 | (123.4) | (166.4) | met at typical |
| Trip-point shift after the bottom plate is held 0.7 V down for 8 us | -0.1 to 0.1 mV | -0.297 | -0.032 | -1.043 | missed, pending |
| Bottom plate error after 24 cycles sampling 0.576 V from 0 V | -0.3 to 0.3 mV | | -0.0002 | | met |
| Ramp current drawn by the off input gate, vin falling to 0 V | at most 1 nA | | | 0.185 | met |
| Ramp source current change from 0 to 0.85 V | at most 1% | | 0.154 | | met |
| Code with a stale high decision less the normal code | 0 | 0 | | | met |
| Model INL and model against transistors | | | | | not built, pending |
| Logic bench, reset test, setup and hold slack, route | | | | | not built, pending |

The power figures in brackets are printed by the converter bench at the other corners and are not
judged; the row is the typical corner's. The hold-droop miss is explained under "Hold droop from gate
tunnelling" in doc/failures.rst. The planted fault (tests/faults/nbias_unclamped.patch, a bias gate
left without its power-down clamp) was caught in the same run: the power-down current read
75.8 uA against 2 uA.

## Set-up and use

`signoff` is a tool the project needs: it is the sign-off, installed on the project's machines, and
it judges every bench against the specification's rows. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, one command sets up and runs a conversion at the typical corner, printing the
three codes and the figures made from them:

    make conversion

and one sets up, builds the logic, runs the tests and the whole sign-off and prints signoff/pending:

    make test

`.ci/run` installs the Debian packages (make, patch, rsync) and calls `make test`. The Python
packages are pinned in requirements.txt.

## CI time

CPU time per simulated clock cycle, printed by the converter bench as `cpu_seconds_per_cycle`:
0.874 s at typical in the CI run of 2026-12-25 (0.975 s at slow_cold, 0.852 s at fast_hot), on the
schematic, one ngspice thread per run. Each bench's `minutes` in signoff/agave_ramp.toml was set from
the cycles it simulates at an earlier reading of 1.3 to 1.43 s per cycle, taken while other runs
shared the machine, with room to spare. In the CI run of 2026-12-25 the longest job of each bench
took, against its limit:

| Bench | Longest job | Limit |
|---|---|---|
| converter | 6.7 min (slow_cold) | 25 min |
| wakeup | 8.4 min (slow_cold) | 30 min |
| powerdown | 5.1 min (fast_hot) | 30 min |
| droop | 4.8 min (slow_cold) | 15 min |
| offset | 3.0 min (a typical sample) | 10 min |
| stale_cmp | 1.1 min | 10 min |
| ramp, sampler, sampler_leak, noise, autozero_loop | under 0.2 min | 5 min |

The whole CI run took 1367 s (22.8 min) on this machine's 8 cores: 1063 s for the specification's
rows, 296 s for the planted fault, and the rest for packages, the logic build and pytest. CI aims at
30 minutes and must finish within 120.
