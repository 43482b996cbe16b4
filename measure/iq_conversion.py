# ============================================================================
# iq_conversion.py     figures of the pair's conversion bench
# ============================================================================

from measure import iq, signoff

# one IF period after 0.1 us of the 0.6 us run, as the mixer's conversion bench
START = 0.1e-6
PERIODS = 1
FILE_NAME = "iq_conversion.txt"


def figures():
    """Each path's gain, the weaker, imbalance, image rejection and sign."""
    return iq.figures(FILE_NAME, START, PERIODS)


if __name__ == "__main__":
    signoff.run("iq_conversion", figures)
