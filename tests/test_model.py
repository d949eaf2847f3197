"""Known answers for the model's INL computation and parameter fits."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import codes, linearity, model_fit

LSB = 3e-3
STEPS = 16


def sweep(levels, low=-3 * LSB, high=None):
    """Codes of a uniform sweep through the given transition levels T[1] to T[255]."""
    high = high if high is not None else levels[-1] + 3 * LSB
    step = LSB / STEPS
    inputs = low + step * np.arange(int((high - low) / step))
    return inputs, np.searchsorted(levels, inputs, side="right")


def bowed(peak):
    """Transition levels whose end-point INL is a parabola of the given peak (LSB) at code 128.

    T(c) = LSB (c + k (c - 1)(c - 255)), so the end-point line is LSB c and the peak is -16129 k.
    """
    k = -peak / 16129
    c = np.arange(1, 256)
    return LSB * (c + k * (c - 1) * (c - 255))


# Linearity

def test_ideal_sweep_is_linear():
    inl, dnl, lsb, _ = linearity.inl_dnl(*sweep(LSB * np.arange(1, 256)))
    assert abs(linearity.worst(inl)) < 1.5 / STEPS
    assert abs(linearity.worst(dnl)) < 2.5 / STEPS
    assert lsb == pytest.approx(LSB, rel=1e-3)


@pytest.mark.parametrize("peak", [0.4, -0.4, 0.2])
def test_bow_gives_its_peak_with_sign(peak):
    inl, _, _, _ = linearity.inl_dnl(*sweep(bowed(peak)))
    assert linearity.worst(inl) == pytest.approx(peak, abs=1.5 / STEPS)
    assert inl[127] == pytest.approx(peak, abs=1.5 / STEPS)
    assert inl[0] == pytest.approx(0, abs=1.5 / STEPS)


def test_ramp_curvature_gives_the_quadratic_inl():
    # A ramp whose slope falls by 2% from 0 to full scale: V(t) = S t (1 - 0.01 t / T). The codes
    # count time, so the levels are the times of each voltage, and the end-point INL of a
    # parabola over 255 codes is 255 x 0.02 / 8, about 0.64 LSB, with the middle codes late.
    drop, span = 0.02, 255 * LSB
    volts = LSB * np.arange(1, 256)
    times = (1 - np.sqrt(1 - 2 * drop * volts / span)) / drop * span
    inl, _, _, _ = linearity.inl_dnl(*sweep(times))
    assert linearity.worst(inl) == pytest.approx(-255 * drop / 8, abs=0.08)


def test_missing_code_shows_in_dnl():
    levels = LSB * np.arange(1, 256, dtype=float)
    levels[99] = levels[100]
    _, dnl, _, _ = linearity.inl_dnl(*sweep(levels))
    assert dnl[99] == pytest.approx(-1, abs=0.1)
    assert dnl[98] == pytest.approx(1, abs=0.1)


def test_sweep_short_of_full_scale_fails():
    inputs, found = sweep(LSB * np.arange(1, 256), high=200 * LSB)
    with pytest.raises(linearity.LinearityError):
        linearity.inl_dnl(inputs, found)


def test_uneven_or_garbled_sweep_fails():
    inputs, found = sweep(LSB * np.arange(1, 256))
    with pytest.raises(linearity.LinearityError):
        linearity.inl_dnl(np.delete(inputs, 500), np.delete(found, 700))
    uneven = inputs.copy()
    uneven[10] += LSB / 40
    with pytest.raises(linearity.LinearityError):
        linearity.inl_dnl(uneven, found)
    with pytest.raises(linearity.LinearityError):
        linearity.inl_dnl(inputs, found.astype(float))


def test_worst_keeps_the_sign_in_both_orders():
    assert linearity.worst([0.2, -0.3]) == -0.3
    assert linearity.worst([-0.3, 0.2]) == -0.3
    assert linearity.worst([1, -1, 2]) == 2


# Model output

def test_codes_file_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.100000000 32\n0.200000000 66\n")
    assert list(model_fit.read_codes(path, 2)) == [32, 66]


@pytest.mark.parametrize("text", ["0.1 32\n", "0.1 32\n0.2\n", "0.1 32\n0.2 x\n", "0.1 32\n0.2 300\n", "a 1\n0.2 3\n"])
def test_short_or_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.read_codes(path, 2)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_codes(tmp_path / "none.txt", 2)


# Fits

def test_latch_fit_recovers_its_law():
    overdrives = [0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3]
    delays = [1e-9 - 40e-12 * math.log(od / 1e-3) for od in overdrives]
    delay, tau = model_fit.fit_latch(overdrives, delays)
    assert delay == pytest.approx(1e-9, rel=1e-6)
    assert tau == pytest.approx(40e-12, rel=1e-6)


def test_latch_fit_needs_three_points():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_latch([1e-3, 3e-3], [1e-9, 0.9e-9])


def released_ramp(slope_ref=100e3, lambda_=0.02, c_ramp=10e-12, cs=2e-12, gain=0.95, start=1e-3):
    """A ramp from the model's own equation, with a constant top-plate gain and no gate drop."""
    release, step = 100e-9, 1e-9
    time = np.arange(0, 12e-6, step)
    ramp = np.zeros_like(time)
    level = start
    for index, now in enumerate(time):
        if now >= release:
            ramp[index] = level
            level += step * slope_ref * (1 - lambda_ * level) * c_ramp / (c_ramp + cs * (1 - gain))
    plate = ramp.copy()
    top = 0.8 + gain * (plate - 0.768)
    rrst = np.where(time < release, 1.2, 0.0)
    current = slope_ref * c_ramp * (1 - lambda_ * 0.4)
    return time, ramp, plate, top, rrst, current


