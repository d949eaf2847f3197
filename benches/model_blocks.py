"""Block simulations that parameterise rtl/model.sv at one corner, and the model runs built on them."""

import os
import subprocess
from pathlib import Path

import numpy as np

import conversion
from measure import codes, model_fit

ROOT = conversion.ROOT
TCK = conversion.PERIOD
TRIM = 8
AZ_END = 4 * TCK
STEP_START = 8 * TCK
HELD_INPUT = 0.768  # full scale, so the top plate covers every offset from the input that a conversion meets
SAMPLED_INPUTS = [0.192, 0.384, 0.576]  # the sampling phase and the ramp's start, with full scale from the ramp deck
# The shortfall peaks over a few tens of mV where the input gate conducts least, so bench model
# samples every 24 mV as well. These decks stop once az has fallen.
SAMPLE_SPACING = 0.024
FINE_INPUTS = [round(SAMPLE_SPACING * step, 6) for step in range(1, round(HELD_INPUT / SAMPLE_SPACING))]
SAMPLE_START = 2
OFFSET_INPUT = 0.384
OVERDRIVES = [0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3]
SWEEP = ROOT / "build" / "rtl" / "model_sweep" / "model_sweep"

# Cs is 36.5 um square of cap_cmim at 1.5 fF/um2, scaled by the corner of the MIM capacitors
CS_DRAWN = 36.5e-6 * 36.5e-6 * 1.5e-3
CAP_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def _head(settings, title):
    return f"""* {title}
.include "{settings['SIGNOFF_HEADER']}"
.include "{settings['SIGNOFF_NETLIST']}"
.include "{ROOT / 'benches' / 'reference.spice'}"

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
* The direct solve of the operating point never converges in these decks, and gmin stepping finishes
* it. 100 iterations reach gmin stepping about 0.8 s sooner than the 1000 that the logic's decks need.
.option klu itl1=100
.param tck={TCK} edge=100p
Vdd vdd 0 {{vdd}}
Xref vdd 0 iref ref_en reference
"""


def _trim_sources():
    lines = []
    for bit in range(4):
        level = "{vdd}" if (TRIM >> bit) & 1 else "0"
        lines += [f"Vtrim{bit} trims{bit} 0 {level}", f"Rtrim{bit} trims{bit} trim{bit} 1k"]
    return "\n".join(lines)


def ramp_deck(settings, held=HELD_INPUT, name="model_ramp", sampling_only=False):
    """A first conversion's sampling phase from the reset ramp, then the ramp released onto the
    loaded bottom plate, with the comparator idle.

    At full scale the ramp runs on to 0.95 V for the ramp's fit. At any other input the deck stops
    a few cycles after the release, and gives only the sampled level and the ramp's start, or with
    sampling_only a nanosecond after az falls, and gives the sampled level alone.
    """
    folder = Path(settings["SIGNOFF_DIR"])
    wave = folder / f"{name}.txt"
    whole = held == HELD_INPUT
    release = (SAMPLE_START + conversion.RELEASE_CYCLE) * TCK
    if whole:
        run = f"""stop when v(ramp) > 0.95
tran 5n {release + 11e-6}"""
    elif sampling_only:
        # 2 ns gave the same sampled level as 1 ns within 0.1 uV at the three corners, in about 0.75 of the time
        run = f"tran 2n {(SAMPLE_START + conversion.AZ_END_CYCLE) * TCK + 1e-9}"
    else:
        run = f"tran 1n {release + 4 * TCK}"
    release_measure = "" if sampling_only else "meas tran release_start find v(ramp) when v(rrst)=$&half fall=1"
    text = _head(settings, f"agave-ramp model: sampling {held} V, then the ramp onto the loaded bottom plate") + f"""
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Xramp vdd 0 pbias pcas rrst trim0 trim1 trim2 trim3 ramp ramp
Xsmp vdd 0 vin ramp smp rsel bp sampler
Xcmp vdd 0 bp nbias pd az en clk cmp comparator
XCl cmp 0 cparasitic c=5f
XCwsmp smp 0 cparasitic c=10f
XCwrsel rsel 0 cparasitic c=10f
XCwrrst rrst 0 cparasitic c=10f
XCwaz az 0 cparasitic c=10f
XCwvin vin 0 cparasitic c=20f
{_trim_sources()}

* input through a source impedance
Vvin vins 0 {held}
Rvin vins vin 1k

* awake and auto-zeroed from the operating point with the plate on the reset ramp, then one
* conversion's sampling, the strobes off
* The clock rests high, so the strobe gate is off and its enable latch transparent.
.param tstart={SAMPLE_START * TCK} taz={{tstart+{conversion.AZ_END_CYCLE}*tck}}
+ tsmp={{tstart+{conversion.AZ_END_CYCLE + 1}*tck}} trel={{tstart+{conversion.RELEASE_CYCLE}*tck}}
Vpd pds 0 0
Rpd pds pd 100
Vclk clks 0 {{vdd}}
Rclk clks clk 100
Ven ens 0 0
Ren ens en 100
Vaz azs 0 PWL(0 {{vdd}} {{taz}} {{vdd}} {{taz+edge}} 0)
Raz azs az 100
Vsmp smps 0 PWL(0 0 {{tstart}} 0 {{tstart+edge}} {{vdd}} {{tsmp}} {{vdd}} {{tsmp+edge}} 0)
Rsmp smps smp 100
Vrsel rsels 0 PWL(0 {{vdd}} {{tstart}} {{vdd}} {{tstart+edge}} 0 {{tsmp}} 0 {{tsmp+edge}} {{vdd}})
Rrsel rsels rsel 100
Vrrst rrsts 0 PWL(0 {{vdd}} {{trel}} {{vdd}} {{trel+edge}} 0)
Rrrst rrsts rrst 100
.csparam half={{vdd/2}} tbare={{tstart-1n}} tsampled={{taz-0.5n}}

.control
save v(ramp) v(bp) v(xcmp.ins) v(rrst)
{run}
meas tran bare_start find v(ramp) at=$&tbare
meas tran sampled_level find v(bp) at=$&tsampled
{release_measure}
print bare_start sampled_level{"" if sampling_only else " release_start"}
let ramp = v(ramp)
let bp = v(bp)
let top = v(xcmp.ins)
let rrst = v(rrst)
set wr_singlescale
set wr_vecnames
wrdata {wave} ramp bp top rrst
.endc
.end
"""
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path, wave


