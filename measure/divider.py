# ============================================================================
# divider.py           start-up, swing and quadrature of the divider
# ============================================================================
# Reads the divider bench's table. The master drives the I buffer and the
# slave, crossed, the Q buffer, so the I input is m_p - m_n and the Q input
# s_n - s_p. In a divider that works the Q input leads the I input by 90
# degrees.
#
# Periods are whole LO periods counted from time zero, where the seed is
# released, and the settled window is the run's last 20 of them. A latch's
# swing in a period is half its differential peak-to-peak there. The divider
# has started at the end of the first period from which every period to the
# end of the run holds three conditions: each latch's swing lies within 10 %
# of its mean over the settled window, that mean is at least 0.1 V (a hundred
# times the seed), and the Q input leads the I input by 90 degrees within 5
# degrees at the LO.
#
# A divider that has not started is at rest when each latch's LO tone over
# the settled window is below a tenth of the 1 mV seed: the seed has died
# away, or the ring has latched still, and a transient without noise keeps
# it so for ever. It never starts, and prints startup_ns = 1e6, a lower bound
# on a start that never comes, which fails the row. A divider that has
# neither started nor come to rest by the end of the run gives no figure,
# since the run is too short to judge it. The quadrature error of a divider
# that has not started is not printed.

import math

import numpy

from measure import MeasureError, signoff
from measure.spectrum import tone, trace, whole, whole_periods

FILE_NAME = "divider.txt"
LOG_NAME = "run.log"
VECTORS = ["time", "v(lo_ip)", "v(lo_in)", "v(lo_sp)", "v(lo_sn)"]

SETTLED_PERIODS = 20
FULL_SHARE = 0.1
RUNNING_SWING_V = 0.1
QUADRATURE_DEG = 5.0
SEED_V = 1e-3
REST_SHARE = 0.1
NEVER_NS = 1e6


def period_swings(time, signal, frequency, periods):
    """Half the peak-to-peak of the signal in each whole period from time zero."""
    time, signal = trace(time, signal)
    periods = whole(periods, "periods")
    edges = numpy.arange(periods + 1) / frequency
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{periods} periods from time zero overrun the data, {time[0]:.6g} to {time[-1]:.6g} s")
    at_edges = numpy.interp(edges, time, signal)
    slots = numpy.searchsorted(edges, time, side="right") - 1
    swings = []
    for period in range(periods):
        values = numpy.concatenate((signal[slots == period], at_edges[period:period + 2]))
        swings.append(0.5 * (values.max() - values.min()))
    return numpy.array(swings)


def wrapped(degrees):
    """An angle in degrees folded into (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded <= -180:
        folded += 360
    elif folded > 180:
        folded -= 360
    return folded


def lead_deg(time, in_phase, quadrature, frequency, start, periods):
    """Phase lead of quadrature over in_phase at frequency, in degrees, or nan without a tone."""
    first = tone(time, in_phase, frequency, start, periods)
    second = tone(time, quadrature, frequency, start, periods)
    if first == 0 or second == 0:
        return math.nan
    return wrapped(math.degrees(numpy.angle(second / first)))


def period_leads(time, in_phase, quadrature, frequency, periods):
    """Lead of quadrature over in_phase in each whole period from time zero."""
    return numpy.array([lead_deg(time, in_phase, quadrature, frequency, period / frequency, 1)
                        for period in range(whole(periods, "periods"))])


def startup_period(master_swings, slave_swings, leads, settled):
    """Index of the first period from which every period holds, or None."""
    settled = whole(settled, "settled periods")
    count = len(leads)
    if not (len(master_swings) == len(slave_swings) == count):
        raise MeasureError("unequal numbers of periods")
    if count < settled:
        raise MeasureError(f"{count} periods, fewer than the {settled} of the settled window")
    finals = [float(numpy.mean(swings[-settled:])) for swings in (master_swings, slave_swings)]
    if min(finals) < RUNNING_SWING_V:
        return None
    holding = numpy.ones(count, dtype=bool)
    for swings, final in zip((master_swings, slave_swings), finals):
        holding &= numpy.abs(swings - final) <= FULL_SHARE * final
    errors = numpy.array([abs(wrapped(lead - 90.0)) if math.isfinite(lead) else math.inf for lead in leads])
    holding &= errors <= QUADRATURE_DEG
    failing = numpy.flatnonzero(~holding)
    if len(failing) == 0:
        return 0
    if failing[-1] == count - 1:
        return None
    return int(failing[-1]) + 1


def at_rest(time, signals, frequency, periods):
    """Whether every signal's LO tone over the settled window is below a tenth of the seed."""
    start = (periods - SETTLED_PERIODS) / frequency
    return all(abs(tone(time, signal, frequency, start, SETTLED_PERIODS)) < REST_SHARE * SEED_V
               for signal in signals)


