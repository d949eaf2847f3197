"""The model against a transistor conversion below one code: the bottom plate at the deciding strobe."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.codes import WaveformError, convert, crossings, release_time, sample

TRACE_COLUMNS = ["conversion", "time", "ramp", "plate", "held"]


@dataclass(frozen=True)
class Decision:
    after: float   # s, deciding strobe less the ramp release
    plate: float   # V, bottom plate at that strobe
    held: float    # V, bottom plate when the top plate was isolated


def transistor_decision(wave, vdd, delay, held_lead):
    """The strobe whose high cmp ended the count, and the bottom plate there and at the sample.

    The sample is taken held_lead seconds before the ramp release, just before az falls, because
    the plate is still settling from the sampling step there and that level is what the top plate
    keeps.
    """
    if "bp" not in wave:
        raise WaveformError("the waveform holds no bottom plate (bp)")
    result = convert(wave, vdd, delay)
    if result.overrange:
        raise WaveformError("cmp never rose in the window, so no strobe decided")
    time = wave["time"]
    release = release_time(wave, vdd)
    edges = crossings(time, wave["clk"], vdd / 2)
    capture = edges[edges > release][result.count - 1]
    strobes = crossings(time, wave["clk"], vdd / 2, rising=False)
    strobes = strobes[(strobes > release) & (strobes < capture)]
    if not strobes.size:
        raise WaveformError("no falling clk edge between the ramp release and the capture")
    sampled = release - held_lead
    if sampled < time[0]:
        raise WaveformError(f"the waveform starts after the sample at {sampled:.6e} s")
    return Decision(after=float(strobes[-1] - release), plate=float(sample(time, wave["bp"], strobes[-1])),
                    held=float(sample(time, wave["bp"], sampled)))


def read_trace(path):
    """The model's trace: one row a strobe after each ramp release, as arrays by column name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: the model wrote no trace") from None
    if not lines or lines[0].split() != TRACE_COLUMNS:
        raise WaveformError(f"{path}: the first line must name the columns {' '.join(TRACE_COLUMNS)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: no strobes in the trace")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: garbled, a row is not {len(TRACE_COLUMNS)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(TRACE_COLUMNS) or not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: garbled, a row is not {len(TRACE_COLUMNS)} numbers")
    return {name: table[:, column] for column, name in enumerate(TRACE_COLUMNS)}


def model_decision(trace, conversion, after):
    """The model's bottom plate after the given time from its ramp release, and its held input.

    The model resets its ramp when it captures, so a transistor decision one strobe later (a model
    code one lower) lies past the trace. Up to one strobe spacing beyond the last strobe, the plate
    is read on the line through the last two.
    """
    kept = trace["conversion"] == conversion
    if not np.any(kept):
        raise WaveformError(f"the trace holds no conversion {conversion}")
    time = trace["time"][kept]
    plate = trace["plate"][kept]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"the trace of conversion {conversion} does not run forward in time")
    beyond = time[-1] + (time[-1] - time[-2]) if time.size > 1 else time[-1]
    if not time[0] <= after <= beyond:
        raise WaveformError(f"{after:.6e} s lies outside the traced strobes of conversion {conversion}, "
                            f"{time[0]:.6e} to {time[-1]:.6e} s")
    if after > time[-1]:
        level = plate[-1] + (plate[-1] - plate[-2]) * (after - time[-1]) / (time[-1] - time[-2])
    else:
        level = np.interp(after, time, plate)
    return Decision(after=float(after), plate=float(level), held=float(trace["held"][kept][0]))


def fraction_error(model, transistor, lsb):
    """How far the model reads above the transistors, in LSB, from the plate's rise above its sample.

    A model plate that stands lower above its sample at the same time after the release decides
    later, so it reads high, and the figure is positive.
    """
    if not lsb > 0:
        raise WaveformError(f"the LSB must be positive, got {lsb!r}")
    return ((transistor.plate - transistor.held) - (model.plate - model.held)) / lsb
