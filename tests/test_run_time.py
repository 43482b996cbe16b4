# ============================================================================
# test_run_time.py     CI minutes table from time records and logs
# ============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_time(build):
    return subprocess.run([sys.executable, "doc/run_time.py", str(build)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def log(path, seconds_ago):
    """A log created now whose last write is set seconds_ago later than its creation."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("done\n")
    written = time.time() + seconds_ago
    os.utime(path, (written, written))


def build_tree(folder):
    (folder / "run-time").mkdir(parents=True)
    (folder / "run-time" / "ilmix.time").write_text("600.0 2400.0 60.0\n")
    runs = folder / "signoff" / "ilmix"
    log(runs / "spec" / "conversion" / "tt" / "run.log", 60)
    log(runs / "spec" / "conversion" / "ss_cold" / "run.log", 120)
    log(runs / "spec" / "offset" / "tt_sample_1" / "run.log", 30)
    log(runs / "spec" / "model" / "tt" / "command.log", 180)
    log(runs / "faults" / "bleed" / "run.log", 900)
    log(runs / "faults" / "bleed" / "run" / "spec" / "model" / "tt" / "command.log", 180)
    log(runs / "cells" / "ilmix_core" / "run.log", 5)


def rows(output):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line.strip("|").split("|")[2:]
            for line in output.splitlines()[2:]}


def test_table_by_bench(tmp_path):
    build_tree(tmp_path)
    done = run_time(tmp_path)
    assert done.returncode == 0, done.stderr
    table = rows(done.stdout)
    assert float(table[("ilmix", "all, CPU")][1]) == 41.0
    assert float(table[("ilmix", "all, wall")][1]) == 10.0
    assert table[("ilmix", "conversion")][0].strip() == "2"
    assert abs(float(table[("ilmix", "conversion")][1]) - 3.0) < 0.05
    assert abs(float(table[("ilmix", "model, fault bleed")][1]) - 3.0) < 0.05
    assert ("ilmix", "cells") not in table
    assert float(table[("all", "CPU")][1]) == 41.0


def test_exit_status_line_is_passed(tmp_path):
    build_tree(tmp_path)
    (tmp_path / "run-time" / "ilmix.time").write_text("Command exited with non-zero status 1\n600.0 2400.0 60.0\n")
    done = run_time(tmp_path)
    assert done.returncode == 0, done.stderr


def test_missing_record_fails(tmp_path):
    (tmp_path / "run-time").mkdir()
    done = run_time(tmp_path)
    assert done.returncode != 0
    assert "no GNU time record" in done.stderr


def test_garbled_record_fails(tmp_path):
    build_tree(tmp_path)
    (tmp_path / "run-time" / "ilmix.time").write_text("600.0 lots\n")
    done = run_time(tmp_path)
    assert done.returncode != 0
    assert "no line of wall, user and system seconds" in done.stderr


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "run-time").mkdir()
    (tmp_path / "run-time" / "margins.time").write_text("1.0 1.0 0.0\n")
    done = run_time(tmp_path)
    assert done.returncode != 0
    assert "is missing" in done.stderr
