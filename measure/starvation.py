# ============================================================================
# starvation.py        least quad-half current at each RF level
# ============================================================================

import numpy

from measure import MeasureError, signoff
from measure.compression import FIRST, SETTLE, STEP, read_window, stepped_run
from measure.spectrum import trace, whole, window

FILE_NAME = "starvation.txt"
HALVES = ["quad_p_i", "quad_n_i"]


def least_currents(time, currents, steps, first=FIRST, step=STEP, settle=SETTLE):
    """Least of the given currents over each step's read window."""
    steps = whole(steps, "steps")
    if len(currents) == 0:
        raise MeasureError("no currents given")
    traces = [trace(time, current) for current in currents]
    time = traces[0][0]

    least = []
    for index in range(steps):
        start, end = read_window(index, first, step, settle)
        start, end = window(time, start, end - start)
        inside = (time >= start) & (time <= end)
        # The interpolated ends count too: a trace falling at the edge has its low there.
        values = [numpy.concatenate((signal[inside], numpy.interp([start, end], time, signal)))
                  for _, signal in traces]
        least.append(float(min(value.min() for value in values)))
    return least


def figures():
    """Each step's available level and the least current of either quad half."""
    vectors, steps, levels, _ = stepped_run(FILE_NAME, HALVES)
    least = least_currents(vectors["time"], [vectors[name] for name in HALVES], steps)

    rows = []
    for index in range(steps):
        rows += [(f"level_{index}_dbm", levels[index]), (f"quad_least_{index}_ma", least[index] * 1e3)]
    return rows


if __name__ == "__main__":
    signoff.run("starvation", figures)
