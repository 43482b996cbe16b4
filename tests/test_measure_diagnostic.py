# ============================================================================
# test_measure_diagnostic.py    currents, margins and driven share
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import IF_FREQUENCY, MeasureError
from measure.diagnostic import END, START, driven_share, least, least_at_crossings, lo_peak, mean

ROOT = Path(__file__).resolve().parent.parent
RF = 868.5e6
LO = 866.5e6


def grid(stop=1.6e-6, step=20e-12):
    return numpy.arange(0, stop, step)


# ----------------------------------------------------------------------------
# window reductions
# ----------------------------------------------------------------------------

def test_mean_of_offset_sine():
    time = grid()
    signal = 3e-3 + 1e-3 * numpy.sin(2 * math.pi * 2e6 * time)
    assert mean(time, signal) == pytest.approx(3e-3, rel=1e-4)


def test_window_holds_an_if_period():
    assert END - START >= 1 / IF_FREQUENCY * (1 - 1e-9)


def test_mean_sees_only_the_window():
    time = grid()
    signal = numpy.where(time < START, 10.0, 2.0)
    assert mean(time, signal) == pytest.approx(2.0, abs=1e-3)


def test_least_at_window_end():
    time = grid()
    falling = 1.0 - time * 1e5
    # least at the end of the window, not at the end of the data
    assert least(time, falling) == pytest.approx(1.0 - END * 1e5, abs=1e-9)


def test_least_skips_settling():
    time = grid()
    signal = numpy.where(time < START - 0.1e-6, -1.0, 0.2 + 0.05 * numpy.cos(2 * math.pi * 2e6 * time))
    assert least(time, signal) == pytest.approx(0.15, abs=1e-4)


# ----------------------------------------------------------------------------
# margins at the crossings
# ----------------------------------------------------------------------------