def current_deck(settings):
    """The ramp source current with its output held at 0.4 V."""
    folder = Path(settings["SIGNOFF_DIR"])
    text = _head(settings, "agave-ramp model: ramp source current") + f"""
* Alone, this operating point fell back to a transient one at slow_cold. 1 TOhm from every node
* lets it converge, and draws 0.4 pA from the held output.
.option rshunt=1e12
Vpd pd 0 0
Vrrst rrst 0 0
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Xramp vdd 0 pbias pcas rrst trim0 trim1 trim2 trim3 out ramp
{_trim_sources()}
Vout out 0 0.4

.control
op
let source_current = i(vout)
print source_current
.endc
.end
"""
    path = folder / "model_current.spice"
    path.write_text(text)
    return path


EN_CONTINUOUS = "PWL(0 0 {taz+2*tck} 0 {taz+2*tck+edge} {vdd})"


def _comparator_deck(settings, name, title, source, measure, enable=EN_CONTINUOUS):
    """The comparator auto-zeroed on a held input, then strobed every cycle with the input from source."""
    folder = Path(settings["SIGNOFF_DIR"])
    wave = folder / f"{name}.txt"
    text = _head(settings, title) + f"""
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Xsmp vdd 0 vin ramp smp rsel bp sampler
Xdut vdd 0 bp nbias pd az en clk cmp comparator
Vramp ramp 0 0
Vrsel rsel 0 0
XCl cmp 0 cparasitic c=5f
.param v0={OFFSET_INPUT} taz={{{AZ_END / TCK:.0f}*tck}} tstep={{{STEP_START / TCK:.0f}*tck}}

* input through a source impedance, held on the bottom plate
Vins vins 0 {source}
Rins vins vin 1k

* controls
* Awake and auto-zeroed from the operating point, where the T-switches are closed, so the top
* plates start settled and auto-zero only has to open. The SR latch is left undefined there, and
* the first strobes, with the input below the trip point, clear it.
Vclk clks 0 PULSE(0 {{vdd}} 0 {{edge}} {{edge}} {{tck/2-edge}} {{tck}})
Rclk clks clk 100
Vpd pd 0 0
Vsmp smps 0 {{vdd}}
Rsmp smps smp 100
Vaz azs 0 PWL(0 {{vdd}} {{taz}} {{vdd}} {{taz+edge}} 0)
Raz azs az 100
Ven ens 0 {enable}
Ren ens en 100
.csparam half={{vdd/2}} tck={{tck}}

{measure}
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let cmp = v(cmp)
let bp = v(bp)
wrdata {wave} clk cmp bp
.endc
.end
"""
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path, wave


