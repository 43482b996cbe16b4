# ============================================================================
# test_measure_noise_bench.py    noise bench files and its post script
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError, noise, signoff

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# printed values
# ----------------------------------------------------------------------------

def test_printed_reads_each_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    values = signoff.printed("run_good.log", ["held_gain", "transimpedance_if"])
    assert values == {"held_gain": 0.6, "transimpedance_if": 2400.0}


@pytest.mark.parametrize("log", ["run_missing.log", "run_twice.log", "run_word.log", "no_such.log"])
def test_printed_refuses_bad_logs(monkeypatch, log):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(MeasureError):
        signoff.printed(log, noise.PRINTED)


# ----------------------------------------------------------------------------
# device contributions
# ----------------------------------------------------------------------------

def test_contributions_keep_device_totals():
    totals, printed = noise.contributions(CASES / "if_good.txt")
    assert printed == pytest.approx(13e-9)
    assert sorted(totals) == ["onoise_n.xcore.xgm.xrgp.nr1", "onoise_n.xcore.xquad.xrl1.nr1",
                              "onoise_n.xifbuf.xm1.nsg13_hv_nmos", "onoise_rrf"]


def test_selected_density_sums_chosen_devices():
    # 3 and 4 nV/sqrt(Hz) chosen, 12 left out
    chosen = ["xcore.xquad.xrl1", "xifbuf.xm1"]
    assert noise.selected_density(CASES / "if_good.txt", chosen) == pytest.approx(5e-9)
    assert noise.selected_density(CASES / "if_good.txt", ["xcore.xgm.xrgp"]) == pytest.approx(12e-9)


@pytest.mark.parametrize("case", ["if_incomplete.txt", "if_nan.txt", "if_no_total.txt", "if_garbled.txt", "no_such.txt"])
def test_selected_density_refuses_bad_files(case):
    with pytest.raises(MeasureError):
        noise.selected_density(CASES / case, ["xcore.xquad.xrl1", "xifbuf.xm1"])


# ----------------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------------

def run(folder, temperature="27"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temperature}
    return subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def bench_folder(tmp_path, log="run_good.log", if_file=None):
    """A run folder of the noise deck on the project's own netlists."""
    shutil.copy(CASES / log, tmp_path / "run.log")
    shutil.copy(CASES / "if_good.txt", tmp_path / "noise_rf.txt")

    # the deck with its cells beside it, as signoff lays them out
    cells = [path.read_text() for path in sorted((ROOT / "netlist").glob("*.spice"))]
    (tmp_path / "cells.spice").write_text("\n".join(cells))
    deck = [line for line in (ROOT / "bench" / "noise.sp").read_text().splitlines()
            if not line.lower().startswith(".include")]
    deck.insert(1, ".include cells.spice")
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")

    # 1 nV/sqrt(Hz) from each IF-side device, 12 nV/sqrt(Hz) from the gate bias
    if if_file is not None:
        shutil.copy(CASES / if_file, tmp_path / "noise_if.txt")
        return tmp_path
    devices = noise.if_devices(str(tmp_path / "run.sp"), str(ROOT / "netlist" / "*.spice"))
    lines = [f"onoise_n.{device}.nsg13_hv_nmos = 1e-9" for device in devices]
    lines += ["onoise_n.xcore.xgm.xrgp.nr1 = 12e-9", f"onoise_spectrum = {math.sqrt(len(devices) + 144) * 1e-9}"]
    (tmp_path / "noise_if.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_bench_finds_ten_if_devices(tmp_path):
    # four quad switches, two loads, two followers and two sinks
    bench_folder(tmp_path)
    assert len((tmp_path / "noise_if.txt").read_text().splitlines()) == 12


def test_post_gives_known_noise_figure(tmp_path):
    done = run(bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())

    # held factor, IF-side factor and the switching loss worked by hand
    source = 4 * BOLTZMANN * 300.15 * 50
    reference = 4 * BOLTZMANN * 290 * 50
    held = 1 + (2.9e-9 ** 2 - source) / reference
    gain = 2 / math.pi * 0.6 * 2400 / 180
    expected = 10 * math.log10(math.pi ** 2 / 4 * held + 10e-18 / (gain ** 2 * reference))
    assert float(found["nf_ssb_db"]) == pytest.approx(expected, abs=1e-3)
    assert float(found["nf_held_db"]) == pytest.approx(10 * math.log10(held), abs=1e-3)
    assert float(found["noise_gain_db"]) == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_post_fails_on_missing_value(tmp_path):
    done = run(bench_folder(tmp_path, log="run_missing.log"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_on_incomplete_contributions(tmp_path):
    assert run(bench_folder(tmp_path, if_file="if_incomplete.txt")).returncode != 0


def test_post_fails_without_temperature(tmp_path):
    assert run(bench_folder(tmp_path), temperature="warm").returncode != 0
