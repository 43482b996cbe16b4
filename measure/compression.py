# ============================================================================
# compression.py       input compression from a stepped-level transient
# ============================================================================

import math

import numpy

from measure import RF_FREQUENCY, MeasureError, signoff
from measure.spectrum import tone, trace, whole, whole_periods

# LO and IF of the stepped benches
# Their decks set the LO 2 MHz below the other benches' for a 4 MHz IF, so
# that one IF period reads a level in 0.25 us.
LO_FREQUENCY = 864.5e6
IF_FREQUENCY = RF_FREQUENCY - LO_FREQUENCY

# step schedule, seconds
FIRST = 0.12e-6
STEP = 0.28e-6
SETTLE = 0.03e-6

SOURCE_OHM = 50.0
FILE_NAME = "compression.txt"


def compression_point(levels_dbm, gains_db):
    """Input level where the gain first falls 1 dB below the gain at the lowest level."""
    levels = numpy.asarray(levels_dbm, dtype=float)
    gains = numpy.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or gains.shape != levels.shape:
        raise MeasureError("levels and gains must be 1-D and of one length")
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels, at least 3 needed")
    if not (numpy.isfinite(levels).all() and numpy.isfinite(gains).all()):
        raise MeasureError("a level or gain is not finite")
    if not (numpy.diff(levels) > 0).all():
        raise MeasureError("levels are not strictly increasing")

    # first level 1 dB down
    threshold = gains[0] - 1.0
    down = numpy.flatnonzero(gains <= threshold)
    if len(down) == 0:
        raise MeasureError(f"gain falls only {gains[0] - gains.min():.3g} dB up to"
                           f" {levels[-1]:.4g} dBm, so the 1 dB point is above the sweep")
    index = int(down[0])
    if index == 1:
        raise MeasureError(f"gain is already 1 dB down at {levels[1]:.4g} dBm, so the sweep starts too high")

    # interpolate from the last level above
    fraction = (threshold - gains[index - 1]) / (gains[index] - gains[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def read_window(step_index, first=FIRST, step=STEP, settle=SETTLE):
    """Start and end of the read window of one step."""
    start = first + step_index * step
    return start + settle, start + step


def whole_steps(time, first=FIRST, step=STEP):
    """Number of whole steps in a run that ends at time[-1]."""
    return max(0, int(math.floor(round((time[-1] - first) / step, 9))))


def stepped_gains(time, if_p, if_n, rf_pin, rf_source, steps, first=FIRST, step=STEP, settle=SETTLE,
                  if_frequency=IF_FREQUENCY, rf_frequency=RF_FREQUENCY):
    """Available source power in dBm and gain in dB of each step."""
    steps = whole(steps, "steps")
    length = step - settle
    if abs(length * if_frequency - 1) > 1e-9:
        raise MeasureError(f"read window {length:.6g} s is not one IF period")
    output = trace(time, if_p)[1] - trace(time, if_n)[1]
    input_periods = whole_periods(length, rf_frequency)

    levels, gains = [], []
    for index in range(steps):
        start, _ = read_window(index, first, step, settle)
        output_amplitude = abs(tone(time, output, if_frequency, start, 1))
        pin_amplitude = abs(tone(time, rf_pin, rf_frequency, start, input_periods))
        source_amplitude = abs(tone(time, rf_source, rf_frequency, start, input_periods))
        if output_amplitude == 0 or pin_amplitude == 0 or source_amplitude == 0:
            raise MeasureError(f"step {index} has no RF or no IF tone")

        # available power of the source
        watts = source_amplitude ** 2 / (8 * SOURCE_OHM)
        levels.append(10 * math.log10(watts / 1e-3))
        gains.append(20 * math.log10(output_amplitude / pin_amplitude))
    return levels, gains


def stepped_run(file_name, more=()):
    """Vectors, whole steps, levels and gains of a stepped-level run's table."""
    vectors = signoff.load(file_name, ["time", "v(if_p)", "v(if_n)", "v(rf)", "v(rf_source)", *more])
    time = vectors["time"]
    steps = whole_steps(time)
    if steps == 0:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the first step does")
    levels, gains = stepped_gains(time, vectors["v(if_p)"], vectors["v(if_n)"], vectors["v(rf)"],
                                  vectors["v(rf_source)"], steps)
    return vectors, steps, levels, gains


def figures():
    """Compression point, then each step's level and gain."""
    _, steps, levels, gains = stepped_run(FILE_NAME)

    rows = [("icp1db_dbm", compression_point(levels, gains))]
    for index in range(steps):
        rows += [(f"level_{index}_dbm", levels[index]), (f"gain_{index}_db", gains[index])]
    return rows


if __name__ == "__main__":
    signoff.run("compression", figures)
