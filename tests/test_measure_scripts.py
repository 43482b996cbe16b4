# ============================================================================
# test_measure_scripts.py    post scripts run on written wrdata files
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure.compression import FIRST, IF_FREQUENCY as STEPPED_IF, SETTLE, STEP
from measure.conversion import PERIODS, START

ROOT = Path(__file__).resolve().parent.parent
RF = 868.5e6
# The conversion bench's IF, half that of the stepped benches
IF = 2e6
NOMINAL = 1 / (RF * 50)


def dense(start, stop, seed):
    """Jittered time points at about 50 a RF period from start to stop."""
    count = int((stop - start) / NOMINAL * 1.2) + 10
    steps = NOMINAL * (1 + 0.6 * (numpy.random.default_rng(seed).random(count) - 0.5))
    time = start + numpy.cumsum(steps)
    return time[time < stop - NOMINAL / 2]


def write_table(path, columns):
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<15}" for name in names)
    numpy.savetxt(path, table, fmt="% .8e", header=" " + header, comments="")


def run(module, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    rows = [line.split(" = ") for line in stdout.splitlines()]
    assert all(len(row) == 2 for row in rows), stdout
    return [(name, float(value)) for name, value in rows]


# ----------------------------------------------------------------------------
# conversion
# ----------------------------------------------------------------------------

def test_conversion(tmp_path):
    stop = START + PERIODS / IF + 0.05e-6
    time = numpy.concatenate(([0.0], dense(START - 0.05e-6, stop, 11), [stop]))
    rf = 0.01 * numpy.cos(2 * math.pi * RF * time + 0.2)
    phase = 2 * math.pi * IF * time + 0.5
    output = 0.04 * numpy.cos(phase) + 0.0004 * numpy.cos(3 * phase) + 0.00012 * numpy.cos(2 * phase + 1)
    write_table(tmp_path / "conversion.txt", {
        "time": time, "v(if_p)": 1.6 + output / 2 + 0.02 * rf, "v(if_n)": 1.6 - output / 2 + 0.02 * rf, "v(rf)": rf})

    done = run("measure.conversion", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == ["cg_db", "if_hd_dbc"]
    assert found[0][1] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert found[1][1] == pytest.approx(-40.0, abs=0.01)


def test_conversion_deck_ends_with_the_window():
    lines = re.findall(r"(?m)^\s*tran\s+\S+\s+([0-9.]+)u\b", (ROOT / "bench" / "conversion.sp").read_text())
    assert len(lines) == 1
    assert float(lines[0]) * 1e-6 == pytest.approx(START + PERIODS / IF, abs=1e-15)


# ----------------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------------

LEVELS_DBM = [-30.0, -20.0, -10.0]
GAINS_DB = [12.0, 11.6, 10.5]
PIN_RATIO = 0.48


def test_compression(tmp_path):
    # Dense points in the read windows only, and a part of a fourth step.
    edges = [FIRST + (index + 1) * STEP for index in range(3)]
    windows = [dense(edge - STEP + SETTLE - 5e-9, edge, index) for index, edge in enumerate(edges)]
    time = numpy.union1d(numpy.concatenate(windows + [edges]), numpy.arange(0, FIRST + 3.5 * STEP, 10e-9))
    for edge in edges:
        time = time[(time == edge) | (abs(time - edge) > NOMINAL / 4)]
    index = numpy.clip(numpy.ceil((time - FIRST) / STEP).astype(int) - 1, 0, 2)

    source = numpy.sqrt(8 * 50 * 1e-3 * 10 ** (numpy.array(LEVELS_DBM) / 10))[index]
    output = source * PIN_RATIO * 10 ** (numpy.array(GAINS_DB) / 20)[index]
    carrier = numpy.cos(2 * math.pi * RF * time - 0.4)
    if_wave = numpy.cos(2 * math.pi * STEPPED_IF * time + 1.2)
    write_table(tmp_path / "compression.txt", {
        "time": time, "v(if_p)": 1.6 + output / 2 * if_wave, "v(if_n)": 1.6 - output / 2 * if_wave,
        "v(rf)": source * PIN_RATIO * carrier, "v(rf_source)": source * numpy.cos(2 * math.pi * RF * time - 0.3)})

    done = run("measure.compression", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = [("icp1db_dbm", -20 + 0.6 / 1.1 * 10)]
    for step in range(3):
        expected += [(f"level_{step}_dbm", LEVELS_DBM[step]), (f"gain_{step}_db", GAINS_DB[step])]
    assert [name for name, _ in found] == [name for name, _ in expected]
    assert [value for _, value in found] == pytest.approx([value for _, value in expected], abs=0.01)


def test_compression_one_step(tmp_path):
    time = numpy.concatenate(([0.0], dense(FIRST + SETTLE - 5e-9, FIRST + STEP, 5), [FIRST + STEP]))
    carrier = numpy.cos(2 * math.pi * RF * time)
    output = 0.1 * numpy.cos(2 * math.pi * STEPPED_IF * time)
    write_table(tmp_path / "compression.txt", {
        "time": time, "v(if_p)": output / 2, "v(if_n)": -output / 2, "v(rf)": 0.01 * carrier,
        "v(rf_source)": 0.02 * carrier})

    # One step is too few for a compression point.
    done = run("measure.compression", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "at least 3" in done.stderr


# ----------------------------------------------------------------------------
# missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("module", ["measure.conversion", "measure.compression"])
def test_missing_file(tmp_path, module):
    done = run(module, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert module.split(".")[1] + ".txt" in done.stderr


@pytest.mark.parametrize("module", ["measure.conversion", "measure.compression"])
def test_no_signoff_dir(module):
    done = run(module, None)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_vector(tmp_path):
    time = numpy.linspace(0, 2.5e-6, 101)
    write_table(tmp_path / "compression.txt", {
        "time": time, "v(if_p)": time, "v(if_n)": time, "v(rf)": time})
    done = run("measure.compression", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "v(rf_source)" in done.stderr