def test_crossing_reads_the_crossing_not_the_peak():
    time = grid()
    drive = numpy.sin(2 * math.pi * LO * time)
    # deep at the drive's peaks, 0.3 V at its crossings
    margin = 0.3 - 0.5 * drive ** 2
    assert least_at_crossings(time, margin, drive) == pytest.approx(0.3, abs=3e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_crossing_least_of_unequal_devices(swap):
    time = grid()
    drive = numpy.sin(2 * math.pi * LO * time)
    slow = 0.4 + 0.1 * numpy.cos(2 * math.pi * 2e6 * time)
    fast = 0.35 + 0.0 * time
    pair = [fast, slow] if swap else [slow, fast]
    found = [least_at_crossings(time, margin, drive) for margin in pair]
    assert min(found) == pytest.approx(0.30, abs=2e-3)
    assert max(found) == pytest.approx(0.35, abs=1e-9)


def test_crossing_without_a_crossing():
    time = grid()
    with pytest.raises(MeasureError, match="cross"):
        least_at_crossings(time, 0.3 + 0 * time, 1.0 + 0 * time)


# ----------------------------------------------------------------------------
# driven share
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("driven, grounded, share", [(0.2, -0.1, 2 / 3), (0.1, -0.2, 1 / 3)])
def test_driven_share(driven, grounded, share):
    time = grid()
    rf = 0.01 * numpy.cos(2 * math.pi * RF * time + 0.3)
    tail = 0.3 + 0.05 * rf
    source_p = tail + 0.35 + driven * rf
    source_n = tail + 0.35 + grounded * rf
    assert driven_share(time, source_p, source_n, tail) == pytest.approx(share, abs=1e-3)


def test_driven_share_without_rf():
    time = grid()
    flat = 0.3 + 0 * time
    with pytest.raises(MeasureError, match="no differential"):
        driven_share(time, flat, flat, flat)


# ----------------------------------------------------------------------------
# LO at the quad
# ----------------------------------------------------------------------------

def test_lo_peak_is_half_the_difference():
    time = grid()
    drive = 1.1 * numpy.sin(2 * math.pi * LO * time + 0.4) + 0.2 * numpy.sin(2 * math.pi * 3 * LO * time)
    assert lo_peak(time, drive) == pytest.approx(0.55, abs=1e-3)


# ----------------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------------

def columns(stop=1.6e-6):
    time = grid(stop)
    drive = numpy.sin(2 * math.pi * LO * time)
    rf = 0.01 * numpy.cos(2 * math.pi * RF * time)
    wave = numpy.cos(2 * math.pi * 2e6 * time)
    tail = 0.35 + 0.0 * time
    return time, {
        "time": time, "v(vdd)": 3.0 + 0 * time, "v(xdut.out_p)": 1.85 + 0.2 * wave,
        "v(xdut.out_n)": 1.83 - 0.2 * wave, "v(xdut.vb_tail)": 0.84 + 0.01 * drive,
        "v(xdut.vb_bleed)": 1.3 + 0 * time,
        "v(xdut.xcore.xgm.s_p)": tail + 0.4 + 0.3 * rf, "v(xdut.xcore.xgm.s_n)": tail + 0.4 - 0.1 * rf,
        "v(xdut.xcore.xgm.tail)": tail,
        "tail_i": 3.0e-3 + 0 * time, "bleed_p_i": 0.70e-3 + 0 * time, "bleed_n_i": 0.66e-3 + 0 * time,
        "quad_p_i": 0.8e-3 + 0.1e-3 * wave, "quad_n_i": 0.84e-3 - 0.1e-3 * wave,
        "tail_m": 0.15 + 0.01 * wave, "pair_p_m": 0.20 + 0 * time, "pair_n_m": 0.25 + 0 * time,
        "quad_1_m": 0.5 - 0.6 * drive ** 2, "quad_2_m": 0.45 + 0 * time, "quad_3_m": 0.6 + 0 * time,
        "quad_4_m": 0.7 + 0 * time, "bleed_p_m": 1.1 + 0 * time, "bleed_n_m": 1.0 + 0 * time,
        "sink_p_m": 0.6 + 0 * time, "sink_n_m": 0.55 + 0 * time, "lo_tail_m": 0.3 + 0 * time,
        "lo_pair_p_m": 0.2 - 0.4 * drive ** 2, "lo_pair_n_m": 0.25 + 0 * time,
        "lo_quad": drive, "lo_buffer": -drive}


def write_table(path, table):
    names = list(table)
    numpy.savetxt(path, numpy.column_stack([table[name] for name in names]), fmt="% .10e",
                  header=" ".join(names), comments="")


def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.diagnostic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_figures(tmp_path):
    _, table = columns()
    write_table(tmp_path / "diagnostic.txt", table)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    expected = {"tail_ma": 3.0, "bleed_ma": 0.68, "quad_half_ma": 0.82, "driven_share": 0.75,
                "margin_tail_v": 0.14, "margin_pair_v": 0.20, "margin_bleed_v": 1.0, "margin_sink_v": 0.55,
                "margin_lo_tail_v": 0.3, "margin_quad_v": 0.45, "margin_lo_pair_v": 0.2, "lo_peak_v": 0.5,
                "load_drop_v": 1.16, "load_ohm": 1.16 / 0.82e-3, "reference_vgs_v": 0.84, "bleed_vsg_v": 1.7}
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert float(found[name]) == pytest.approx(value, abs=2e-3, rel=1e-3), name


@pytest.mark.parametrize("vector", ["lo_buffer", "v(xdut.out_n)"])
def test_script_missing_vector(tmp_path, vector):
    _, table = columns()
    del table[vector]
    write_table(tmp_path / "diagnostic.txt", table)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert vector in done.stderr


def test_script_run_ends_before_the_window(tmp_path):
    _, table = columns(stop=END - 0.1e-6)
    write_table(tmp_path / "diagnostic.txt", table)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "outside the data" in done.stderr


def test_script_missing_file(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "diagnostic.txt" in done.stderr


def test_script_garbled(tmp_path):
    _, table = columns()
    write_table(tmp_path / "diagnostic.txt", table)
    lines = (tmp_path / "diagnostic.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?", 1)
    (tmp_path / "diagnostic.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
