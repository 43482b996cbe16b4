# ============================================================================
# test_measure_starvation.py    least quad-half current of each RF step
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import MeasureError
from measure.compression import FIRST, IF_FREQUENCY, STEP
from measure.starvation import least_currents

ROOT = Path(__file__).resolve().parent.parent
SCHEDULE = {"first": 0.05e-6, "step": 0.55e-6, "settle": 0.05e-6}
RF = 868.5e6


# ----------------------------------------------------------------------------
# least_currents
# ----------------------------------------------------------------------------

def quad_currents():
    first, step = SCHEDULE["first"], SCHEDULE["step"]
    time = numpy.linspace(0, first + 2 * step, 2301)
    # Deep dips while settling, which the read windows must leave out.
    knots = numpy.array([0.0, 0.03, 0.1, 0.35, 0.6, 0.625, 0.65, 0.9, 1.15]) * 1e-6
    left = numpy.interp(time, knots, numpy.array([2, 0.1, 2, 1.0, 2, 0.1, 2, 1.6, 2]) * 1e-3)
    right = numpy.interp(time, knots, numpy.array([2, 0.2, 2, 1.5, 2, 0.2, 2, 0.7, 2]) * 1e-3)
    return time, left, right


@pytest.mark.parametrize("swap", [False, True])
def test_least_currents_either_order(swap):
    time, left, right = quad_currents()
    currents = [right, left] if swap else [left, right]
    assert least_currents(time, currents, 2, **SCHEDULE) == pytest.approx([1.0e-3, 0.7e-3], abs=1e-9)


def test_least_currents_at_window_edge():
    time = numpy.linspace(0, 0.6e-6, 601)
    falling = 2e-3 - time * 1e3
    least = least_currents(time, [falling], 1, **SCHEDULE)
    assert least == pytest.approx([2e-3 - 0.6e-3], abs=1e-9)


def test_least_currents_refused():
    time, left, right = quad_currents()
    with pytest.raises(MeasureError):
        least_currents(time, [], 2, **SCHEDULE)
    with pytest.raises(MeasureError):
        least_currents(time, [left, right[:-1]], 2, **SCHEDULE)


# ----------------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------------

def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.starvation"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_run(folder, columns):
    """A wrdata table of two steps: -20 and -14 dBm, the n half dipping to 0.3 mA in the second."""
    time = numpy.arange(0, FIRST + 2 * STEP + 1e-12, 5e-12)
    emf = numpy.where(time < FIRST + STEP, 0.0632456, 0.126191)
    source = emf * numpy.sin(2 * math.pi * RF * time)
    rf = 0.5 * source
    output = 0.01 * numpy.sin(2 * math.pi * IF_FREQUENCY * time)
    quad_p = numpy.full_like(time, 0.85e-3)
    dip = (time > FIRST + STEP + 0.15e-6) & (time < FIRST + STEP + 0.16e-6)
    quad_n = numpy.where(dip, 0.3e-3, 0.8e-3)
    table = {"time": time, "v(if_p)": output / 2, "v(if_n)": -output / 2, "v(rf)": rf, "v(rf_source)": source,
             "quad_p_i": quad_p, "quad_n_i": quad_n}
    names = [name for name in table if name in columns]
    data = numpy.column_stack([table[name] for name in names])
    numpy.savetxt(folder / "starvation.txt", data, header=" ".join(names), comments="", fmt="%.12e")


def test_post_gives_levels_and_least_currents(tmp_path):
    write_run(tmp_path, ["time", "v(if_p)", "v(if_n)", "v(rf)", "v(rf_source)", "quad_p_i", "quad_n_i"])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert found["level_0_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert found["level_1_dbm"] == pytest.approx(-14.0, abs=0.01)
    assert found["quad_least_0_ma"] == pytest.approx(0.8, abs=1e-6)
    assert found["quad_least_1_ma"] == pytest.approx(0.3, abs=1e-6)


def test_post_fails_without_a_half(tmp_path):
    write_run(tmp_path, ["time", "v(if_p)", "v(if_n)", "v(rf)", "v(rf_source)", "quad_p_i"])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_without_file(tmp_path):
    assert run_post(tmp_path).returncode != 0
