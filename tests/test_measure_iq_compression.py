# ============================================================================
# test_measure_iq_compression.py    compression of each path of the pair
# ============================================================================

import math

import numpy
import pytest

from measure import MeasureError
from measure import iq_compression
from measure.compression import FIRST, IF_FREQUENCY, STEP

RF = 868.5e6
IF = IF_FREQUENCY
LEVELS_DBM = [-30.0, -15.0, -12.0, -10.0, -8.0, -6.0]
WEAK_DB = [13.0, 12.95, 12.8, 12.5, 11.9, 11.0]      # 1 dB down at -8.333 dBm
STRONG_DB = [13.1, 13.0, 12.9, 12.7, 12.3, 11.8]     # 1 dB down at -7.2 dBm
PIN_SHARE = 0.95
NAMES = ["time", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(rf)", "v(rf_source)"]


def write_table(path, i_gains, q_gains, names=NAMES, q_turn=1):
    """A stepped run whose paths have the given gain at each level."""
    step_of = lambda time: numpy.clip(((time - FIRST) // STEP).astype(int), 0, len(LEVELS_DBM) - 1)
    stop = FIRST + len(LEVELS_DBM) * STEP
    # The simulator ends on the stop time, so the last level is whole.
    time = numpy.append(numpy.arange(0, stop - 1e-12, 1 / (RF * 24)), stop)
    index = numpy.where(time < FIRST + STEP, 0, step_of(time))
    source = numpy.sqrt(8 * 50 * 1e-3 * 10 ** (numpy.array(LEVELS_DBM) / 10))[index]
    pin = PIN_SHARE * source
    carrier = numpy.sin(2 * math.pi * RF * time)
    i_amplitude = 10 ** (numpy.array(i_gains) / 20)[index] * pin
    q_amplitude = 10 ** (numpy.array(q_gains) / 20)[index] * pin
    i_signal = i_amplitude * numpy.cos(2 * math.pi * IF * time)
    q_signal = q_turn * q_amplitude * numpy.sin(2 * math.pi * IF * time)
    columns = {"time": time, "v(if_ip)": 1.2 + i_signal / 2, "v(if_in)": 1.2 - i_signal / 2,
               "v(if_qp)": 1.2 + q_signal / 2, "v(if_qn)": 1.2 - q_signal / 2,
               "v(rf)": pin * carrier, "v(rf_source)": source * carrier}
    table = numpy.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        numpy.savetxt(handle, table, fmt="%.10e")


def figures_of(tmp_path, monkeypatch, i_gains, q_gains, names=NAMES, q_turn=1):
    write_table(tmp_path / iq_compression.FILE_NAME, i_gains, q_gains, names, q_turn)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return dict(iq_compression.figures())


@pytest.mark.parametrize("i_gains, q_gains, weaker", [
    (WEAK_DB, STRONG_DB, "i"),
    (STRONG_DB, WEAK_DB, "q"),
])
def test_each_path_and_the_weaker(tmp_path, monkeypatch, i_gains, q_gains, weaker):
    found = figures_of(tmp_path, monkeypatch, i_gains, q_gains)
    weak, strong = -10 + 0.5 / 0.6 * 2, -8 + 0.2 / 0.5 * 2
    expected = {"i": weak, "q": strong} if weaker == "i" else {"i": strong, "q": weak}
    assert found["icp1db_i_dbm"] == pytest.approx(expected["i"], abs=0.02)
    assert found["icp1db_q_dbm"] == pytest.approx(expected["q"], abs=0.02)
    assert found["icp1db_min_dbm"] == pytest.approx(weak, abs=0.02)
    assert found["level_0_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert found[f"gain_{weaker}_4_db"] == pytest.approx(11.9, abs=0.01)
    assert found["sign"] == 1


def test_swapped_sign_is_read(tmp_path, monkeypatch):
    # Q leading I, as a tone below the LO gives
    found = figures_of(tmp_path, monkeypatch, WEAK_DB, STRONG_DB, q_turn=-1)
    assert found["sign"] == -1
    assert found["icp1db_i_dbm"] == pytest.approx(-10 + 0.5 / 0.6 * 2, abs=0.02)


def test_missing_path_fails(tmp_path, monkeypatch):
    names = [name for name in NAMES if name != "v(if_qn)"]
    with pytest.raises(MeasureError, match="v\\(if_qn\\)"):
        figures_of(tmp_path, monkeypatch, WEAK_DB, STRONG_DB, names)


def test_uncompressed_path_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="above the sweep"):
        figures_of(tmp_path, monkeypatch, WEAK_DB, [13.0] * len(LEVELS_DBM))
