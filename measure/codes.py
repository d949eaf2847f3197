"""Converter codes from ngspice waveforms, and the specification figures built on them."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("clk", "rrst", "cmp")
DATA_BITS = 8
CODE_MAX = 255

# Rising clk edges from the ramp release (cycle 28) to the end of the window (cycle 286)
WINDOW_EDGES = 258

FRACTION_LOW = 0.10
FRACTION_MID = 0.50
FRACTION_HIGH = 0.75


class WaveformError(ValueError):
    """A waveform or a set of results that cannot give a trustworthy answer."""


@dataclass(frozen=True)
class Conversion:
    count: int
    code: int
    overrange: bool


# Reading wrdata files

def _column_name(raw):
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def read_wave(path, required=REQUIRED):
    """Read a wrdata file (written with wr_singlescale and wr_vecnames) into arrays by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform ({error})") from None

    if not text.strip():
        raise WaveformError(f"{path}: waveform file is empty")

    # ngspice ends every row with a newline, so a missing one means the writer stopped mid-row.
    # A row cut inside its last number can still parse (1.23456789e-0), so we check this first.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated, the last row has no end of line")

    lines = text.splitlines()
    names = [_column_name(field) for field in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(
            f"{path}: first line must be column names starting with 'time' "
            f"(write with set wr_vecnames and set wr_singlescale), got {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(
            f"{path}: repeated column names {names} (write with set wr_singlescale)")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column(s) {', '.join(missing)}, has {', '.join(names)}")

    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: header only, no data rows")
    if len(rows) < 2:
        raise WaveformError(f"{path}: a single data row holds no edges")

    # Field count per row
    width = len(names)
    for number, line in enumerate(lines[1:], start=2):
        fields = len(line.split())
        if fields and fields != width:
            kind = "truncated" if fields < width and number == len(lines) else "garbled"
            raise WaveformError(
                f"{path}: {kind}, line {number} has {fields} fields, header has {width}")

    # Numbers
    try:
        values = np.array(" ".join(rows).split(), dtype=float)
    except ValueError:
        for number, line in enumerate(lines[1:], start=2):
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(
                        f"{path}: garbled, line {number} has non-numeric field {field!r}") from None
        raise WaveformError(f"{path}: garbled, the data rows do not parse as numbers") from None
    if not np.all(np.isfinite(values)):
        row = int(np.flatnonzero(~np.isfinite(values))[0]) // width
        raise WaveformError(f"{path}: garbled, data row {row + 1} holds a non-finite value")
    table = values.reshape(-1, width)

    # Time order. wrdata prints nine significant digits, so close time points late in a
    # long run print as equal times. Equal times are accepted, only a step back is an error.
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        row = int(backward[0]) + 1
        raise WaveformError(
            f"{path}: truncated or overwritten, time goes back at data row {row + 1} "
            f"({time[row - 1]:.9e} s to {time[row]:.9e} s)")

    return {name: table[:, column] for column, name in enumerate(names)}


# Edges and sampling

def crossings(time, values, threshold, rising=True):
    """Times at which values cross threshold, interpolated linearly between samples."""
    above = values > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = values[index], values[index + 1]
    fraction = (threshold - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, at):
    """Values interpolated linearly at the given times."""
    at = np.asarray(at, dtype=float)
    right = np.clip(np.searchsorted(time, at, side="right"), 1, len(time) - 1)
    left = right - 1
    span = time[right] - time[left]
    safe_span = np.where(span > 0, span, 1.0)
    fraction = np.where(span > 0, (at - time[left]) / safe_span, 1.0)
    return values[left] + fraction * (values[right] - values[left])


def _threshold(vdd):
    if not isinstance(vdd, numbers.Real) or not math.isfinite(vdd) or vdd <= 0:
        raise WaveformError(f"vdd must be a positive number of volts, got {vdd!r}")
    return vdd / 2


# Count and code

def release_time(wave, vdd):
    """Time of the first falling rrst edge, where the ramp and the count start."""
    falls = crossings(wave["time"], wave["rrst"], _threshold(vdd), rising=False)
    if falls.size == 0:
        raise WaveformError("rrst never falls through vdd/2, so the ramp is never released")
    return float(falls[0])


def convert(wave, vdd, delay):
    """Count and code of the conversion in wave, as the control logic forms them."""
    if isinstance(delay, bool) or not isinstance(delay, numbers.Integral) or delay < 0:
        raise WaveformError(f"delay must be a whole number of cycles, got {delay!r}")
    threshold = _threshold(vdd)
    time = wave["time"]
    release = release_time(wave, vdd)

    edges = crossings(time, wave["clk"], threshold, rising=True)
    edges = edges[edges > release][:WINDOW_EDGES]
    decided = np.flatnonzero(sample(time, wave["cmp"], edges) > threshold)

    if decided.size:
        count = int(decided[0]) + 1
        return Conversion(count, min(max(count - int(delay), 0), CODE_MAX), False)

    if edges.size < WINDOW_EDGES:
        raise WaveformError(
            f"incomplete waveform: cmp is never high in the {edges.size} rising clk edges "
            f"after the release at {release:.6e} s, and the window needs {WINDOW_EDGES}")
    return Conversion(WINDOW_EDGES, CODE_MAX, True)


def data_code(wave, vdd):
    """The code on data0..data7 in the middle of the first ready pulse, or None without one."""
    threshold = _threshold(vdd)
    bus = ["ready"] + [f"data{bit}" for bit in range(DATA_BITS)]
    present = [name for name in bus if name in wave]
    if not present:
        return None
    if len(present) != len(bus):
        missing = [name for name in bus if name not in wave]
        raise WaveformError(f"output bus is partly saved, missing {', '.join(missing)}")

    time = wave["time"]
    rises = crossings(time, wave["ready"], threshold, rising=True)
    if rises.size == 0:
        return None
    falls = crossings(time, wave["ready"], threshold, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveformError(
            f"incomplete waveform: ready rises at {rises[0]:.6e} s and is still high at the end")
    middle = (rises[0] + falls[0]) / 2

    code = 0
    for bit in range(DATA_BITS):
        level = float(sample(time, wave[f"data{bit}"], middle))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(
                f"data{bit} is at {level:.3f} V in the middle of the ready pulse, not a logic level")
        if level > threshold:
            code |= 1 << bit
    return code


# Figures from codes

def _checked_code(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} must be a code, got {value!r}") from None
    if not number.is_integer() or not 0 <= number <= CODE_MAX:
        raise WaveformError(f"{name} must be a whole code from 0 to {CODE_MAX}, got {value!r}")
    return int(number)


def figures(code10, code50, code75):
    """Step, clipping margin and middle-code error of the codes at 10, 50 and 75% of full scale."""
    low = _checked_code(code10, "code10")
    mid = _checked_code(code50, "code50")
    high = _checked_code(code75, "code75")
    line = low + (high - low) * (FRACTION_MID - FRACTION_LOW) / (FRACTION_HIGH - FRACTION_LOW)
    return {
        "code_step_min": min(mid - low, high - mid),
        "clip_margin": min(low, CODE_MAX - high),
        "mid_error_lsb": mid - line,
    }


def worst(values, low=None, high=None):
    """The value with the least margin to the bounds given, or of largest magnitude without bounds."""
    values = list(values)
    if not values:
        raise WaveformError("no values to pick the worst from")
    for value in values:
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise WaveformError(f"cannot rank {value!r} among results")
    if low is not None and high is not None and low > high:
        raise WaveformError(f"lower bound {low} is above upper bound {high}")

    if low is None and high is None:
        return max(values, key=lambda value: (abs(value), value))

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    # Equal margins are broken by magnitude and then sign, so the order of the runs never matters
    return min(values, key=lambda value: (margin(value), -abs(value), -value))


# Command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def _format(value):
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def main(argv=None):
    parser = _Parser(prog="python3 -m measure.codes",
                     description="Print the count and code of a converter waveform, "
                                 "or the figures of three codes.")
    parser.add_argument("wavefile", nargs="?", help="wrdata file of one conversion")
    parser.add_argument("--vdd", type=float, help="supply in volts, the threshold is vdd/2")
    parser.add_argument("--delay", type=int, help="cycles subtracted from the count")
    parser.add_argument("--figures", type=int, nargs=3, metavar=("C10", "C50", "C75"),
                        help="codes at 10, 50 and 75%% of full scale")
    arguments = parser.parse_args(argv)

    try:
        if arguments.figures is not None:
            if arguments.wavefile is not None:
                parser.error("give either a waveform file or --figures, not both")
            for name, value in figures(*arguments.figures).items():
                print(f"{name} = {_format(value)}")
            return 0

        if arguments.wavefile is None:
            parser.error("a waveform file or --figures is required")
        if arguments.vdd is None or arguments.delay is None:
            parser.error("--vdd and --delay are required with a waveform file")
        wave = read_wave(arguments.wavefile)
        result = convert(wave, arguments.vdd, arguments.delay)
        bus_code = data_code(wave, arguments.vdd)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"count = {result.count}")
    print(f"code = {result.code}")
    if result.overrange:
        print("overrange = 1")
    if bus_code is not None:
        print(f"data_code = {bus_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
