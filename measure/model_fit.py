"""Parameters of rtl/model.sv fitted to block simulations."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.codes import WaveformError, crossings, sample

TOP_ROWS = 14
GATE_ROWS = 9
RAMP_STEP = 0.02


class FitError(ValueError):
    """Simulation results from which a parameter cannot be fitted."""


@dataclass
class Parameters:
    slope_ref: float
    trim_ref: int
    lambda_: float
    c_ramp: float
    v_start: float
    cs: float
    top: list
    gate: list
    offset: float
    noise: float
    chain_delay: float
    latch_delay: float
    latch_tau: float
    overdrives: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    sample_error: list = field(default_factory=list)
    start_shift: list = field(default_factory=list)

    def text(self, seed=1):
        """The parameter file that rtl/model.sv reads."""
        lines = [f"slope_ref {self.slope_ref:.9g}", f"trim_ref {self.trim_ref}", f"lambda {self.lambda_:.9g}",
                 f"c_ramp {self.c_ramp:.9g}", f"v_start {self.v_start:.9g}", f"cs {self.cs:.9g}",
                 f"offset {self.offset:.9g}", f"noise {self.noise:.9g}", f"chain_delay {self.chain_delay:.9g}",
                 f"latch_delay {self.latch_delay:.9g}", f"latch_tau {self.latch_tau:.9g}", f"seed {seed}"]
        lines += [f"top_gain {u:.9g} {gain:.9g}" for u, gain in self.top]
        lines += [f"gate_r {v:.9g} {r:.9g}" for v, r in self.gate]
        lines += [f"sample_error {kick:.9g} {error:.9g}" for kick, error in self.sample_error]
        lines += [f"start_shift {held:.9g} {shift:.9g}" for held, shift in self.start_shift]
        return "\n".join(lines) + "\n"


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise FitError(f"{name} is not a finite number")


# Comparator

def trip_offset(time, clk, cmp, bottom_plate, held, vdd, after):
    """Bottom plate less the held input at the strobe (clk falling) whose decision first sets cmp."""
    rises = crossings(time, cmp, vdd / 2)
    rises = rises[rises > after]
    if not rises.size:
        raise FitError("cmp never rose during the input ramp")
    strobes = crossings(time, clk, vdd / 2, rising=False)
    strobes = strobes[strobes < rises[0]]
    if not strobes.size:
        raise FitError("no strobe before the trip")
    offset = float(sample(time, bottom_plate, strobes[-1])) - held
    _finite("offset", offset)
    return offset


def latch_delays(time, clk, cmp, vdd, start, spacing, levels):
    """Strobe to cmp rising for each positive level, given the time of the first level's strobe.

    A positive level is timed only if cmp was low before its strobe. A decision that does not reach
    cmp within half a clock period is left out, since the logic would not see it. A negative level
    that finds cmp high must clear it within that half period.
    """
    strobes = crossings(time, clk, vdd / 2, rising=False)
    rises = crossings(time, cmp, vdd / 2)
    falls = crossings(time, cmp, vdd / 2, rising=False)
    if strobes.size < 2:
        raise FitError("the clock has no falling edges")
    half = 0.5 * float(np.median(np.diff(strobes)))
    overdrives, delays = [], []
    for index, level in enumerate(levels):
        nominal = start + index * spacing
        strobe = strobes[np.argmin(np.abs(strobes - nominal))]
        if abs(strobe - nominal) > 0.25 * half:
            raise FitError(f"no strobe near {nominal:.4g} s")
        high = float(sample(time, cmp, strobe)) > vdd / 2
        if level > 0 and not high:
            found = rises[(rises > strobe) & (rises < strobe + half)]
            if found.size:
                overdrives.append(level)
                delays.append(float(found[0] - strobe))
        elif level < 0 and high and not np.any((falls > strobe) & (falls < strobe + half)):
            raise FitError(f"cmp did not fall at the {level * 1e3:.3g} mV level near {nominal:.4g} s")
    return overdrives, delays


def fit_latch(overdrives, delays):
    """delay = latch_delay - latch_tau * ln(overdrive / 1 mV), least squares."""
    if len(overdrives) < 3:
        raise FitError(f"only {len(overdrives)} latch decisions to fit")
    x = np.log(np.asarray(overdrives) / 1e-3)
    slope, intercept = np.polyfit(x, np.asarray(delays), 1)
    _finite("latch fit", slope, intercept)
    return float(intercept), float(-slope)


# Ramp

def _binned(x, y, edges):
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (x >= low) & (x < high)
        if inside.any():
            rows.append((float(np.mean(x[inside])), float(np.mean(y[inside]))))
    return rows


def fit_ramp(time, ramp, bottom_plate, top, rrst, vdd, held, cs, current, period, codes=256):
    """Slope, curvature, start level, capacitance and load tables from one released ramp.

    The ramp node runs at S(V) = slope_ref (1 - lambda V) c_ramp / (c_ramp + cs (1 - a(u))), where a(u)
    is the top plate's swing over the bottom plate's at u = V - held, and the bottom plate lags by
    R(V) cs (1 - a(u)) S(V) behind the ramp gate. The fit spans the ramp that the given number of
    codes uses, with one step to spare, so headroom lost above it does not bend the fit.
    """
    releases = crossings(time, rrst, vdd / 2, rising=False)
    if not releases.size:
        raise FitError("the ramp was never released")
    release = releases[0]
    after = time >= release
    early = crossings(time[after], ramp[after], 0.3)
    if not early.size:
        raise FitError("the ramp never reaches 0.3 V")
    reach = (codes + 1) * period * 0.3 / (early[0] - release) + RAMP_STEP
    grid = np.arange(RAMP_STEP, reach + RAMP_STEP, RAMP_STEP)
    if ramp[after].max() < grid[-1]:
        raise WaveformError(f"the ramp stops at {ramp[after].max():.4f} V, short of {grid[-1]:.2f} V")

    times = []
    for level in grid:
        found = crossings(time[after], ramp[after], level)
        if not found.size:
            raise FitError(f"the ramp never crosses {level:.2f} V")
        times.append(found[0])
    times = np.asarray(times)
    plate = sample(time, bottom_plate, times)
    plate_top = sample(time, top, times)

    middle = 0.5 * (grid[1:] + grid[:-1])
    slope = np.diff(grid) / np.diff(times)
    gain = np.diff(plate_top) / np.diff(plate)
    offset_from_input = 0.5 * (plate[1:] + plate[:-1]) - held
    lag = middle - sample(time, bottom_plate, 0.5 * (times[1:] + times[:-1]))
    load = cs * (1.0 - gain)
    _finite("ramp slope", slope, gain, lag)

    total = current / float(np.interp(0.4, middle, slope))
    c_ramp = total - float(np.interp(0.4, middle, load))
    if c_ramp <= 0:
        raise FitError("the ramp capacitance came out negative")
    unloaded = slope * (1.0 + load / c_ramp)
    tilt, slope_ref = np.polyfit(middle, unloaded, 1)
    lambda_ = -tilt / slope_ref

    first = release + 4 * (times[1] - times[0])
    start_level = float(sample(time, ramp, first))
    loaded = slope_ref * (1 - lambda_ * start_level) * c_ramp / (c_ramp + load[0])
    v_start = start_level - loaded * (first - release)

    top_rows = _binned(offset_from_input, gain, np.linspace(offset_from_input.min(), offset_from_input.max() + 1e-9,
                                                             TOP_ROWS + 1))
    resistance = np.clip(lag / (load * slope), 0.0, None)
    gate_rows = _binned(middle, resistance, np.linspace(middle.min(), middle.max() + 1e-9, GATE_ROWS + 1))
    return {"slope_ref": float(slope_ref), "lambda_": float(lambda_), "c_ramp": float(c_ramp),
            "v_start": float(v_start), "cs": float(cs), "top": top_rows, "gate": gate_rows}


# Sampling

def sampling_tables(levels, sampled, shift_levels, starts, bare, reference):
    """The sampled level's error against the input's step from the reset ramp, and the ramp's start
    against the held input, as rows for the model.

    Each input was sampled from the plate on the reset ramp, so its step is the input itself. The
    errors are the plate just before az falls less the input, and the starts are the ramp node at
    the release less that of the reference input, whose start the ramp fit stands for. The starts
    may come from fewer inputs than the errors. A zero step gives no error and the bare reset level.
    """
    tables = []
    for inputs, values, name in ((levels, sampled, "sampled level"), (shift_levels, starts, "ramp start")):
        inputs = np.asarray(inputs, dtype=float)
        values = np.asarray(values, dtype=float)
        if inputs.ndim != 1 or inputs.size < 2 or values.shape != inputs.shape:
            raise FitError(f"sampling needs two or more inputs, each with its {name}")
        _finite("sampling", inputs, values)
        if np.any(inputs <= 0) or np.unique(inputs).size != inputs.size:
            raise FitError("the sampled inputs must be distinct and above zero")
        matches = np.flatnonzero(np.isclose(inputs, reference, rtol=0, atol=1e-9))
        if matches.size != 1:
            raise FitError(f"no {name} at the reference input {reference} V")
        tables.append((inputs, values, matches[0]))
    _finite("sampling", bare, reference)

    (inputs, values, _), (shift_inputs, shift_values, at_reference) = tables
    errors = [(0.0, 0.0)] + [(float(inputs[i]), float(values[i] - inputs[i])) for i in np.argsort(inputs)]
    start_ref = shift_values[at_reference]
    shifts = [(0.0, float(bare - start_ref))] + [(float(shift_inputs[i]), float(shift_values[i] - start_ref))
                                                   for i in np.argsort(shift_inputs)]
    return errors, shifts


# Model output

def read_codes(path, count):
    """The codes that the model run wrote, one "input code" line a conversion."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise FitError(f"{path}: the model wrote no codes") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != count:
        raise FitError(f"{path}: {len(rows)} codes for {count} inputs")
    found = []
    for number, row in enumerate(rows, 1):
        if len(row) != 2 or not row[1].isdigit() or not 0 <= int(row[1]) <= 255:
            raise FitError(f"{path}: line {number} is not an input and a code: {' '.join(row)!r}")
        try:
            float(row[0])
        except ValueError:
            raise FitError(f"{path}: line {number} has no input value") from None
        found.append(int(row[1]))
    return np.asarray(found)


