# ============================================================================
# test_iq_leaf.py      the mismatch bench's pair equals the product's
# ============================================================================
# bench/iq_leaf.inc copies netlist/ilmix_iq.spice with its cores built from
# their leaf cells. Both are read as subcircuit lines, comments and spacing
# dropped, and must match once the two names are put back.

import re
from pathlib import Path

import pytest

from measure.netlist import logical_lines

ROOT = Path(__file__).resolve().parent.parent
PRODUCT = ROOT / "netlist" / "ilmix_iq.spice"
COPY = ROOT / "bench" / "iq_leaf.inc"


def subcircuit(path, name):
    """Lines of one subcircuit, comments and spacing dropped, continuations joined."""
    lines = [" ".join(line.split()) for line in logical_lines(path.read_text())]
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt {name}\b", line)]
    assert len(heads) == 1, f"{path}: .subckt {name} found {len(heads)} times"
    ends = [index for index in range(heads[0], len(lines)) if lines[index].startswith(".ends")]
    assert ends, f"{path}: .subckt {name} has no .ends"
    return lines[heads[0]:ends[0] + 1]


def restored(lines):
    """The copy's lines with the product's names put back."""
    back = []
    for line in lines:
        words = line.split()
        words = ["ilmix_iq" if word == "ilmix_iq_leaf" else word for word in words]
        if words[0].startswith("x") and words[-1] == "ilmix_core_leaf":
            words[-1] = "ilmix_core"
        back.append(" ".join(words))
    return back


def test_copy_equals_the_product():
    product = subcircuit(PRODUCT, "ilmix_iq")
    copy = subcircuit(COPY, "ilmix_iq_leaf")
    assert restored(copy) == product


def test_copy_has_no_drawn_core():
    # signoff would put the extracted core in place of any ilmix_core instance
    copy = subcircuit(COPY, "ilmix_iq_leaf")
    masters = [line.split()[-1] for line in copy if line.startswith("x")]
    assert "ilmix_core" not in masters
    assert masters.count("ilmix_core_leaf") == 2


def test_a_drift_is_caught(tmp_path):
    # a size changed in the copy alone
    changed = tmp_path / "iq_leaf.inc"
    changed.write_text(COPY.read_text().replace("cw_tail     vb_tail vss 100f", "cw_tail     vb_tail vss 10f"))
    assert changed.read_text() != COPY.read_text()
    assert restored(subcircuit(changed, "ilmix_iq_leaf")) != subcircuit(PRODUCT, "ilmix_iq")


def test_a_crossed_lo_is_caught(tmp_path):
    # the Q buffer's LO inputs straight in the copy
    changed = tmp_path / "iq_leaf.inc"
    changed.write_text(COPY.read_text().replace("xlobuf_q vdd vss lo_sn lo_sp", "xlobuf_q vdd vss lo_sp lo_sn"))
    assert changed.read_text() != COPY.read_text()
    assert restored(subcircuit(changed, "ilmix_iq_leaf")) != subcircuit(PRODUCT, "ilmix_iq")


def test_missing_subcircuit(tmp_path):
    empty = tmp_path / "empty.inc"
    empty.write_text("* nothing\n")
    with pytest.raises(AssertionError):
        subcircuit(empty, "ilmix_iq_leaf")


def test_leaf_core_has_the_core_ports():
    # the names swapped above stand for subcircuits with the same ports
    core = subcircuit(ROOT / "netlist" / "ilmix_core.spice", "ilmix_core")[0].split()[2:]
    leaf = subcircuit(ROOT / "bench" / "core_leaf.inc", "ilmix_core_leaf")[0].split()[2:]
    assert leaf == core