def test_ramp_fit_recovers_slope_and_curvature():
    time, ramp, plate, top, rrst, current = released_ramp()
    fit = model_fit.fit_ramp(time, ramp, plate, top, rrst, 1.2, held=0.768, cs=2e-12, current=current,
                             period=31.25e-9, codes=200)
    assert fit["slope_ref"] == pytest.approx(100e3, rel=2e-3)
    assert fit["lambda_"] == pytest.approx(0.02, rel=0.05)
    assert fit["c_ramp"] == pytest.approx(10e-12, rel=0.01)
    assert fit["v_start"] == pytest.approx(1e-3, abs=0.2e-3)
    assert all(gain == pytest.approx(0.95, abs=1e-6) for _, gain in fit["top"])


def test_ramp_fit_sign_of_curvature():
    time, ramp, plate, top, rrst, current = released_ramp(lambda_=-0.02)
    fit = model_fit.fit_ramp(time, ramp, plate, top, rrst, 1.2, held=0.768, cs=2e-12, current=current,
                             period=31.25e-9, codes=200)
    assert fit["lambda_"] == pytest.approx(-0.02, rel=0.05)


def test_ramp_that_stops_short_fails():
    time, ramp, plate, top, rrst, current = released_ramp()
    kept = time < 3e-6
    with pytest.raises((model_fit.FitError, codes.WaveformError)):
        model_fit.fit_ramp(time[kept], ramp[kept], plate[kept], top[kept], rrst[kept], 1.2, held=0.768, cs=2e-12,
                           current=current, period=31.25e-9)


def test_trip_offset_reads_the_deciding_strobe():
    time = np.arange(0, 400e-9, 0.1e-9)
    clk = np.where((time % 31.25e-9) < 15.625e-9, 1.2, 0.0)
    plate = 0.384 + (time - 100e-9) * 1e3
    strobe = 31.25e-9 * 7 + 15.625e-9
    cmp = np.where(time > strobe + 1e-9, 1.2, 0.0)
    offset = model_fit.trip_offset(time, clk, cmp, plate, 0.384, 1.2, after=50e-9)
    assert offset == pytest.approx((strobe - 100e-9) * 1e3, abs=2e-6)