def describe(parameters):
    """Figures of the fitted model for the bench's output, in engineering units."""
    slope = parameters.slope_ref / (1 + parameters.cs * (1 - parameters.top[-1][1]) / parameters.c_ramp)
    worst_error = max(parameters.sample_error, key=lambda row: abs(row[1]), default=(0.0, 0.0))
    return {
        "ramp_slope_mv_us": slope * 1e-3,
        "ramp_lambda_pct_v": parameters.lambda_ * 100,
        "ramp_c_pf": parameters.c_ramp * 1e12,
        "ramp_start_mv": parameters.v_start * 1e3,
        "top_gain_min": min(gain for _, gain in parameters.top),
        "top_gain_max": max(gain for _, gain in parameters.top),
        "gate_r_max_kohm": max(r for _, r in parameters.gate) * 1e-3,
        "sample_error_full_mv": parameters.sample_error[-1][1] * 1e3 if parameters.sample_error else 0.0,
        "sample_error_worst_mv": worst_error[1] * 1e3,
        "sample_error_worst_at_v": worst_error[0],
        "start_shift_zero_mv": parameters.start_shift[0][1] * 1e3 if parameters.start_shift else 0.0,
        "comparator_offset_mv": parameters.offset * 1e3,
        "comparator_noise_uv": parameters.noise * 1e6,
        "chain_delay_ns": parameters.chain_delay * 1e9,
        "latch_delay_ns": parameters.latch_delay * 1e9,
        "latch_tau_ps": parameters.latch_tau * 1e12,
    }


def check(parameters):
    values = [parameters.slope_ref, parameters.lambda_, parameters.c_ramp, parameters.v_start, parameters.offset,
              parameters.noise, parameters.chain_delay, parameters.latch_delay, parameters.latch_tau]
    if not all(math.isfinite(value) for value in values):
        raise FitError("a model parameter is not finite")
