# ============================================================================
# iq_mismatch.py       figures of one mismatch sample of the pair
# ============================================================================

from measure import iq, signoff

# One IF period of the 17.33 MHz IF after 30 ns. Under mismatch the divider
# starts by itself within a few LO periods, and the imbalance settles within
# 20 ns of it (the note "Mismatch window of the I/Q pair", section 5), so the
# divider must swing from 10 ns on.
START = 30e-9
PERIODS = 1
DIVIDER_FROM = 10e-9
FILE_NAME = "iq_mismatch.txt"


def figures():
    """Image rejection, its gain and phase parts, sign, gains and divider swing."""
    return iq.figures(FILE_NAME, START, PERIODS, divider_from=DIVIDER_FROM)


if __name__ == "__main__":
    signoff.run("iq_mismatch", figures)
