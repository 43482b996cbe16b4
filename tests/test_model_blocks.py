# ============================================================================
# test_model_blocks.py    readers of the model's runs
# ============================================================================

import math
import os
import shutil

import numpy
import pytest

from model import ModelError, blocks

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def _folder(tmp_path, name, target="held_rf.txt"):
    shutil.copy(os.path.join(CASES, name), tmp_path / target)
    return str(tmp_path)


def test_held_gain_and_share(tmp_path):
    # tt run of the held deck: out_p 0.0827+0.3185j, out_n -0.1218-0.2303j
    held = blocks.held_ac(_folder(tmp_path, "held_rf.txt"))
    assert abs(held["held_gain"]) == pytest.approx(0.58570, rel=1e-4)
    assert held["driven_share"] == pytest.approx(0.3291 / (0.3291 + 0.2606), rel=1e-3)
    assert abs(held["pin_share"]) == pytest.approx(0.99557, rel=1e-4)
    # the rf pin looks capacitive: a negative reactance
    assert held["rf_impedance"].imag < 0


@pytest.mark.parametrize("name", ["held_garbled.txt", "held_odd.txt"])
def test_garbled_table_fails(tmp_path, name):
    with pytest.raises(ModelError):
        blocks.held_ac(_folder(tmp_path, name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.held_ac(str(tmp_path))


def test_load_pole_of_an_rc():
    # 2.8 kohm with 28 pF: pole at 1 / (2 pi R C) = 2.030 MHz
    frequencies = numpy.logspace(3, 9, 121)
    load = 2800 / (1 + 2j * math.pi * frequencies * 2800 * 28e-12)
    assert blocks.load_pole(frequencies, load) == pytest.approx(2.030e6, rel=0.01)
    with pytest.raises(ModelError):
        blocks.load_pole(frequencies[:40], load[:40])


def test_value_between_frequencies():
    frequencies = numpy.array([1e3, 1e4, 1e5])
    values = numpy.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert blocks.at_frequency(frequencies, values, math.sqrt(1e3 * 1e4)) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(ModelError):
        blocks.at_frequency(frequencies, values, 1e6)


def _table(path, names, columns):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_transistor_gain_at_the_deck_if(tmp_path):
    # 0.1 V of IF at 8 MHz from 20 mV at the rf pin is a gain of 5
    time = numpy.arange(0, 0.2e-6, 10e-12)
    out = 0.05 * numpy.cos(2 * math.pi * blocks.DECK_IF * time)
    _table(tmp_path / "conversion.txt", ["time", "v(if_p)", "v(if_n)", "v(rf)"],
           [time, 1 + out, 1 - out, 0.02 * numpy.cos(2 * math.pi * blocks.DECK_RF * time)])
    assert blocks.transistor_gain(str(tmp_path)) == pytest.approx(5.0, rel=1e-3)


def test_held_bias_reads_one_value_each(tmp_path):
    names = [f"bias_{name}" for name in blocks.BIAS_NAMES]
    _table(tmp_path / "held_bias.txt", names, [[1.9], [1.2], [1.2], [2.1], [2.1]])
    assert blocks.held_bias(str(tmp_path))["vb_lo"] == pytest.approx(1.9)
    _table(tmp_path / "held_bias.txt", names[:-1], [[1.9], [1.2], [1.2], [2.1]])
    with pytest.raises(ModelError):
        blocks.held_bias(str(tmp_path))
