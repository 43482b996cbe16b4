# ============================================================================
# test_compression_stretch_plot.py  trade table of the compression levers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(*arguments):
    return subprocess.run([sys.executable, "doc/compression_stretch_plot.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def model_run(folder, figures):
    """A run folder whose model bench printed figures, {corner: {name: value}}."""
    for corner, values in figures.items():
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


def test_table_and_plot(tmp_path):
    run = model_run(tmp_path / "model_shift", {
        "ss_cold": {"icp1db_dbm": -9.5, "transistor_cg_db": 15.1},
        "ff_cold": {"icp1db_dbm": -8.4},
        "ss_bcs_hot": {"transistor_cg_db": 10.9}})
    table = tmp_path / "trade.csv"
    done = script("table", str(table), f"shift:0.35 V:extracted:{run}")
    assert done.returncode == 0, done.stderr
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated")
    assert lines[2].split(",") == ["shift", "0.35 V", "extracted", "model_shift", "-9.500", "-8.400", "10.900", "nan"]
    png = tmp_path / "trade.png"
    done = script("plot", str(table), str(png))
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 1000


def test_table_refuses_a_figure_printed_twice(tmp_path):
    run = model_run(tmp_path / "model_twice", {"ss_cold": {"icp1db_dbm": -9.5}})
    log = run / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text() * 2)
    done = script("table", str(tmp_path / "trade.csv"), f"shift:0.35 V:extracted:{run}")
    assert done.returncode != 0
    assert "printed 2 times" in done.stderr


@pytest.mark.parametrize("point", ["shift:0.35 V:extracted", "shift:0.35 V:extracted:/no/such/folder"])
def test_table_refuses_a_garbled_point(tmp_path, point):
    done = script("table", str(tmp_path / "trade.csv"), point)
    assert done.returncode != 0
    assert not (tmp_path / "trade.csv").exists()


def test_plot_refuses_another_table(tmp_path):
    table = tmp_path / "other.csv"
    table.write_text("a,b\n1,2\n")
    done = script("plot", str(table), str(tmp_path / "trade.png"))
    assert done.returncode != 0


def test_table_joins_folders_and_refuses_a_corner_twice(tmp_path):
    cold = model_run(tmp_path / "model_cold", {"ss_cold": {"icp1db_dbm": -9.5}})
    hot = model_run(tmp_path / "model_hot", {"ff_hot": {"transistor_cg_db": 11.2}})
    table = tmp_path / "trade.csv"
    done = script("table", str(table), f"shift:0.35 V:extracted:{cold}+{hot}")
    assert done.returncode == 0, done.stderr
    assert table.read_text().splitlines()[2].split(",")[-1] == "11.200"
    done = script("table", str(table), f"shift:0.35 V:extracted:{cold}+{cold}")
    assert done.returncode != 0
    assert "more than one folder" in done.stderr