def offset_deck(settings):
    """A slow input ramp through the trip point, then the chain's phase at 1 MHz with the top plates held."""
    source = "PWL(0 {v0} {tstep} {v0} {tstep+1n} {v0-1.5m} {tstep+48*tck} {v0+1.5m})"
    measure = f"""* top-plate drive, open in the transient
.param rbias=1e15 vcm=0.85
Vts ts 0 dc {{vcm}} ac 1
Vtd td 0 dc {{vcm}}
Rts ts xdut.ins {{rbias}}
Rtd td xdut.ind {{rbias}}
.csparam tfrom={{tstep+tck}} taz={{taz}}

.control
save v(bp) v(cmp) v(clk) v(xdut.ins) v(xdut.ind) v(xdut.o3p) v(xdut.o3n)
stop when time > $&tfrom
tran 1n {STEP_START + 50 * TCK}
delete all
stop when v(cmp) > $&half
resume
delete all
let later = time[length(time)-1] + tck
stop when time > $&later
resume
delete all
meas tran vaz find v(xdut.ind) at=$&taz
meas tran sampled find v(bp) at=$&taz

* phase of the preamplifier chain, the top plates held at the auto-zero level
* The phase is taken from the top plates, not from the source, because 1k into Cs adds about 2 ns.
alterparam rbias=1k
alterparam vcm=$&vaz
reset
ac lin 3 0.9meg 1.1meg
let chain = (v(xdut.o3p) - v(xdut.o3n))/(v(xdut.ins) - v(xdut.ind))
let phase = cph(chain)
let chain_delay = -(phase[2] - phase[0])/(2*pi*0.2meg)
print chain_delay
let sampled_input = tran1.sampled
print sampled_input
setplot tran1"""
    return _comparator_deck(settings, "model_offset", "agave-ramp model: comparator offset and chain delay", source, measure)


def delay_deck(settings, offset):
    """Overdrives of both signs about the trip point, rising in size, with one strobe 2.5 cycles after each step."""
    points = ["0 {v0}", "{tstep} {v0}"]
    enable = ["0 0"]
    start = STEP_START
    levels = []
    for overdrive in OVERDRIVES:
        levels += [-overdrive, overdrive]
    for index, level in enumerate(levels):
        at = start + 3 * index * TCK + 2e-9
        value = OFFSET_INPUT + offset + level
        points += [f"{at:.6e} {points[-1].split()[1]}", f"{at + 1e-9:.6e} {value:.7f}"]
        strobe = start + (3 * index + 2) * TCK + 1e-9
        enable += [f"{strobe:.6e} 0", f"{strobe + 1e-10:.6e} {{vdd}}", f"{strobe + TCK:.6e} {{vdd}}",
                   f"{strobe + TCK + 1e-10:.6e} 0"]
    stop = start + 3 * len(levels) * TCK + 4e-9
    source = "PWL(" + " ".join(points) + ")"
    measure = f""".control
save v(bp) v(cmp) v(clk)
tran 1n {stop:.6e}"""
    path, wave = _comparator_deck(settings, "model_delay", "agave-ramp model: latch delay against overdrive",
                                  source, measure, enable="PWL(" + " ".join(enable) + ")")
    return path, wave, levels


def noise_deck(settings):
    """benches/noise.spice on the corner's netlist, for the noise estimate."""
    folder = Path(settings["SIGNOFF_DIR"])
    body = (ROOT / "benches" / "noise.spice").read_text().splitlines()
    kept = [line for line in body[1:] if not line.startswith(".include")]
    text = f"""* agave-ramp model: comparator noise estimate
.include "{settings['SIGNOFF_HEADER']}"
.include "{settings['SIGNOFF_NETLIST']}"
.include "{ROOT / 'benches' / 'reference.spice'}"
""" + "\n".join(kept) + "\n"
    path = folder / "model_noise.spice"
    path.write_text(text)
    return path


def _sample_name(level):
    return f"model_sample_{level * 1e3:.0f}"


def _sampled_levels(fine):
    extra = [level for level in FINE_INPUTS if level not in SAMPLED_INPUTS] if fine else []
    return sorted(SAMPLED_INPUTS + extra)


def first_decks(settings, fine=False):
    """The decks that need nothing from another run, to be simulated together with any others.

    With fine, the sampled level is also taken every 24 mV."""
    decks = [ramp_deck(settings)[0], offset_deck(settings)[0], current_deck(settings), noise_deck(settings)]
    return decks + [ramp_deck(settings, level, _sample_name(level), level not in SAMPLED_INPUTS)[0]
                    for level in _sampled_levels(fine)]


