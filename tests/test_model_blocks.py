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


def test_gates_rebuild_the_lo(tmp_path):
    # a 0.5 V sine about 1.9 V with a 50 mV third harmonic comes back term by term
    time = numpy.arange(0, 100e-9, 5e-12)
    omega = 2 * math.pi * blocks.LO_FREQUENCY
    wave = 1.9 + 0.5 * numpy.sin(omega * time) + 0.05 * numpy.cos(3 * omega * time)
    _table(tmp_path / "lo.txt", ["time", "v(xdut.lo_qp)", "v(xdut.lo_qn)"], [time, wave, 3.8 - wave])
    blocks.write_gates(str(tmp_path))
    text = (tmp_path / "lo_gates.inc").read_text()
    source = text.split("bqp lo_qp 0 v = ")[1].split("bqn")[0].replace("\n+", " ")
    expression = source.replace("time", "moment").replace("cos", "numpy.cos")
    moments = numpy.linspace(0, 2 / blocks.LO_FREQUENCY, 50)
    values = eval(expression, {"numpy": numpy, "moment": moments})
    assert values == pytest.approx(1.9 + 0.5 * numpy.sin(omega * moments) + 0.05 * numpy.cos(3 * omega * moments),
                                   abs=1e-3)
    assert "bqn lo_qn 0 v = 1.9" in text


def test_commutation_of_a_known_tone(tmp_path):
    # 10 mV of IF across 2 kohm is 5 uA; a1 of 4 mS times 20 mV is 80 uA, so c = 0.0625
    time = numpy.arange(0, 0.6e-6, 20e-12)
    out = 5e-3 * numpy.cos(2 * math.pi * 2e6 * time)
    _table(tmp_path / "commutation.txt", ["time", "v(out_p)", "v(out_n)", "v(rf)"],
           [time, 2 + out, 2 - out, 0.02 * numpy.cos(2 * math.pi * 868.5e6 * time)])
    assert blocks.commutation(str(tmp_path), 4e-3, 2000) == pytest.approx(0.0625, rel=1e-4)
    with pytest.raises(ModelError):
        blocks.commutation(str(tmp_path), 0, 2000)
