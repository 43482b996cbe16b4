# ============================================================================
# test_measure_compression.py    compression point and stepped-level gains
# ============================================================================

import math
import re
from pathlib import Path

import numpy
import pytest

from measure import MeasureError
from measure.compression import (FIRST, IF_FREQUENCY, LO_FREQUENCY, SETTLE, STEP, compression_point,
                                 read_window, stepped_gains, whole_steps)

ROOT = Path(__file__).resolve().parent.parent
RF = 868.5e6
IF = 4e6

# ----------------------------------------------------------------------------
# compression_point
# ----------------------------------------------------------------------------

LEVELS = [-30.0, -25.0, -20.0, -15.0, -10.0, -5.0]


def test_point_interpolated():
    gains = [12.0, 11.95, 11.7, 11.3, 10.6, 9.5]
    assert compression_point(LEVELS, gains) == pytest.approx(-15 + 0.3 / 0.7 * 5, abs=1e-9)


def test_point_on_a_level():
    gains = [12.0, 11.8, 11.0, 10.0]
    assert compression_point(LEVELS[:4], gains) == pytest.approx(-20.0, abs=1e-9)


def test_point_from_lowest_level_not_peak():
    # Gain expansion first: the reference is the lowest level, 10 dB, not the 10.5 dB peak.
    gains = [10.0, 10.5, 9.5, 8.5]
    assert compression_point(LEVELS[:4], gains) == pytest.approx(-17.5, abs=1e-9)


@pytest.mark.parametrize("gains, expected", [
    ([10.0, 9.6, 8.9, 9.3, 8.2], -25 + 0.6 / 0.7 * 5),
    ([10.0, 9.6, 8.2, 9.3, 8.9], -25 + 0.6 / 1.4 * 5),
])
def test_point_first_crossing_either_depth(gains, expected):
    assert compression_point(LEVELS[:5], gains) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels, gains, match", [
    ([-30.0, -20.0, -25.0, -10.0], [12.0, 11.8, 11.5, 10.0], "increasing"),
    ([-30.0, -20.0, -20.0, -10.0], [12.0, 11.8, 11.5, 10.0], "increasing"),
    ([-30.0, -20.0, -10.0, 0.0], [12.0, 11.8, 11.5, 11.1], "above the sweep"),
    ([-30.0, -20.0, -10.0, 0.0], [12.0, 10.9, 10.5, 9.0], "starts too high"),
    ([-30.0, -20.0], [12.0, 10.0], "at least 3"),
    ([-30.0, -20.0, -10.0], [12.0, 11.5], "one length"),
    ([-30.0, -20.0, -10.0], [12.0, math.nan, 10.0], "finite"),
])
def test_point_refused(levels, gains, match):
    with pytest.raises(MeasureError, match=match):
        compression_point(levels, gains)


# ----------------------------------------------------------------------------
# stepped_gains on a scaled schedule
# ----------------------------------------------------------------------------

# Shorter start-up than the real schedule, the read window still one IF period.
SCHEDULE = {"first": 0.05e-6, "step": 0.3e-6, "settle": 0.05e-6}
STEP_LEVELS_DBM = [-30.0, -20.0, -10.0]
STEP_GAINS_DB = [12.0, 11.5, 10.2]
PIN_RATIO = [0.51, 0.49, 0.46]


def stepped_waveforms():
    first, step = SCHEDULE["first"], SCHEDULE["step"]
    stop = first + len(STEP_LEVELS_DBM) * step
    nominal = 1 / (RF * 50)
    steps = nominal * (1 + 0.6 * (numpy.random.default_rng(3).random(int(stop / nominal * 1.2)) - 0.5))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    # The simulator puts a point on each step edge, where the source steps.
    edges = [read_window(index, **SCHEDULE)[1] for index in range(len(STEP_LEVELS_DBM))]
    time = numpy.union1d(time[time < stop - nominal / 2], edges)

    # per-step amplitudes, garbage over the first half of settling
    source = numpy.full_like(time, 1.0)
    pin = numpy.full_like(time, 0.9)
    output = numpy.full_like(time, 5.0)
    for index, (level, gain, ratio) in enumerate(zip(STEP_LEVELS_DBM, STEP_GAINS_DB, PIN_RATIO)):
        start, end = read_window(index, **SCHEDULE)
        inside = (time >= start - SCHEDULE["settle"] / 2) & (time <= end)
        source[inside] = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        pin[inside] = source[inside] * ratio
        output[inside] = pin[inside] * 10 ** (gain / 20)

    rf = numpy.cos(2 * math.pi * RF * time + 0.3)
    if_wave = numpy.cos(2 * math.pi * IF * time - 0.7)
    if_p = 1.6 + 0.5 * output * if_wave + 0.01 * rf
    if_n = 1.6 - 0.5 * output * if_wave + 0.01 * rf
    return time, if_p, if_n, pin * rf, source * numpy.cos(2 * math.pi * RF * time + 0.25)


