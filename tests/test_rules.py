# ============================================================================
# test_rules.py        LU.b and wide-line spacing on drawn test layouts
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest

from rules import LAYERS, Sheet, read
from rules.__main__ import main, results

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# layouts
# ----------------------------------------------------------------------------

# N+ device, and a contacted P+ tie at x um, y um
DEVICE = {"Activ": [(0, 0, 10, 2)], "Metal1": [(0, 0, 10, 0.5)]}


def tie(x, y=0.0):
    return {"Activ": [(x, y, x + 1, y + 2)], "pSD": [(x - 0.2, y - 0.2, x + 1.2, y + 2.2)],
            "Cont": [(x + 0.4, y + 0.4, x + 0.56, y + 0.56)], "Metal1": [(x + 0.3, y + 0.3, x + 0.7, y + 1.7)]}


def drawn(*parts):
    """Layout of one cell holding every part's boxes, in um."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ilmix_core")
    for part in parts:
        for name, boxes in part.items():
            index = layout.layer(*LAYERS[name])
            for box in boxes:
                cell.shapes(index).insert(klayout.db.DBox(*box))
    return layout, cell


def measured(*parts):
    """Results by rule name."""
    return {result.name: result for result in results(Sheet(*drawn(*parts)))}


def lines(layer, width, space, run, length=None, other=0.2):
    """A wide line and a neighbour beside it over a run of 'run' um, above the device."""
    length = length or run
    return {layer: [(0, 10, width, 10 + length), (width + space, 10, width + space + other, 10 + run)]}


# ----------------------------------------------------------------------------
# passing layout
# ----------------------------------------------------------------------------

def test_clean_layout_passes():
    found = measured(DEVICE, tie(14), lines("Metal1", 0.5, 0.22, 2), lines("Metal2", 0.5, 0.24, 2))
    assert all(not result.violations and not result.error for result in found.values())
    assert found["LU.b"].value == pytest.approx(14.0, abs=0.01)
    assert found["M1.e"].value == pytest.approx(0.22, abs=0.01)
    assert found["M2.e"].value == pytest.approx(0.24, abs=0.01)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, distance, fails", [(20, 20.0, False), (21, 21.0, True)])
def test_tie_distance(x, distance, fails):
    result = measured(DEVICE, tie(x))["LU.b"]
    assert result.value == pytest.approx(distance, abs=0.01)
    assert bool(result.violations) == fails


def test_tie_distance_is_euclidean():
    # From the far corner 15 um across and 16 um up: 21.93 um, 16 in the square metric.
    result = measured(DEVICE, tie(15, 16))["LU.b"]
    assert result.value == pytest.approx((15 ** 2 + 16 ** 2) ** 0.5, abs=0.01)
    assert len(result.violations) == 1


def test_uncontacted_or_nwell_ties_do_not_count():
    floating = tie(12)
    del floating["Cont"]
    in_nwell = dict(tie(14), NWell=[(13, -1, 16, 3)])
    result = measured(DEVICE, floating, in_nwell, tie(21))["LU.b"]
    assert result.value == pytest.approx(21.0, abs=0.01)


def test_no_tie_fails():
    result = measured(DEVICE)["LU.b"]
    assert result.value == float("inf") and len(result.violations) == 1


# ----------------------------------------------------------------------------
# wide-line spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, part, space", [
    ("M1.e", lines("Metal1", 0.5, 0.20, 2), 0.20),
    ("M2.e", lines("Metal2", 0.5, 0.22, 2), 0.22),
    ("M5.e", lines("Metal5", 0.5, 0.22, 2), 0.22),
    ("M2.f", lines("Metal2", 12, 0.55, 15, other=12), 0.55),
    ("TM2.bR", lines("TopMetal2", 6, 4.8, 60, other=6), 4.8),
])
def test_space_fails(name, part, space):
    result = measured(DEVICE, tie(12), part)[name]
    assert result.value == pytest.approx(space, abs=0.01)
    assert [violation.distance for violation in result.violations] == pytest.approx([space], abs=0.01)


@pytest.mark.parametrize("name, part, fails", [
    ("M1.e", lines("Metal1", 0.30, 0.20, 2), False),     # exactly 0.3 um is not wider
    ("M1.e", lines("Metal1", 0.31, 0.20, 2), True),
    ("M1.e", lines("Metal1", 0.5, 0.20, 1.0, 3), False),  # a run of exactly 1 um is not more
    ("M1.e", lines("Metal1", 0.5, 0.20, 1.01, 3), True),
    ("M3.e", lines("Metal3", 0.39, 0.22, 2), False),
    ("M2.f", lines("Metal2", 10, 0.55, 15, other=12), True),   # the other line is wide
    ("M2.f", lines("Metal2", 10, 0.55, 15, other=10), False),
    ("M2.f", lines("Metal2", 12, 0.55, 10, other=12), False),
    ("TM2.bR", lines("TopMetal2", 6, 4.8, 50, other=6), False),
])
def test_space_condition_edges(name, part, fails):
    assert bool(measured(DEVICE, tie(12), part)[name].violations) == fails


def test_inductor_area_left_out():
    part = lines("TopMetal2", 6, 4.8, 60, other=6)
    assert not measured(DEVICE, tie(12), part, {"IND": [(-1, -1, 17, 61)]})["TM2.bR"].violations


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def command(path):
    return subprocess.run([sys.executable, "-m", "rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def written(tmp_path, *parts):
    layout, _ = drawn(*parts)
    path = tmp_path / "ilmix_core.gds"
    layout.write(str(path))
    return path


def test_command_pass_and_fail(tmp_path):
    passed = command(written(tmp_path, DEVICE, tie(14)))
    assert passed.returncode == 0, passed.stdout
    failed = command(written(tmp_path, DEVICE, tie(21), lines("Metal1", 0.5, 0.20, 2)))
    assert failed.returncode == 1
    assert re.search(r"^LU\.b = 21\.000 um", failed.stdout, re.M)
    assert re.search(r"^M1\.e = 0\.200 um", failed.stdout, re.M)
    assert failed.stdout.count("violation ") == 2


@pytest.mark.parametrize("content", [None, b"", b"not a GDS file\n" * 8])
def test_missing_or_unreadable_file_fails(tmp_path, content):
    path = tmp_path / "ilmix_core.gds"
    if content is not None:
        path.write_bytes(content)
    assert main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    assert main([str(written(tmp_path))]) == 2
    assert main([str(written(tmp_path, {"Metal1": [(0, 0, 1, 1)]}))]) == 2   # no N+ area
    assert main([str(written(tmp_path, DEVICE | {"Metal1": []}, tie(5) | {"Metal1": []}))]) == 2


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "ilmix_core.gds"
    klayout.db.Layout().write(str(path))
    assert main([str(path)]) == 2


def test_layers_match_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    table = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", properties.read_text()))
    for name, (layer, datatype) in LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert table[kit_name] == f"{layer}/{datatype}", name


def test_several_top_cells_take_file_name(tmp_path):
    layout, _ = drawn(DEVICE, tie(14))
    layout.create_cell("spare")
    path = tmp_path / "ilmix_core.gds"
    layout.write(str(path))
    assert read(str(path)).cell.name == "ilmix_core"
