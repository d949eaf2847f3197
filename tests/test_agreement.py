"""Known answers for the model's agreement with a transistor conversion below one code."""

import sys
from pathlib import Path

import pytest

from measure import agreement
from measure.codes import WaveformError, read_wave, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

VDD = 1.2
DELAY = 1
PERIOD = make_cases.PERIOD
LSB = 3e-3
RELEASE = make_cases.rising_crossing(make_cases.RELEASE_CYCLE) + make_cases.LOGIC_DELAY
AZ_FALL = make_cases.rising_crossing(24) + make_cases.LOGIC_DELAY
LEAD = 4 * PERIOD + 0.5e-9


def plate_wave():
    return read_wave(CASES / "plate_decision.txt", required=("clk", "rrst", "cmp", "bp"))


# Transistor decision

def test_decision_is_the_falling_edge_before_the_capture():
    # cmp is first high at edge 37, so strobe 36 decided, half a cycle after edge 36
    decided = agreement.transistor_decision(plate_wave(), VDD, DELAY, LEAD)
    after = (make_cases.PLATE_COUNT - 0.5) * PERIOD - make_cases.LOGIC_DELAY
    assert decided.after == pytest.approx(after, abs=2e-12)
    assert decided.plate == pytest.approx(make_cases.PLATE_REST + make_cases.PLATE_SLOPE * after, abs=1e-6)


def test_held_level_is_read_just_ahead_of_az_falling():
    # The plate settles by 1 mV over the first 24 cycles, so the time of the reading shows in it
    decided = agreement.transistor_decision(plate_wave(), VDD, DELAY, LEAD)
    expected = make_cases.PLATE_HELD - 1e-3 * 0.5e-9 / AZ_FALL
    assert decided.held == pytest.approx(expected, abs=2e-8)
    assert decided.held != pytest.approx(make_cases.PLATE_HELD, abs=2e-7)


def test_wave_without_the_plate_fails():
    wave = plate_wave()
    del wave["bp"]
    with pytest.raises(WaveformError, match="bp"):
        agreement.transistor_decision(wave, VDD, DELAY, LEAD)


def test_wave_without_a_decision_fails():
    wave = read_wave(CASES / "overrange.txt")
    wave["bp"] = wave["clk"] * 0
    with pytest.raises(WaveformError, match="no strobe decided"):
        agreement.transistor_decision(wave, VDD, DELAY, LEAD)


def test_sample_before_the_waveform_fails():
    with pytest.raises(WaveformError, match="starts after"):
        agreement.transistor_decision(plate_wave(), VDD, DELAY, RELEASE + 1e-9)


# Model trace

def test_trace_picks_its_conversion_and_interpolates():
    trace = agreement.read_trace(CASES / "plate_trace.txt")
    after = 10.75 * PERIOD
    first = agreement.model_decision(trace, 1, after)
    second = agreement.model_decision(trace, 2, after)
    assert first.plate == pytest.approx(5e-3 + make_cases.PLATE_SLOPE * after, abs=1e-9)
    assert second.plate == pytest.approx(1e-3 + make_cases.PLATE_SLOPE * after, abs=1e-9)
    assert (first.held, second.held) == (0.3, 0.1)


def test_one_strobe_past_the_trace_is_read_on_its_last_slope():
    # The model captured one strobe before the transistors did, and its trace ends there.
    trace = agreement.read_trace(CASES / "plate_trace.txt")
    last = trace["time"][trace["conversion"] == 1][-1]
    beyond = agreement.model_decision(trace, 1, last + 0.5 * PERIOD)
    assert beyond.plate == pytest.approx(5e-3 + make_cases.PLATE_SLOPE * (last + 0.5 * PERIOD), abs=1e-9)
    with pytest.raises(WaveformError, match="outside"):
        agreement.model_decision(trace, 1, last + 1.5 * PERIOD)


def test_time_outside_the_trace_fails():
    trace = agreement.read_trace(CASES / "plate_trace.txt")
    with pytest.raises(WaveformError, match="outside"):
        agreement.model_decision(trace, 1, 61 * PERIOD)
    with pytest.raises(WaveformError, match="no conversion 3"):
        agreement.model_decision(trace, 3, PERIOD)


@pytest.mark.parametrize("text, message", [
    ("", "name the columns"),
    ("conversion time ramp plate\n1 1e-8 0.1 0.1\n", "name the columns"),
    ("conversion time ramp plate held\n", "no strobes"),
    ("conversion time ramp plate held\n1 1e-8 0.1 0.1 0.1\n1 2e-8 0.2 0.2\n", "garbled"),
    ("conversion time ramp plate held\n1 1e-8 0.1 0.1 0.1\n1 2e-8 0.2 x 0.1\n", "garbled"),
    ("conversion time ramp plate held\n1 1e-8 0.1 0.1 0.1\n1 2e-8 0.2 nan 0.1\n", "garbled"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        agreement.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(WaveformError, match="no trace"):
        agreement.read_trace(tmp_path / "none.txt")


def test_trace_running_backwards_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("conversion time ramp plate held\n1 2e-8 0.1 0.1 0.1\n1 1e-8 0.2 0.2 0.1\n")
    with pytest.raises(WaveformError, match="forward"):
        agreement.model_decision(agreement.read_trace(path), 1, 1.5e-8)


# Fraction

def test_fraction_is_the_rise_above_the_sample_in_lsb_and_signed():
    # The transistor plate stands 3 mV above its sample and the model's 1.5 mV above its own, so
    # the model decides later and reads half a code high. Swapped, it reads half a code low.
    transistor = agreement.Decision(after=1e-6, plate=0.1030, held=0.1000)
    model = agreement.Decision(after=1e-6, plate=0.1025, held=0.1010)
    assert agreement.fraction_error(model, transistor, LSB) == pytest.approx(0.5, abs=1e-9)
    assert agreement.fraction_error(transistor, model, LSB) == pytest.approx(-0.5, abs=1e-9)


def test_fraction_needs_a_positive_lsb():
    level = agreement.Decision(after=1e-6, plate=0.1, held=0.1)
    with pytest.raises(WaveformError, match="LSB"):
        agreement.fraction_error(level, level, 0.0)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.4, 0.1], -0.4),
    ([0.1, -0.4, 0.3], -0.4),
    ([-0.2, 0.45], 0.45),
    ([0.45, -0.2], 0.45),
])
def test_worst_fraction_keeps_its_sign_in_either_order(values, expected):
    assert worst(values) == expected
