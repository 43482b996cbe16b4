# ============================================================================
# test_measure_divider.py    start-up, swing and quadrature of the divider
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import MeasureError
from measure.divider import NEVER_NS, SETTLED_PERIODS, divider_figures, wrapped

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "divider"
LO = 866.5e6
PERIOD = 1 / LO
COMMON = 2.84


# ----------------------------------------------------------------------------
# Known rings
# ----------------------------------------------------------------------------

def ring(periods=52, start=10, swing_i=0.8, swing_q=0.8, lead=90.0, samples=64):
    """Time and the four outputs of a ring that jumps from the seed to full swing at period start.

    The I input is m_p - m_n and the Q input s_n - s_p, and Q leads I by lead degrees.
    """
    time = jittered(periods, samples)
    running = time >= start * PERIOD
    angle = 2 * math.pi * LO * time
    in_phase = numpy.where(running, swing_i, 0.5e-3) * numpy.cos(angle)
    quadrature = numpy.where(running, swing_q, 0.5e-3) * numpy.cos(angle + math.radians(lead))
    return time, in_phase, quadrature


def jittered(periods, samples):
    """Time points about samples a period, jittered as a simulator's steps, from zero to the run's end."""
    step = PERIOD / samples
    inner = numpy.arange(1, periods * samples) * step
    inner += 0.3 * step * (numpy.random.default_rng(7).random(len(inner)) - 0.5)
    return numpy.concatenate(([0.0], inner, [periods * PERIOD]))


def outputs(time, in_phase, quadrature):
    """m_p, m_n, s_p, s_n about a common mode."""
    return (COMMON + in_phase / 2, COMMON - in_phase / 2, COMMON - quadrature / 2, COMMON + quadrature / 2)


def measured(time, in_phase, quadrature):
    return dict(divider_figures(time, *outputs(time, in_phase, quadrature), LO))


@pytest.mark.parametrize("start", [10, 25])
def test_start_at_known_period(start):
    found = measured(*ring(start=start))
    assert found["startup_ns"] == pytest.approx((start + 1) * PERIOD * 1e9, rel=1e-9)
    assert found["lo_swing_min_v"] == pytest.approx(0.8, rel=1e-3)
    assert found["quadrature_error_deg"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("swing_i, swing_q", [(0.8, 0.4), (0.4, 0.8)])
def test_least_swing_either_order(swing_i, swing_q):
    found = measured(*ring(swing_i=swing_i, swing_q=swing_q))
    assert found["lo_swing_min_v"] == pytest.approx(0.4, rel=1e-3)
    assert found["lo_swing_i_v"] == pytest.approx(swing_i, rel=1e-3)
    assert found["lo_swing_q_v"] == pytest.approx(swing_q, rel=1e-3)


@pytest.mark.parametrize("which", ["master", "slave"])
def test_swing_halved_after_start_moves_the_start(which):
    time, in_phase, quadrature = ring(start=5)
    late = time >= 30 * PERIOD
    if which == "master":
        in_phase = numpy.where(late, in_phase / 2, in_phase)
    else:
        quadrature = numpy.where(late, quadrature / 2, quadrature)
    found = measured(time, in_phase, quadrature)
    assert found["startup_ns"] == pytest.approx(31 * PERIOD * 1e9, rel=1e-9)
    assert found["lo_swing_min_v"] == pytest.approx(0.4, rel=1e-3)


def test_quadrature_error_signed():
    assert measured(*ring(lead=93.0))["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert measured(*ring(lead=87.0))["quadrature_error_deg"] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("lead", [-90.0, 96.0, 84.0])
def test_out_of_quadrature_refused(lead):
    with pytest.raises(MeasureError, match="neither started"):
        measured(*ring(lead=lead))


def test_swapped_outputs_of_slave_refused():
    time, in_phase, quadrature = ring()
    with pytest.raises(MeasureError, match="-90 degrees"):
        measured(time, in_phase, -quadrature)


def test_seed_dying_away_never_starts():
    time, in_phase, quadrature = ring(start=100)
    decay = numpy.exp(-time / (5 * PERIOD))
    found = measured(time, in_phase * decay, quadrature * decay)
    assert found["startup_ns"] == NEVER_NS
    assert "quadrature_error_deg" not in found


def test_latched_still_never_starts():
    time = jittered(52, 64)
    ripple = 0.1 * numpy.cos(2 * math.pi * 2 * LO * time)
    found = measured(time, 0.9 + ripple, -0.9 + ripple)
    assert found["startup_ns"] == NEVER_NS
    assert found["lo_swing_min_v"] == pytest.approx(0.1, rel=1e-3)


def test_short_or_late_run_refused():
    time, in_phase, quadrature = ring(periods=15, start=2)
    with pytest.raises(MeasureError, match="too few"):
        measured(time, in_phase, quadrature)
    time, in_phase, quadrature = ring()
    with pytest.raises(MeasureError, match="not at the seed"):
        divider_figures(time + 1e-9, *outputs(time, in_phase, quadrature), LO)


def test_deck_run_holds_the_settled_window():
    deck = (ROOT / "bench" / "divider.sp").read_text()
    counts = re.findall(r"(?m)^\.param\s+run_periods\s*=\s*(\d+)\s*$", deck)
    assert len(counts) == 1
    assert int(counts[0]) >= SETTLED_PERIODS + 20
    assert re.search(r"(?m)^\.tran\s+\S+\s+\{run_periods \* 2 / lo2_frequency\}", deck)


def test_wrapped():
    assert wrapped(270.0) == pytest.approx(-90.0)
    assert wrapped(-180.0) == pytest.approx(180.0)
    assert wrapped(-540.0) == pytest.approx(180.0)


# ----------------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------------

def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.divider"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_run(folder, time, in_phase, quadrature, log="run.log"):
    columns = [time, *outputs(time, in_phase, quadrature)]
    numpy.savetxt(folder / "divider.txt", numpy.column_stack(columns), fmt="%.10e",
                  header="time v(lo_ip) v(lo_in) v(lo_sp) v(lo_sn)", comments="")
    shutil.copy(CASES / log, folder / "run.log")


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_post_prints_figures(tmp_path):
    write_run(tmp_path, *ring(start=3))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    assert found["startup_ns"] == pytest.approx(4 * PERIOD * 1e9, rel=1e-6)
    assert found["lo_swing_min_v"] == pytest.approx(0.8, rel=1e-3)


def test_post_prints_never_for_a_ring_at_rest(tmp_path):
    time, in_phase, quadrature = ring(start=100)
    write_run(tmp_path, time, in_phase * 1e-3, quadrature * 1e-3)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done)["startup_ns"] == NEVER_NS


def test_post_fails_without_file(tmp_path):
    shutil.copy(CASES / "run.log", tmp_path / "run.log")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "divider.txt")
    shutil.copy(CASES / "run.log", tmp_path / "run.log")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_without_frequency(tmp_path):
    write_run(tmp_path, *ring(), log="no_frequency.log")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_on_swapped_sign(tmp_path):
    time, in_phase, quadrature = ring()
    write_run(tmp_path, time, in_phase, -quadrature)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
