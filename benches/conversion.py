"""Transistor-level conversions of the whole macro in ngspice, for the command benches."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes  # noqa: E402

PERIOD = 31.25e-9
LSB = 3e-3
FULL_SCALE = 0.768
WAKE_CYCLES = 16
AZ_END_CYCLE = 24
STROBE_CYCLE = 26
RELEASE_CYCLE = 28
CONVERSION_CYCLES = 288
RESET_CYCLES = 3
CELLS = ["bias", "ramp", "sampler", "comparator"]

# CPU seconds a simulated clock cycle, for the expected run times shown while decks run
SECONDS_PER_CYCLE = 0.7
MAX_STEP = "2n"  # the same codes and figures as at 1 ns and 0.1 ns (README, CI time)

# The bottom plate just ahead of az falling, where the top plate keeps its level. az and rrst leave
# the logic alike, so this is timed from the ramp release, half a nanosecond ahead of the T-switches'
# charge kick.
HELD_LEAD = (RELEASE_CYCLE - AZ_END_CYCLE) * PERIOD + 0.5e-9

planned_cycles = {}


def environment():
    """The sign-off tool's settings for this run, or a clear failure."""
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}: run this bench through signoff")
    return {name: os.environ[name] for name in wanted}


def delay_cycles():
    """The decision latency that rtl/ctrl.sv subtracts, so the codes here match the logic."""
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    found = re.search(r"parameter\s+int\s+DELAY\s*=\s*(\d+)", text)
    if not found:
        raise SystemExit("rtl/ctrl.sv has no parameter DELAY")
    return int(found[1])


def release_time():
    """When the ramp of the first conversion starts, counted from t = 0."""
    return (RESET_CYCLES + 1 + WAKE_CYCLES + RELEASE_CYCLE) * PERIOD


def window_end():
    """The end of the first conversion's window, the latest a single capture can come."""
    return release_time() + (CONVERSION_CYCLES - RELEASE_CYCLE + 2) * PERIOD


def control_copy(folder):
    """spice/control.spice with the compiled logic linked beside the deck."""
    vvp = ROOT / "build" / "rtl" / "ctrl.vvp"
    if not vvp.exists():
        raise SystemExit(f"{vvp} is missing: run make first")
    link = folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    text = (ROOT / "spice" / "control.spice").read_text().replace("$ROOT/build/rtl/ctrl.vvp", "./ctrl.vvp")
    path = folder / "control.spice"
    path.write_text(text)
    return path


def transient_steps(stop, captures, half):
    """The transient's control lines: to stop, or to two cycles after the given number of captures.

    Each capture is a release of the ramp (rrst falling) followed by its reset (rrst rising).
    """
    if not captures:
        return [f"tran {MAX_STEP} {stop}"]
    release = f"stop when v(xadc.rrst) < {half}"
    reset = f"stop when v(xadc.rrst) > {half}"
    steps = [release, f"tran {MAX_STEP} {stop}", "delete all", reset, "resume"]
    for _ in range(captures - 1):
        steps += ["delete all", release, "resume", "delete all", reset, "resume"]
    return steps + ["delete all", f"let later = time[length(time)-1] + {2 * PERIOD}", "stop when time > $&later", "resume"]


def deck(settings, name, vin, stop, trim=8, lines=(), saves=(), measures=(), start_source=True, captures=0,
         plate=False):
    """A whole-macro deck: reference, clock and input sources around spice/adc.spice.

    With plate, the bottom plate is written to the waveform as bp.
    """
    folder = Path(settings["SIGNOFF_DIR"])
    written = ["bp"] if plate else []
    saves = [*saves, *(["v(xadc.bp)"] if plate else [])]
    steps = transient_steps(stop, captures, float(settings["SIGNOFF_VDD"]) / 2)
    bits = " ".join(f"{{{(trim >> bit) & 1}*vdd}}" for bit in range(4))
    wave = folder / f"{name}.txt"
    text = f"""* agave-ramp conversion {name}
.include "{settings['SIGNOFF_HEADER']}"
.include "{settings['SIGNOFF_NETLIST']}"
.include "{control_copy(folder)}"
.include "{ROOT / 'spice' / 'adc.spice'}"
.include "{ROOT / 'benches' / 'reference.spice'}"

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
.option klu
.param tck={PERIOD} edge=100p

* supply and reference
Vdd vdd 0 {{vdd}}
Xref vdd 0 iref ref_en reference

* input through a source impedance
Vvin vins 0 {vin}
Rvin vins vin 1k

* clock, reset and start with standard-cell edges
Vclk clks 0 PULSE(0 {{vdd}} {{tck/2}} {{edge}} {{edge}} {{tck/2-edge}} {{tck}})
Rclk clks clk 100
Vrst rsts 0 PWL(0 0 {{{RESET_CYCLES}*tck}} 0 {{{RESET_CYCLES}*tck+edge}} {{vdd}})
Rrst rsts rst_n 100
{"Vstart starts 0 {vdd}" if start_source else ""}
Rstart starts start 100

* trim pins, static
Vtrim0 trims0 0 {bits.split()[0]}
Vtrim1 trims1 0 {bits.split()[1]}
Vtrim2 trims2 0 {bits.split()[2]}
Vtrim3 trims3 0 {bits.split()[3]}
Rtrim0 trims0 trim0 1k
Rtrim1 trims1 trim1 1k
Rtrim2 trims2 trim2 1k
Rtrim3 trims3 trim3 1k

Xadc vdd 0 vin iref ref_en clk rst_n start trim0 trim1 trim2 trim3
+ data0 data1 data2 data3 data4 data5 data6 data7 ready adc
XCl ready 0 cparasitic c=10f

* bias lines in power-down
.nodeset v(xadc.pbias)={{vdd}} v(xadc.nbias)=0 v(iref)=0 v(ref_en)=0
{chr(10).join(lines)}

.control
save v(clk) v(xadc.rrst) v(xadc.cmp) v(ready) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) i(vdd) {' '.join(saves)}
{chr(10).join(steps)}
{chr(10).join(measures)}
let clk = v(clk)
let rrst = v(xadc.rrst)
let cmp = v(xadc.cmp)
let ready = v(ready)
{chr(10).join(f'let data{bit} = v(data{bit})' for bit in range(8))}
{"let bp = v(xadc.bp)" if plate else ""}
set wr_singlescale
set wr_vecnames
wrdata {wave} clk rrst cmp ready {' '.join(f'data{bit}' for bit in range(8))} {' '.join(written)}
.endc
.end
"""
    path = folder / f"{name}.spice"
    path.write_text(text)
    planned_cycles[path] = stop / PERIOD
    return path, wave


