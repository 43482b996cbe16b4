# ============================================================================
# iq_compression.py    input 1 dB compression of each path of the pair
# ============================================================================

from measure import MeasureError, signoff
from measure.compression import IF_FREQUENCY, compression_point, read_window, stepped_gains, whole_steps
from measure.iq import quadrature
from measure.spectrum import tone

FILE_NAME = "iq_compression.txt"
PATHS = {"i": ("v(if_ip)", "v(if_in)"), "q": ("v(if_qp)", "v(if_qn)")}


def figures():
    """Each path's compression point, the weaker one, the sign, and each step's gains."""
    names = [name for pair in PATHS.values() for name in pair]
    vectors = signoff.load(FILE_NAME, ["time", "v(rf)", "v(rf_source)", *names])
    time = vectors["time"]
    steps = whole_steps(time)
    if steps == 0:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the first step does")

    points, rows = {}, []
    for path, (positive, negative) in PATHS.items():
        levels, gains = stepped_gains(time, vectors[positive], vectors[negative], vectors["v(rf)"],
                                      vectors["v(rf_source)"], steps)
        points[path] = compression_point(levels, gains)
        rows += [(f"gain_{path}_{index}_db", gains[index]) for index in range(steps)]

    # sign of I + jQ over the first step's window
    start, _ = read_window(0)
    i_tone = tone(time, vectors["v(if_ip)"] - vectors["v(if_in)"], IF_FREQUENCY, start, 1)
    q_tone = tone(time, vectors["v(if_qp)"] - vectors["v(if_qn)"], IF_FREQUENCY, start, 1)
    sign = quadrature(i_tone, q_tone)[3]

    levels_rows = [(f"level_{index}_dbm", levels[index]) for index in range(steps)]
    return [("icp1db_i_dbm", points["i"]), ("icp1db_q_dbm", points["q"]),
            ("icp1db_min_dbm", min(points.values())), ("sign", sign)] + levels_rows + rows


if __name__ == "__main__":
    signoff.run("iq_compression", figures)
