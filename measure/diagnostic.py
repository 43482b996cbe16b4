# ============================================================================
# diagnostic.py        branch currents and saturation margins of the schematic
# ============================================================================

import numpy

from measure import LO_FREQUENCY, RF_FREQUENCY, MeasureError, signoff
from measure.spectrum import tone, trace, whole_periods, window

# One whole IF period after the settle
# The least margins under RF fall at the RF peaks within an IF beat, so the
# window holds a whole beat. The LO buffer pair's margin settles last, within
# 1.2 mV of its long-run value by 0.3 us at every corner of the margins.
START = 0.3e-6
END = 0.8e-6
FILE_NAME = "diagnostic.txt"

# Margins read over the whole window, by name prefix
WINDOW_MARGINS = {"tail": ["tail_m"], "pair": ["pair_p_m", "pair_n_m"], "bleed": ["bleed_p_m", "bleed_n_m"],
                  "sink": ["sink_p_m", "sink_n_m"], "lo_tail": ["lo_tail_m"]}

# Margins read at the crossings of a drive, since a switch may enter triode at its peak
CROSSING_MARGINS = {"quad": (["quad_1_m", "quad_2_m", "quad_3_m", "quad_4_m"], "lo_quad"),
                    "lo_pair": (["lo_pair_p_m", "lo_pair_n_m"], "lo_buffer")}

CURRENTS = {"tail_ma": ["tail_i"], "bleed_ma": ["bleed_p_i", "bleed_n_i"], "quad_half_ma": ["quad_p_i", "quad_n_i"]}


def _inside(time, signal, start, end):
    """Points of the window with both ends interpolated."""
    time, signal = trace(time, signal)
    first, last = window(time, start, end - start)
    inside = (time > first) & (time < last)
    points = numpy.concatenate(([first], time[inside], [last]))
    values = numpy.concatenate(([numpy.interp(first, time, signal)], signal[inside],
                                [numpy.interp(last, time, signal)]))
    return points, values


def mean(time, signal, start=START, end=END):
    """Time average over the window, trapezoidal."""
    points, values = _inside(time, signal, start, end)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)) / (points[-1] - points[0]))


def least(time, signal, start=START, end=END):
    """Least value over the window, ends included."""
    return float(_inside(time, signal, start, end)[1].min())


def least_at_crossings(time, signal, drive, start=START, end=END):
    """Least of the signal at the instants where the drive crosses zero in the window."""
    points, values = _inside(time, signal, start, end)
    _, drives = _inside(time, drive, start, end)
    change = numpy.flatnonzero((drives[:-1] < 0) != (drives[1:] < 0))
    if len(change) == 0:
        raise MeasureError("the drive does not cross zero in the window")
    fraction = drives[change] / (drives[change] - drives[change + 1])
    at = values[change] + fraction * (values[change + 1] - values[change])
    return float(at.min())


def driven_share(time, driven, grounded, tail, start=START, end=END):
    """The driven half's part of the pair's differential RF current."""
    # equal degeneration resistors, so their drops stand for the currents
    periods = whole_periods(end - start, RF_FREQUENCY)
    driven = tone(time, numpy.asarray(driven) - tail, RF_FREQUENCY, start, periods)
    grounded = tone(time, numpy.asarray(grounded) - tail, RF_FREQUENCY, start, periods)
    if driven == grounded:
        raise MeasureError("no differential RF current in the pair")
    return abs(driven) / abs(driven - grounded)


def lo_peak(time, drive, start=START, end=END):
    """Peak LO at one quad gate, half the differential fundamental."""
    return abs(tone(time, drive, LO_FREQUENCY, start, whole_periods(end - start, LO_FREQUENCY))) / 2


def figures():
    """Currents in mA, the driven share, the LO at the quad and each margin in V."""
    names = ["time", "v(vdd)", "v(xdut.out_p)", "v(xdut.out_n)", "v(xdut.vb_tail)", "v(xdut.vb_bleed)",
             "v(xdut.xcore.xgm.s_p)", "v(xdut.xcore.xgm.s_n)", "v(xdut.xcore.xgm.tail)"]
    names += [name for group in CURRENTS.values() for name in group]
    names += [name for group in WINDOW_MARGINS.values() for name in group]
    for group, drive in CROSSING_MARGINS.values():
        names += group + [drive]
    vectors = signoff.load(FILE_NAME, names)
    time = vectors["time"]

    rows = []
    for figure, group in CURRENTS.items():
        rows.append((figure, 1e3 * sum(mean(time, vectors[name]) for name in group) / len(group)))
    # load drop I_Q R_L, and R_L as that drop over the quad-half current (design review R25)
    drop = mean(time, numpy.asarray(vectors["v(vdd)"])
                - (numpy.asarray(vectors["v(xdut.out_p)"]) + numpy.asarray(vectors["v(xdut.out_n)"])) / 2)
    half = dict(rows)["quad_half_ma"] * 1e-3
    if half <= 0:
        raise MeasureError("no current in the quad")
    rows.append(("load_drop_v", drop))
    rows.append(("load_ohm", drop / half))
    # gate-source voltages of the two reference diodes, candidates for a held drop
    rows.append(("reference_vgs_v", mean(time, vectors["v(xdut.vb_tail)"])))
    bleed_vsg = numpy.asarray(vectors["v(vdd)"]) - numpy.asarray(vectors["v(xdut.vb_bleed)"])
    rows.append(("bleed_vsg_v", mean(time, bleed_vsg)))
    rows.append(("driven_share", driven_share(time, vectors["v(xdut.xcore.xgm.s_p)"],
                                              vectors["v(xdut.xcore.xgm.s_n)"], vectors["v(xdut.xcore.xgm.tail)"])))
    rows.append(("lo_peak_v", lo_peak(time, vectors["lo_quad"])))
    for figure, group in WINDOW_MARGINS.items():
        rows.append((f"margin_{figure}_v", min(least(time, vectors[name]) for name in group)))
    for figure, (group, drive) in CROSSING_MARGINS.items():
        rows.append((f"margin_{figure}_v", min(least_at_crossings(time, vectors[name], vectors[drive])
                                               for name in group)))
    return rows


if __name__ == "__main__":
    signoff.run("diagnostic", figures)