def test_trip_without_a_decision_fails():
    time = np.arange(0, 400e-9, 0.1e-9)
    clk = np.where((time % 31.25e-9) < 15.625e-9, 1.2, 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.trip_offset(time, clk, np.zeros_like(time), np.zeros_like(time), 0.384, 1.2, after=50e-9)


def strobed(decisions, delay=1e-9):
    """Clock and cmp for one strobe every 3 cycles, each decision reaching cmp after the delay (None: lost)."""
    period = 31.25e-9
    time = np.arange(0, (3 * len(decisions) + 4) * period, 0.05e-9)
    clk = np.where((time % period) < period / 2, 1.2, 0.0)
    cmp = np.zeros_like(time)
    state = 0.0
    for index, decision in enumerate(decisions):
        strobe = (3 * index + 2.5) * period
        if decision is not None:
            state = 1.2 if decision else 0.0
        cmp[time >= strobe + delay] = state
    return time, clk, cmp, 2.5 * period, 3 * period


def test_latch_delays_time_rising_decisions():
    time, clk, cmp, start, spacing = strobed([False, True, False, True], delay=1.2e-9)
    overdrives, delays = model_fit.latch_delays(time, clk, cmp, 1.2, start, spacing, [-1e-3, 1e-3, -3e-3, 3e-3])
    assert overdrives == [1e-3, 3e-3]
    assert delays == pytest.approx([1.2e-9, 1.2e-9], abs=0.1e-9)


def test_lost_decision_is_left_out_not_an_error():
    time, clk, cmp, start, spacing = strobed([False, None, False, True])
    overdrives, _ = model_fit.latch_delays(time, clk, cmp, 1.2, start, spacing, [-1e-3, 0.1e-3, -3e-3, 3e-3])
    assert overdrives == [3e-3]


def test_negative_level_that_leaves_cmp_high_fails():
    time, clk, cmp, start, spacing = strobed([True, None])
    with pytest.raises(model_fit.FitError):
        model_fit.latch_delays(time, clk, cmp, 1.2, start, spacing, [1e-3, -1e-3])


# Sampling

SAMPLED = [0.192, 0.384, 0.576, 0.768]


def test_sampling_tables_are_errors_and_shifts_from_zero():
    # Given out of order, with full scale as the reference in the middle of the list
    levels = [0.576, 0.192, 0.768, 0.384]
    sampled = [level - error for level, error in zip(levels, [1.4e-3, 0.1e-3, 2.0e-3, 0.6e-3])]
    starts = [2.5e-3, 2.3e-3, 2.6e-3, 2.4e-3]
    errors, shifts = model_fit.sampling_tables(levels, sampled, levels, starts, 2.2e-3, 0.768)
    assert [level for level, _ in errors] == [0.0] + SAMPLED
    assert [error for _, error in errors] == pytest.approx([0.0, -0.1e-3, -0.6e-3, -1.4e-3, -2.0e-3], abs=1e-12)
    assert [level for level, _ in shifts] == [0.0] + SAMPLED
    assert [shift for _, shift in shifts] == pytest.approx([-0.4e-3, -0.3e-3, -0.2e-3, -0.1e-3, 0.0], abs=1e-12)


def test_sampling_errors_may_come_from_more_inputs_than_the_starts():
    # A peak between the inputs whose ramp starts were taken stays in the error table
    levels = [0.768, 0.504, 0.384, 0.48, 0.528]
    sampled = [level - error for level, error in zip(levels, [0.3e-3, 3.3e-3, 0.5e-3, 2.5e-3, 2.8e-3])]
    errors, shifts = model_fit.sampling_tables(levels, sampled, [0.384, 0.768], [2.4e-3, 2.6e-3], 2.2e-3, 0.768)
    assert [level for level, _ in errors] == [0.0, 0.384, 0.48, 0.504, 0.528, 0.768]
    assert [error for _, error in errors] == pytest.approx([0.0, -0.5e-3, -2.5e-3, -3.3e-3, -2.8e-3, -0.3e-3], abs=1e-12)
    assert [level for level, _ in shifts] == [0.0, 0.384, 0.768]
    assert [shift for _, shift in shifts] == pytest.approx([-0.4e-3, -0.2e-3, 0.0], abs=1e-12)


@pytest.mark.parametrize("levels, sampled, starts", [
    ([0.192, 0.384], [0.19, 0.38], [2e-3, 2e-3]),
    ([0.768], [0.767], [2e-3]),
    ([0.384, 0.768], [0.38], [2e-3, 2e-3]),
    ([0.384, 0.768], [0.38, 0.767], [2e-3]),
    ([0.0, 0.768], [0.0, 0.767], [2e-3, 2e-3]),
    ([0.768, 0.768], [0.767, 0.767], [2e-3, 2e-3]),
    ([0.384, 0.768], [0.38, float("nan")], [2e-3, 2e-3]),
    ([0.384, 0.768], [0.38, 0.767], [2e-3, float("nan")]),
])
def test_sampling_without_the_reference_or_with_garbled_levels_fails(levels, sampled, starts):
    with pytest.raises(model_fit.FitError):
        model_fit.sampling_tables(levels, sampled, levels, starts, 2e-3, 0.768)


def test_ramp_starts_without_the_reference_fail():
    with pytest.raises(model_fit.FitError):
        model_fit.sampling_tables([0.384, 0.768], [0.38, 0.767], [0.192, 0.384], [2e-3, 2e-3], 2e-3, 0.768)


def test_parameter_file_holds_the_sampling_rows():
    parameters = model_fit.Parameters(slope_ref=1e5, trim_ref=8, lambda_=0, c_ramp=1e-11, v_start=2e-3, cs=2e-12,
                                      top=[(0.0, 0.95)], gate=[(0.0, 5e3)], offset=0, noise=0, chain_delay=1e-8,
                                      latch_delay=1e-9, latch_tau=4e-11, sample_error=[(0.0, 0.0), (0.768, -2e-3)],
                                      start_shift=[(0.0, -0.4e-3), (0.768, 0.0)])
    lines = parameters.text().splitlines()
    assert "sample_error 0.768 -0.002" in lines
    assert "start_shift 0 -0.0004" in lines
    figures = model_fit.describe(parameters)
    assert figures["sample_error_full_mv"] == pytest.approx(-2.0)
    assert figures["sample_error_worst_mv"] == pytest.approx(-2.0)
    assert figures["sample_error_worst_at_v"] == pytest.approx(0.768)
    assert figures["start_shift_zero_mv"] == pytest.approx(-0.4)


# The model's own use of the sampling rows, through the compiled sweep (make rtl)

SWEEP = Path(__file__).resolve().parent.parent / "build" / "rtl" / "model_sweep" / "model_sweep"
NOMINAL = """slope_ref 98042.5532
trim_ref 8
lambda 0
c_ramp 1e-11
v_start 0
cs 2e-12
top_gain 0 1
gate_r 0 0
"""


def sweep_codes(tmp_path, rows, inputs, *options):
    assert SWEEP.exists(), f"{SWEEP} is missing: run make rtl"
    (tmp_path / "model.par").write_text(NOMINAL + rows)
    (tmp_path / "inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    done = subprocess.run([str(SWEEP), f"+model={tmp_path / 'model.par'}", f"+inputs={tmp_path / 'inputs.txt'}",
                           f"+codes={tmp_path / 'codes.txt'}", "+trim=7", *options], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return list(model_fit.read_codes(tmp_path / "codes.txt", len(inputs)))


def test_model_codes_are_centred_without_sampling_rows(tmp_path):
    # 3 mV a cycle at trim code 7, so code c covers c - 0.5 to c + 0.5 LSB
    assert sweep_codes(tmp_path, "", [0.0, 0.0012, 0.0018, 0.3006, 0.3012]) == [0, 0, 1, 100, 100]


def test_sample_error_follows_the_step_from_the_last_settled_level(tmp_path):
    # 1 mV high after a 0.3 V step lifts 100.2 LSB past the edge. Back to back, the second
    # conversion steps from the first one's held level, so its error is small.
    rows = "sample_error 0 0\nsample_error 0.3 1e-3\n"
    assert sweep_codes(tmp_path, rows, [0.3006, 0.3006], "+wake") == [101, 101]
    assert sweep_codes(tmp_path, rows, [0.3006, 0.3006]) == [101, 100]
    assert sweep_codes(tmp_path, "sample_error 0 0\nsample_error 0.3 -1e-3\n", [0.3006], "+wake") == [100]


def test_start_shift_follows_the_held_input(tmp_path):
    # A ramp that starts 2 mV higher at 0.3 V reads 0.67 LSB lower there (99.9 LSB), and not at 0.1 V
    rows = "start_shift 0 0\nstart_shift 0.2 0\nstart_shift 0.3 2e-3\n"
    assert sweep_codes(tmp_path, "", [0.2997, 0.1012], "+wake") == [100, 34]
    assert sweep_codes(tmp_path, rows, [0.2997, 0.1012], "+wake") == [99, 34]
