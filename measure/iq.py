# ============================================================================
# iq.py                gains, imbalance and image rejection of the pair
# ============================================================================
# The output is the complex signal I + jQ, with I = v(if_ip) - v(if_in) and
# Q = v(if_qp) - v(if_qn). For complex amplitudes I_c and Q_c at f_IF, with
# x(t) = Re(X_c exp(j 2 pi f t)), the part of I + jQ turning at +f_IF is
# (I_c + j Q_c) / 2 and the part at -f_IF is (conj(I_c) + j conj(Q_c)) / 2.
# The image rejection is the first over the second, so it reads negative
# when the sign is swapped. The ideal phase is Q lagging I by 90 degrees, the
# pair's sign for an RF above the LO, so a tone below the LO reads a phase
# error near 180 degrees.

import cmath
import math

from measure import MeasureError, signoff
from measure.spectrum import tone, whole_periods

LOG_NAME = "run.log"
OUTPUTS = ["v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(rf)"]
DIVIDER = ["v(xdut.lo_ip)", "v(xdut.lo_in)", "v(xdut.lo_sp)", "v(xdut.lo_sn)"]

# The LO buffer holds every row of the mixer from 0.44 V differential peak at
# its input (the plan, section 7.3). A divider below it in any LO period of
# the span checked has not started, or does not drive, and its sample gives
# no figure.
DIVIDER_LEAST = 0.44


def frequencies():
    """RF, LO and IF frequency in Hz, from the deck's printed figures."""
    # ngspice prints a .meas result to six digits, so a deck's tones must be
    # exact in six, or the IF window misses whole periods by the rounding.
    printed = signoff.printed(LOG_NAME, ["rf_frequency_hz", "lo_frequency_hz"])
    rf, lo = printed["rf_frequency_hz"], printed["lo_frequency_hz"]
    if rf <= 0 or lo <= 0:
        raise MeasureError(f"RF {rf:.6g} Hz and LO {lo:.6g} Hz must be positive")
    if_frequency = abs(rf - lo)
    if if_frequency < 1e-6 * lo:
        raise MeasureError(f"RF {rf:.6g} Hz and LO {lo:.6g} Hz give no IF")
    return rf, lo, if_frequency


def quadrature(i_tone, q_tone):
    """Gain imbalance in dB, phase error in degrees, image rejection in dB and sign."""
    if i_tone == 0 or q_tone == 0:
        raise MeasureError("no IF tone on the I or the Q path")
    wanted = abs(i_tone + 1j * q_tone) / 2
    image = abs(i_tone.conjugate() + 1j * q_tone.conjugate()) / 2
    if wanted == image:
        raise MeasureError("the wanted and image parts are equal, so no sign can be read")
    if image == 0:
        raise MeasureError("no image part, so no finite image rejection")
    if wanted == 0:
        raise MeasureError("no wanted part, so no finite image rejection")

    # Q against I less the ideal lag, wrapped
    gain_imbalance_db = 20 * math.log10(abs(q_tone) / abs(i_tone))
    phase = math.degrees(cmath.phase(q_tone / i_tone)) + 90.0
    phase_error_deg = (phase + 180.0) % 360.0 - 180.0

    image_rejection_db = 20 * math.log10(wanted / image)
    sign = 1 if wanted > image else -1
    return gain_imbalance_db, phase_error_deg, image_rejection_db, sign


def divider_swing(time, vectors, lo, first, last):
    """Least differential peak of the master and of the slave over each LO period."""
    master = vectors["v(xdut.lo_ip)"] - vectors["v(xdut.lo_in)"]
    slave = vectors["v(xdut.lo_sp)"] - vectors["v(xdut.lo_sn)"]
    count = whole_periods(last - first, lo)
    if count < 1:
        raise MeasureError(f"no whole LO period from {first:.6g} to {last:.6g} s")
    starts = [first + index / lo for index in range(count)]
    return (min(abs(tone(time, master, lo, at, 1)) for at in starts),
            min(abs(tone(time, slave, lo, at, 1)) for at in starts))


def figures(file_name, start, periods, divider_from=None):
    """Figures of the pair over periods whole IF periods from start.

    With divider_from, the divider must swing in every LO period from then
    to the window's end, and its least swings are figures too.
    """
    rf, lo, if_frequency = frequencies()
    names = OUTPUTS + (DIVIDER if divider_from is not None else [])
    vectors = signoff.load(file_name, names)
    time = vectors["time"]
    length = periods / if_frequency

    # divider running
    results = []
    if divider_from is not None:
        if divider_from > start:
            raise MeasureError(f"divider checked from {divider_from:.6g} s, after the window's start")
        master, slave = divider_swing(time, vectors, lo, divider_from, start + length)
        if min(master, slave) < DIVIDER_LEAST:
            raise MeasureError(f"divider down to {master:.3g} V (master) and {slave:.3g} V (slave)"
                               f" differential peak in an LO period from {divider_from:.6g} s,"
                               f" below {DIVIDER_LEAST} V: it has not started or does not drive")
        results = [("divider_master_v", master), ("divider_slave_v", slave)]

    # IF tones and RF tone
    i_tone = tone(time, vectors["v(if_ip)"] - vectors["v(if_in)"], if_frequency, start, periods)
    q_tone = tone(time, vectors["v(if_qp)"] - vectors["v(if_qn)"], if_frequency, start, periods)
    rf_tone = tone(time, vectors["v(rf)"], rf, start, whole_periods(length, rf))
    if rf_tone == 0:
        raise MeasureError("no RF tone in the window")
    gain_imbalance_db, phase_error_deg, image_rejection_db, sign = quadrature(i_tone, q_tone)

    # gains
    cg_i_db = 20 * math.log10(abs(i_tone) / abs(rf_tone))
    cg_q_db = 20 * math.log10(abs(q_tone) / abs(rf_tone))
    return [("cg_i_db", cg_i_db), ("cg_q_db", cg_q_db), ("cg_min_db", min(cg_i_db, cg_q_db)),
            ("gain_imbalance_db", gain_imbalance_db), ("phase_error_deg", phase_error_deg),
            ("image_rejection_db", image_rejection_db), ("sign", sign)] + results
