# ============================================================================
# spectrum.py          tones and harmonics over whole periods
# ============================================================================

import math
import numbers

import numpy

from measure import MeasureError

SAMPLES_PER_PERIOD = 20

# A window end may overrun the data by this fraction of the window. wrdata
# prints nine digits of time, so the last sample can fall just short of an
# end computed from the schedule.
END_SLACK = 1e-6


def trace(time, signal):
    """Time and signal as equal-length finite float arrays."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or len(time) < 2:
        raise MeasureError("time and signal must be 1-D arrays of one length, at least 2")
    if not (numpy.isfinite(time).all() and numpy.isfinite(signal).all()):
        raise MeasureError("time or signal holds a value that is not finite")
    if not (numpy.diff(time) > 0).all():
        raise MeasureError("time is not strictly increasing")
    return time, signal


def window(time, start, length):
    """Start and end of a window, clipped by the slack to the data."""
    if not (math.isfinite(start) and math.isfinite(length) and length > 0):
        raise MeasureError(f"bad window from {start} for {length}")
    end = start + length
    slack = END_SLACK * length
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s lies outside the data,"
                           f" {time[0]:.6g} to {time[-1]:.6g} s")
    return max(start, time[0]), min(end, time[-1])


def whole(value, what, least=1):
    """The value as an int, refused unless a whole number of at least least."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise MeasureError(f"{what} {value!r} must be a whole number of at least {least}")
    return int(value)


def whole_periods(length, frequency):
    """The largest whole number of periods of frequency within length."""
    # Round first, so a length of exactly N periods in floating point gives N.
    return int(math.floor(round(length * frequency, 9)))


def tone(time, signal, frequency, start, periods):
    """Complex peak amplitude at frequency over periods whole periods from start."""
    time, signal = trace(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz must be positive and finite")
    periods = whole(periods, "periods")
    length = periods / frequency
    first, last = window(time, start, length)

    # samples inside, ends interpolated
    inside = (time > first) & (time < last)
    count = int(numpy.count_nonzero((time >= first) & (time <= last)))
    if count < SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{count} samples over {periods} periods of {frequency:.6g} Hz,"
                           f" fewer than {SAMPLES_PER_PERIOD} a period")
    points = numpy.concatenate(([first], time[inside], [last]))
    values = numpy.concatenate(([numpy.interp(first, time, signal)], signal[inside],
                                [numpy.interp(last, time, signal)]))

    # trapezoidal correlation
    product = values * numpy.exp(-2j * math.pi * frequency * points)
    integral = numpy.sum(0.5 * (product[1:] + product[:-1]) * numpy.diff(points))
    return complex(2.0 / length * integral)


def harmonics(time, signal, fundamental, start, periods, count):
    """Magnitudes of harmonics 1 to count over one window of the fundamental."""
    count = whole(count, "harmonic count")
    periods = whole(periods, "periods")
    return [abs(tone(time, signal, order * fundamental, start, order * periods))
            for order in range(1, count + 1)]


def largest_harmonic_dbc(time, signal, fundamental, start, periods, count=5):
    """Largest of harmonics 2 to count relative to the fundamental, in dBc."""
    count = whole(count, "harmonic count", least=2)
    magnitudes = harmonics(time, signal, fundamental, start, periods, count)
    if magnitudes[0] == 0:
        raise MeasureError("the fundamental is zero")
    largest = max(magnitudes[1:])
    if largest == 0:
        return -math.inf
    return 20 * math.log10(largest / magnitudes[0])
