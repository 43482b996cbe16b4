# ============================================================================
# test_model_lo.py     the LO as a periodic waveform
# ============================================================================

import math

import numpy
import pytest

from model import LO_FREQUENCY, ModelError, lo

OMEGA = 2 * math.pi * LO_FREQUENCY


def _sine(amplitude, common=1.9, sign=1):
    time = numpy.linspace(0, 20 / LO_FREQUENCY, 20 * 400 + 1)
    return lo.periodic(time, common + sign * amplitude * numpy.sin(OMEGA * time), 0, 20)


def test_periodic_sine_and_slope():
    wave = _sine(0.3)
    time = numpy.array([0.0, 0.1 / LO_FREQUENCY])
    assert wave(time) == pytest.approx(1.9 + 0.3 * numpy.sin(OMEGA * time), abs=1e-6)
    assert wave.derivative(time) == pytest.approx(0.3 * OMEGA * numpy.cos(OMEGA * time), rel=1e-4)


def test_short_record_fails():
    time = numpy.linspace(0, 2 / LO_FREQUENCY, 30)
    with pytest.raises(ModelError):
        lo.periodic(time, numpy.sin(OMEGA * time), 0, 2)
