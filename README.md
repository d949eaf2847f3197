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

RESULTS_TABLE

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

CI_TIME