def characterise(settings, logs=None, fine=False):
    """Runs the block decks at the corner (the first ones only if their logs are not given) and
    returns the model's parameters, with the shortfall table every 24 mV if fine."""
    cap = os.environ.get("SIGNOFF_CAP")
    if cap not in CAP_FACTORS:
        raise SystemExit(f"SIGNOFF_CAP is {cap!r}, not one of {', '.join(CAP_FACTORS)}")
    folder = Path(settings["SIGNOFF_DIR"])
    if logs is None:
        logs = conversion.simulate(first_decks(settings, fine))
    ramp_wave = folder / "model_ramp.txt"
    offset_wave = folder / "model_offset.txt"

    current = conversion.measured(logs["model_current"][0], "source_current")
    noise = conversion.measured(logs["model_noise"][0], "noise_uv") * 1e-6
    text = logs["model_offset"][0]
    chain_delay = conversion.measured(text, "chain_delay")
    held = conversion.measured(text, "sampled_input")
    vdd = float(settings["SIGNOFF_VDD"])

    trip = codes.read_wave(offset_wave, required=("clk", "cmp", "bp"))
    offset = model_fit.trip_offset(trip["time"], trip["clk"], trip["cmp"], trip["bp"], held, vdd, after=STEP_START)

    delay_path, delay_wave, levels = delay_deck(settings, offset)
    conversion.simulate([delay_path])
    strobed = codes.read_wave(delay_wave, required=("clk", "cmp", "bp"))
    overdrives, delays = model_fit.latch_delays(strobed["time"], strobed["clk"], strobed["cmp"], vdd,
                                               start=STEP_START + 2.5 * TCK, spacing=3 * TCK, levels=levels)
    latch_delay, latch_tau = model_fit.fit_latch(overdrives, delays)

    wave = codes.read_wave(ramp_wave, required=("ramp", "bp", "top", "rrst"))
    ramp = model_fit.fit_ramp(wave["time"], wave["ramp"], wave["bp"], wave["top"], wave["rrst"], vdd,
                              held=HELD_INPUT, cs=CS_DRAWN * CAP_FACTORS[cap], current=current, period=TCK)

    levels, sampled, shift_levels, starts = [], [], [], []
    for level, name in [(level, _sample_name(level)) for level in _sampled_levels(fine)] + [(HELD_INPUT, "model_ramp")]:
        text = logs[name][0]
        levels.append(level)
        sampled.append(conversion.measured(text, "sampled_level"))
        if level in SAMPLED_INPUTS or level == HELD_INPUT:
            shift_levels.append(level)
            starts.append(conversion.measured(text, "release_start"))
    bare = conversion.measured(logs["model_ramp"][0], "bare_start")
    sample_error, start_shift = model_fit.sampling_tables(levels, sampled, shift_levels, starts, bare, HELD_INPUT)

    parameters = model_fit.Parameters(trim_ref=TRIM, offset=offset, noise=noise, chain_delay=chain_delay,
                                      latch_delay=latch_delay, latch_tau=latch_tau, overdrives=overdrives,
                                      delays=delays, sample_error=sample_error, start_shift=start_shift, **ramp)
    model_fit.check(parameters)
    return parameters


def run_model(parameters, inputs, folder, name, trim=TRIM, seed=1, trace=False, wake=False):
    """The model and rtl/ctrl.sv converting each input in turn. Returns their codes.

    With trace, the model also writes its bottom plate at every strobe to NAME_trace.txt. With
    wake, each input is the first conversion after power-down, as in the transistor decks.
    """
    if not SWEEP.exists():
        raise SystemExit(f"{SWEEP} is missing: run make first")
    folder = Path(folder)
    settings_file = folder / f"{name}.par"
    settings_file.write_text(parameters.text(seed))
    inputs_file = folder / f"{name}_inputs.txt"
    inputs_file.write_text("".join(f"{value:.9f}\n" for value in inputs))
    codes_file = folder / f"{name}_codes.txt"
    codes_file.unlink(missing_ok=True)
    arguments = [str(SWEEP), f"+model={settings_file}", f"+inputs={inputs_file}", f"+codes={codes_file}",
                 f"+trim={trim}"]
    if wake:
        arguments.append("+wake")
    if trace:
        trace_file = folder / f"{name}_trace.txt"
        trace_file.unlink(missing_ok=True)
        arguments.append(f"+trace={trace_file}")
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"the model run {name} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return model_fit.read_codes(codes_file, len(inputs))
