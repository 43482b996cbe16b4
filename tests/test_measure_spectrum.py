# ============================================================================
# test_measure_spectrum.py    tones and harmonics on known signals
# ============================================================================

import math

import numpy
import pytest

from measure import MeasureError
from measure.spectrum import harmonics, largest_harmonic_dbc, tone

RF = 868.5e6


def jittered_grid(frequency, points_per_period, stop, seed=7):
    """Time points from 0 to past stop, steps varying by +-30 % around the nominal."""
    nominal = 1 / (frequency * points_per_period)
    count = int(stop / nominal * 1.2) + 10
    steps = nominal * (1 + 0.6 * (numpy.random.default_rng(seed).random(count) - 0.5))
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


# ----------------------------------------------------------------------------
# tone
# ----------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    time = jittered_grid(RF, 60, 40 / RF)
    amplitude, phase = 0.37, 0.8
    # DC and a second harmonic must vanish over whole periods.
    signal = 0.9 + amplitude * numpy.cos(2 * math.pi * RF * time + phase) \
        + 0.2 * numpy.cos(4 * math.pi * RF * time - 1.1)
    found = tone(time, signal, RF, 3.3 / RF, 30)
    assert abs(found) == pytest.approx(amplitude, abs=1e-3)
    assert numpy.angle(found) == pytest.approx(phase, abs=1e-3)


def test_tone_negative_phase():
    time = jittered_grid(RF, 60, 40 / RF)
    signal = 2.5 * numpy.sin(2 * math.pi * RF * time)
    found = tone(time, signal, RF, 1.7 / RF, 25)
    assert abs(found) == pytest.approx(2.5, abs=1e-3)
    assert numpy.angle(found) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_tone_window_ends_on_step_edges():
    # A level that changes outside the window must not reach the result.
    time = jittered_grid(RF, 60, 40 / RF)
    inside = (time >= 10 / RF) & (time <= 20 / RF)
    amplitude = numpy.where(inside, 1.0, 3.0)
    signal = amplitude * numpy.cos(2 * math.pi * RF * time)
    assert abs(tone(time, signal, RF, 10 / RF, 10)) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("periods", [2.5, 3.0, 0, -2, True])
def test_tone_needs_whole_periods(periods):
    time = jittered_grid(RF, 60, 10 / RF)
    signal = numpy.cos(2 * math.pi * RF * time)
    with pytest.raises(MeasureError):
        tone(time, signal, RF, 1 / RF, periods)


def test_tone_needs_20_samples_a_period():
    time = jittered_grid(RF, 15, 10 / RF)
    signal = numpy.cos(2 * math.pi * RF * time)
    with pytest.raises(MeasureError, match="samples"):
        tone(time, signal, RF, 1 / RF, 5)


@pytest.mark.parametrize("start, periods", [(-1 / RF, 3), (8 / RF, 3)])
def test_tone_window_outside_data(start, periods):
    time = jittered_grid(RF, 60, 10 / RF)
    time = time[time <= 10 / RF]
    signal = numpy.cos(2 * math.pi * RF * time)
    with pytest.raises(MeasureError, match="outside"):
        tone(time, signal, RF, start, periods)


def test_tone_zero_frequency():
    time = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        tone(time, numpy.ones_like(time), 0.0, 0.0, 1)


def test_tone_mismatched_lengths():
    time = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        tone(time, numpy.ones(1000), 2e6, 0.0, 1)


# ----------------------------------------------------------------------------
# harmonics
# ----------------------------------------------------------------------------

FUNDAMENTAL = 10e6


def distorted(second, third):
    time = jittered_grid(FUNDAMENTAL, 1000, 4 / FUNDAMENTAL)
    phase = 2 * math.pi * FUNDAMENTAL * time
    signal = 0.5 + numpy.cos(phase + 0.4) + second * numpy.cos(2 * phase + 0.3) \
        + third * numpy.cos(3 * phase - 1.0)
    return time, signal


def test_harmonics_magnitudes():
    time, signal = distorted(0.1, 0.03)
    found = harmonics(time, signal, FUNDAMENTAL, 0.5 / FUNDAMENTAL, 2, 5)
    assert found == pytest.approx([1.0, 0.1, 0.03, 0.0, 0.0], abs=1e-4)


@pytest.mark.parametrize("second, third", [(0.1, 0.03), (0.03, 0.1)])
def test_largest_harmonic_either_order(second, third):
    time, signal = distorted(second, third)
    found = largest_harmonic_dbc(time, signal, FUNDAMENTAL, 0.5 / FUNDAMENTAL, 2)
    assert found == pytest.approx(-20.0, abs=0.01)


def test_largest_harmonic_fifth():
    time = jittered_grid(FUNDAMENTAL, 1000, 4 / FUNDAMENTAL)
    phase = 2 * math.pi * FUNDAMENTAL * time
    signal = 2 * numpy.cos(phase) + 0.02 * numpy.cos(5 * phase)
    found = largest_harmonic_dbc(time, signal, FUNDAMENTAL, 0.5 / FUNDAMENTAL, 2, count=5)
    assert found == pytest.approx(-40.0, abs=0.01)


def test_largest_harmonic_without_fundamental():
    time = numpy.linspace(0, 1e-6, 20001)
    with pytest.raises(MeasureError, match="fundamental"):
        largest_harmonic_dbc(time, numpy.zeros_like(time), FUNDAMENTAL, 0.0, 2)