def divider_figures(time, master_p, master_n, slave_p, slave_n, frequency):
    """(name, value) pairs of the start-up, the swings and the quadrature error."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"LO frequency {frequency} Hz must be positive and finite")
    in_phase = numpy.asarray(master_p, dtype=float) - numpy.asarray(master_n, dtype=float)
    quadrature = numpy.asarray(slave_n, dtype=float) - numpy.asarray(slave_p, dtype=float)
    time, in_phase = trace(time, in_phase)
    time, quadrature = trace(time, quadrature)
    if abs(time[0]) > 1e-15:
        raise MeasureError(f"the run starts at {time[0]:.6g} s, not at the seed's release")
    periods = whole_periods(time[-1], frequency)
    if periods < SETTLED_PERIODS + 1:
        raise MeasureError(f"{periods} LO periods, too few for a settled window of {SETTLED_PERIODS}")

    # swing and lead of each period
    master_swings = period_swings(time, in_phase, frequency, periods)
    slave_swings = period_swings(time, quadrature, frequency, periods)
    leads = period_leads(time, in_phase, quadrature, frequency, periods)
    start = startup_period(master_swings, slave_swings, leads, SETTLED_PERIODS)
    if start is not None:
        startup_ns = (start + 1) / frequency * 1e9
    elif at_rest(time, (in_phase, quadrature), frequency, periods):
        startup_ns = NEVER_NS
    else:
        window = (periods - SETTLED_PERIODS) / frequency
        lead = lead_deg(time, in_phase, quadrature, frequency, window, SETTLED_PERIODS)
        raise MeasureError(f"the divider neither started nor came to rest in {periods} LO periods:"
                           f" last swings {master_swings[-1]:.4g} and {slave_swings[-1]:.4g} V,"
                           f" Q leads I by {lead:.4g} degrees over the settled window")

    # settled window
    swing_i = float(master_swings[-SETTLED_PERIODS:].min())
    swing_q = float(slave_swings[-SETTLED_PERIODS:].min())
    figures = [("startup_ns", startup_ns), ("lo_swing_min_v", min(swing_i, swing_q)),
               ("lo_swing_i_v", swing_i), ("lo_swing_q_v", swing_q)]
    if start is not None:
        window = (periods - SETTLED_PERIODS) / frequency
        lead = lead_deg(time, in_phase, quadrature, frequency, window, SETTLED_PERIODS)
        figures.append(("quadrature_error_deg", wrapped(lead - 90.0)))
    return figures


def figures():
    """Figures of one run of the divider bench."""
    vectors = signoff.load(FILE_NAME, VECTORS)
    frequency = signoff.printed(LOG_NAME, ["lo_frequency_hz"])["lo_frequency_hz"]
    return divider_figures(vectors["time"], vectors["v(lo_ip)"], vectors["v(lo_in)"], vectors["v(lo_sp)"],
                           vectors["v(lo_sn)"], frequency)


if __name__ == "__main__":
    signoff.run("divider", figures)