def test_stepped_gains_known_steps():
    time, if_p, if_n, rf_pin, rf_source = stepped_waveforms()
    assert whole_steps(time, SCHEDULE["first"], SCHEDULE["step"]) == 3
    levels, gains = stepped_gains(time, if_p, if_n, rf_pin, rf_source, 3, **SCHEDULE)
    assert levels == pytest.approx(STEP_LEVELS_DBM, abs=0.01)
    assert gains == pytest.approx(STEP_GAINS_DB, abs=0.01)


def test_stepped_gains_past_the_data():
    time, if_p, if_n, rf_pin, rf_source = stepped_waveforms()
    with pytest.raises(MeasureError, match="outside"):
        stepped_gains(time, if_p, if_n, rf_pin, rf_source, 4, **SCHEDULE)


def test_stepped_gains_window_not_one_period():
    time, if_p, if_n, rf_pin, rf_source = stepped_waveforms()
    with pytest.raises(MeasureError, match="IF period"):
        stepped_gains(time, if_p, if_n, rf_pin, rf_source, 2, first=0.05e-6, step=0.55e-6, settle=0.05e-6)


def test_real_schedule():
    assert IF_FREQUENCY == IF
    assert RF - LO_FREQUENCY == IF
    assert read_window(0) == pytest.approx((0.15e-6, 0.4e-6), abs=1e-18)
    assert read_window(2) == pytest.approx((0.71e-6, 0.96e-6), abs=1e-18)
    assert (STEP - SETTLE) * IF == pytest.approx(1.0, abs=1e-12)
    assert whole_steps(numpy.array([0.0, FIRST + 3 * STEP])) == 3
    assert whole_steps(numpy.array([0.0, FIRST + 3 * STEP - 1e-9])) == 2


# ----------------------------------------------------------------------------
# decks against the schedule
# ----------------------------------------------------------------------------

SPICE_SCALE = {"meg": 1e6, "u": 1e-6, "n": 1e-9, "p": 1e-12}
COMPRESSION_STEPS = 6
STARVATION_STEPS = 3
# EMF peaks of -30, -15, -12, -10, -8 and -6 dBm available
STEP_PEAKS = [0.02, 0.11247, 0.15887, 0.2, 0.25179, 0.31698]


def spice_number(text):
    """A SPICE number with an optional meg, u, n or p suffix."""
    found = re.fullmatch(r"([-+0-9.e]+)(meg|[unp])?", text.strip().lower())
    assert found, text
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2) or "", 1.0)


def stop_time(deck):
    """Stop time of the one tran line of a bench deck."""
    lines = re.findall(r"(?m)^\s*tran\s+(\S+)\s+(\S+)", (ROOT / "bench" / deck).read_text())
    assert len(lines) == 1, deck
    return spice_number(lines[0][1])


def step_knots():
    """Times and EMF peaks of the pwl in bench/rf_steps.inc."""
    text = (ROOT / "bench" / "rf_steps.inc").read_text()
    body = re.search(r"pwl\(time,(.*?)\)", text, re.S).group(1).replace("+", " ")
    values = [spice_number(item) for item in body.split(",")]
    return values[0::2], values[1::2]


def test_steps_follow_the_schedule():
    times, peaks = step_knots()
    assert len(times) == 2 * COMPRESSION_STEPS
    # Each level holds from its change, 2 ns of ramp after the step edge, to the next edge.
    for index in range(COMPRESSION_STEPS):
        start = 0.0 if index == 0 else FIRST + index * STEP + 2e-9
        assert times[2 * index] == pytest.approx(start, abs=1e-15)
        assert times[2 * index + 1] == pytest.approx(FIRST + (index + 1) * STEP, abs=1e-15)
        assert peaks[2 * index] == peaks[2 * index + 1]
    assert peaks[0::2] == STEP_PEAKS
    assert 2e-9 < SETTLE


def parameters(file_name):
    """Values of every .param line of a bench file, in order."""
    text = (ROOT / "bench" / file_name).read_text()
    return re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)


@pytest.mark.parametrize("deck, sources, name, ratio", [
    ("compression.sp", "mixer.inc", "lo_frequency", 1),
    ("starvation.sp", "mixer.inc", "lo_frequency", 1),
    ("iq_compression.sp", "iq_pair.inc", "lo2_frequency", 2),
])
def test_decks_set_the_stepped_lo(deck, sources, name, ratio):
    values = [spice_number(value) for key, value in parameters(deck) if key == name]
    assert values == [ratio * LO_FREQUENCY]
    # The last .param wins, so the deck's must follow the sources' include.
    text = (ROOT / "bench" / deck).read_text()
    assert text.index(f".include bench/{sources}") < text.index(f".param {name}")


def test_sources_keep_the_datasheet_lo():
    values = [spice_number(value) for key, value in parameters("sources.inc") if key == "lo_frequency"]
    assert values == [866.5e6]


def test_decks_stop_after_their_steps():
    assert stop_time("compression.sp") == pytest.approx(FIRST + COMPRESSION_STEPS * STEP, abs=1e-15)
    assert stop_time("starvation.sp") == pytest.approx(FIRST + STARVATION_STEPS * STEP, abs=1e-15)
    assert stop_time("iq_compression.sp") == pytest.approx(FIRST + COMPRESSION_STEPS * STEP, abs=1e-15)