# A co-simulation that lost its logic only warns, and ngspice still exits 0. An operating point
# that falls back to a transient one is only noted, and leaves the latches undefined.
FAILURES = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|Unable to open input file|"
                      r"mismatched XSPICE/co-simulator|Transient op started")

# The kit's resistors (r3_cmc: rsil, rppd) warn where a terminal stands more than vmax (9.9e9 V unless
# the model card sets it, which the kit's do not) from the body. No solution comes near that, so such a warning
# can only come from a Newton iterate while the operating point is searched. One after the initial
# transient solution would mean a real fault in the transient, and fails the run.
VMAX_WARNING = "greater than specified by vmax"
SOLVED = "Initial Transient Solution"


def solver_warnings(text, name):
    """The number of resistor vmax warnings from the operating point's search, or a failure on one after it."""
    search, solved, transient = text.partition(SOLVED)
    if solved and VMAX_WARNING in transient:
        raise SystemExit(f"ngspice warned of a resistor terminal beyond vmax during the transient of {name}")
    return search.count(VMAX_WARNING)


def progress(line):
    """A line on standard error and in progress.log beside the decks, for long runs."""
    stamped = f"{time.strftime('%H:%M:%S')} {line}"
    print(stamped, file=sys.stderr, flush=True)
    with open(Path(os.environ.get("SIGNOFF_DIR", ".")) / "progress.log", "a") as log:
        print(stamped, file=log)


def simulate(paths, minutes=30):
    """Runs the decks side by side and fails on any ngspice error. Returns {deck: (log text, CPU seconds)}."""
    runs = {}
    for path in paths:
        with open(path.with_suffix(".log"), "w") as log:
            runs[subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT).pid] = path
        cycles = planned_cycles.get(path)
        expected = f", up to {cycles:.0f} cycles, about {cycles * SECONDS_PER_CYCLE / 60:.1f} min" if cycles else ""
        progress(f"{path.stem} started{expected}")
    deadline, done = time.monotonic() + minutes * 60, {}
    while len(done) < len(runs):
        pid, status, usage = os.wait4(-1, os.WNOHANG)
        if pid in runs:
            done[pid] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
            progress(f"{runs[pid].stem} ended, exit code {done[pid][0]}, {done[pid][1] / 60:.1f} CPU-min")
        elif time.monotonic() > deadline:
            for other in set(runs) - set(done):
                os.kill(other, 9)
            raise SystemExit(f"ngspice took over {minutes} minutes")
        else:
            time.sleep(0.5)
    results = {}
    for pid, path in runs.items():
        code, seconds = done[pid]
        text = path.with_suffix(".log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if FAILURES.search(line)]
        if code or errors:
            raise SystemExit(f"ngspice failed on {path.name}: {(errors or ['exit code %d' % code])[0]}")
        warnings = solver_warnings(text, path.name)
        if warnings:
            progress(f"{path.stem}: {warnings} resistor vmax warnings, all from the operating point's search")
        results[path.stem] = (text, seconds)
    return results


def measured(text, name):
    """A value that a .meas wrote into the log, or a failure."""
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit(f"the measure {name} is missing from the log")
    return float(found[1])


def code_of(wave, vdd):
    return codes.convert(codes.read_wave(wave), vdd, delay_cycles())


def codes_of(wave, vdd, count):
    """The codes of the first few conversions in one waveform, each counted from its own ramp release."""
    whole = codes.read_wave(wave)
    releases = codes.crossings(whole["time"], whole["rrst"], vdd / 2, rising=False)
    if len(releases) < count:
        raise SystemExit(f"{wave} holds {len(releases)} ramp releases, not {count}")
    found = []
    for release in releases[:count]:
        kept = whole["time"] >= release - PERIOD / 4
        found.append(codes.convert({name: values[kept] for name, values in whole.items()}, vdd, delay_cycles()))
    return found
