# ============================================================================
# conversion.py        conversion gain and IF harmonics of a transient
# ============================================================================

import math

from measure import IF_FREQUENCY, RF_FREQUENCY, MeasureError, signoff
from measure.spectrum import largest_harmonic_dbc, tone, whole_periods

START = 0.1e-6
PERIODS = 1
HARMONICS = 5
FILE_NAME = "conversion.txt"


def figures():
    """Conversion gain in dB and largest IF harmonic in dBc."""
    vectors = signoff.load(FILE_NAME, ["time", "v(if_p)", "v(if_n)", "v(rf)"])
    time = vectors["time"]
    output = vectors["v(if_p)"] - vectors["v(if_n)"]

    # gain over one window
    output_tone = tone(time, output, IF_FREQUENCY, START, PERIODS)
    input_periods = whole_periods(PERIODS / IF_FREQUENCY, RF_FREQUENCY)
    input_tone = tone(time, vectors["v(rf)"], RF_FREQUENCY, START, input_periods)
    if input_tone == 0 or output_tone == 0:
        raise MeasureError("no RF or no IF tone in the window")
    gain_db = 20 * math.log10(abs(output_tone) / abs(input_tone))

    distortion_dbc = largest_harmonic_dbc(time, output, IF_FREQUENCY, START, PERIODS, HARMONICS)
    return [("cg_db", gain_db), ("if_hd_dbc", distortion_dbc)]


if __name__ == "__main__":
    signoff.run("conversion", figures)
