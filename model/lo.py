# ============================================================================
# lo.py                the LO at the quad gates as a periodic waveform
# ============================================================================

import math
from dataclasses import dataclass

import numpy

from model import LO_FREQUENCY, ModelError

# LO harmonics kept in the periodic LO waveform
LO_HARMONICS = 15


@dataclass(frozen=True)
class Periodic:
    """A waveform of the LO period as its Fourier coefficients, c_0 to c_K."""
    coefficients: numpy.ndarray

    def __call__(self, time):
        orders = numpy.arange(len(self.coefficients))
        phases = numpy.exp(2j * math.pi * LO_FREQUENCY * numpy.outer(time, orders))
        return (phases @ self.coefficients).real

    def derivative(self, time):
        orders = numpy.arange(len(self.coefficients))
        factors = 2j * math.pi * LO_FREQUENCY * orders * self.coefficients
        phases = numpy.exp(2j * math.pi * LO_FREQUENCY * numpy.outer(time, orders))
        return (phases @ factors).real


def periodic(time, signal, start, periods, harmonics=LO_HARMONICS):
    """Fourier coefficients of a signal over whole LO periods from start."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    end = start + periods / LO_FREQUENCY
    inside = (time > start) & (time < end)
    if inside.sum() < 20 * periods or time[0] > start or time[-1] < end * (1 - 1e-9):
        raise ModelError("too few samples for the LO waveform")

    # samples inside, ends interpolated
    points = numpy.concatenate(([start], time[inside], [min(end, time[-1])]))
    values = numpy.interp(points, time, signal)
    coefficients = []
    for order in range(harmonics + 1):
        product = values * numpy.exp(-2j * math.pi * order * LO_FREQUENCY * points)
        integral = numpy.sum(0.5 * (product[1:] + product[:-1]) * numpy.diff(points))
        scale = 1 if order == 0 else 2
        coefficients.append(scale * integral / (end - start))
    return Periodic(numpy.array(coefficients))
