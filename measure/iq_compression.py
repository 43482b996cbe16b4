# ============================================================================
# iq_compression.py    input 1 dB compression of each path of the pair
# ============================================================================

from measure import MeasureError, signoff
from measure.compression import compression_point, stepped_gains, whole_steps

FILE_NAME = "iq_compression.txt"
PATHS = {"i": ("v(if_ip)", "v(if_in)"), "q": ("v(if_qp)", "v(if_qn)")}


def figures():
    """Each path's compression point, the weaker one, and each step's gains."""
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

    levels_rows = [(f"level_{index}_dbm", levels[index]) for index in range(steps)]
    return [("icp1db_i_dbm", points["i"]), ("icp1db_q_dbm", points["q"]),
            ("icp1db_min_dbm", min(points.values()))] + levels_rows + rows


if __name__ == "__main__":
    signoff.run("iq_compression", figures)
