# ============================================================================
# test_measure_iq.py   image rejection of the pair on known outputs
# ============================================================================

import cmath
import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from measure import MeasureError, iq, iq_conversion, iq_mismatch
from test_measure_scripts import figures as listed_figures
from test_measure_scripts import run, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "iq"
LO = 866.5e6
GAIN = 10 ** (13.5 / 20)
RF_PIN = 0.01


def image_rejection_db(ratio, phase_deg):
    """Image rejection of a pair with amplitude ratio and phase error, in dB."""
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def grid(start, stop, frequency, seed):
    """Jittered time points at about 50 a period of frequency, from 0 through stop."""
    nominal = 1 / (frequency * 50)
    count = int((stop - start) / nominal * 1.2) + 10
    steps = nominal * (1 + 0.6 * (numpy.random.default_rng(seed).random(count) - 0.5))
    time = start + numpy.cumsum(steps)
    return numpy.concatenate(([0.0], time[time < stop - nominal / 2], [stop]))


def pair_outputs(time, rf, lo, ratio=1.0, phase_deg=0.0, q_gain=None, swings=(0.6, 0.6), divider_start=0.0):
    """Outputs of a quadrature mixer whose Q LO is -sin(w_lo t + phase error)."""
    # I = G A cos(dt + a), Q = g G A sin(dt + a - phi), d = w_rf - w_lo, signed
    difference = 2 * math.pi * (rf - lo) * time + 0.7
    i_wave = GAIN * RF_PIN * numpy.cos(difference)
    q_wave = GAIN * RF_PIN * ratio * numpy.sin(difference - math.radians(phase_deg))
    if q_gain is not None:
        q_wave *= q_gain
    # feedthrough that whole periods must not read: 2LO, LO, IF harmonic, offset
    spurs = 0.5e-3 * numpy.cos(4 * math.pi * lo * time + 0.3) + 0.3e-3 * numpy.cos(2 * math.pi * lo * time)
    harmonic = 0.2e-3 * numpy.cos(3 * difference)
    running = time >= divider_start
    master = swings[0] * running * numpy.cos(2 * math.pi * lo * time)
    slave = swings[1] * running * numpy.sin(2 * math.pi * lo * time)
    return {
        "time": time,
        "v(if_ip)": 1.6 + (i_wave + harmonic + 2e-3) / 2 + spurs,
        "v(if_in)": 1.6 - (i_wave + harmonic + 2e-3) / 2,
        "v(if_qp)": 1.6 + (q_wave - 1e-3) / 2 - spurs,
        "v(if_qn)": 1.6 - (q_wave - 1e-3) / 2,
        "v(rf)": RF_PIN * numpy.cos(2 * math.pi * rf * time + 0.2),
        "v(xdut.lo_ip)": 2.9 + master / 2, "v(xdut.lo_in)": 2.9 - master / 2,
        "v(xdut.lo_sp)": 2.9 + slave / 2, "v(xdut.lo_sn)": 2.9 - slave / 2,
    }


def figures(stdout):
    return dict(listed_figures(stdout))


def failed(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


# Each bench: module, table, log of its tones, first time read, window stop
CONVERSION = ("measure.iq_conversion", iq_conversion.FILE_NAME, "above.log",
              iq_conversion.START, iq_conversion.START + iq_conversion.PERIODS / 2e6)
MISMATCH = ("measure.iq_mismatch", iq_mismatch.FILE_NAME, "mismatch.log",
            iq_mismatch.DIVIDER_FROM, iq_mismatch.START + iq_mismatch.PERIODS / (LO / 50))
TONES = {"above.log": 868.5e6, "below.log": 864.5e6, "mismatch.log": 883.83e6}


def bench_folder(folder, bench, log=None, seed=3, **outputs):
    module, table, default_log, first, stop = bench
    log = log or default_log
    shutil.copy(CASES / log, folder / "run.log")
    time = grid(first - 2e-9, stop + 2e-9, TONES[log], seed)
    write_table(folder / table, pair_outputs(time, TONES[log], LO, **outputs))
    return module


# ----------------------------------------------------------------------------
# quadrature on complex amplitudes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, phase_deg", [(1.05, 2.0), (0.95, -3.0), (1.0, 1.0), (1.2, 0.0)])
def test_quadrature_known_imbalance(ratio, phase_deg):
    i_tone = 0.3 * cmath.exp(0.4j)
    q_tone = ratio * i_tone * cmath.exp(1j * math.radians(-90 + phase_deg))
    gain_db, phase, rejection_db, sign = iq.quadrature(i_tone, q_tone)
    assert gain_db == pytest.approx(20 * math.log10(ratio), abs=1e-9)
    assert phase == pytest.approx(phase_deg, abs=1e-9)
    assert rejection_db == pytest.approx(image_rejection_db(ratio, phase_deg), abs=1e-9)
    assert sign == 1


def test_quadrature_near_the_budget():
    # 0.3 dB and 1.2 degrees, the plan's budget, give 33.9 dB
    ratio = 10 ** (0.3 / 20)
    q_tone = ratio * cmath.exp(1j * math.radians(-90 + 1.2))
    assert iq.quadrature(1.0 + 0j, q_tone)[2] == pytest.approx(33.9, abs=0.05)


def test_quadrature_swapped_sign():
    q_tone = 1.05 * cmath.exp(1j * math.radians(90 + 2.0))
    gain_db, phase, rejection_db, sign = iq.quadrature(1.0 + 0j, q_tone)
    assert phase == pytest.approx(-178.0, abs=1e-9)
    assert rejection_db == pytest.approx(-image_rejection_db(1.05, 2.0), abs=1e-9)
    assert sign == -1


@pytest.mark.parametrize("i_tone, q_tone", [(0j, 1j), (1 + 0j, 0j), (1 + 0j, 1 + 0j), (1 + 0j, -1j)])
def test_quadrature_unreadable(i_tone, q_tone):
    # no tone, Q in phase (no sign), and a perfect pair (no finite rejection)
    with pytest.raises(MeasureError):
        iq.quadrature(i_tone, q_tone)


# ----------------------------------------------------------------------------
# post scripts on written outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
@pytest.mark.parametrize("ratio, phase_deg", [(1.05, 2.0), (1 / 1.05, -2.0)])
def test_known_rejection(tmp_path, bench, ratio, phase_deg):
    module = bench_folder(tmp_path, bench, ratio=ratio, phase_deg=phase_deg)
    done = run(module, tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # Q = g sin(dt - phi) lags I by 90 + phi, so the error reads -phi
    cg_i = 20 * math.log10(GAIN)
    cg_q = cg_i + 20 * math.log10(ratio)
    expected = {"cg_i_db": cg_i, "cg_q_db": cg_q, "cg_min_db": min(cg_i, cg_q),
                "gain_imbalance_db": 20 * math.log10(ratio), "phase_error_deg": -phase_deg,
                "image_rejection_db": image_rejection_db(ratio, phase_deg), "sign": 1}
    if bench is MISMATCH:
        expected.update({"divider_master_v": 0.6, "divider_slave_v": 0.6})
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name


def test_tone_below_the_lo(tmp_path):
    module = bench_folder(tmp_path, CONVERSION, log="below.log", ratio=1.05, phase_deg=2.0)
    done = run(module, tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["image_rejection_db"] == pytest.approx(-image_rejection_db(1.05, 2.0), abs=0.01)
    assert found["sign"] == -1
    assert found["phase_error_deg"] == pytest.approx(-178.0, abs=0.01)
    assert found["cg_i_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


@pytest.mark.parametrize("q_gain", [0.5, 2.0])
def test_weaker_path_in_both_orders(tmp_path, q_gain):
    module = bench_folder(tmp_path, CONVERSION, phase_deg=1.0, q_gain=q_gain)
    done = run(module, tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    cg_i = 20 * math.log10(GAIN)
    cg_q = cg_i + 20 * math.log10(q_gain)
    assert found["cg_i_db"] == pytest.approx(cg_i, abs=0.01)
    assert found["cg_q_db"] == pytest.approx(cg_q, abs=0.01)
    assert found["cg_min_db"] == pytest.approx(min(cg_i, cg_q), abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(20 * math.log10(q_gain), abs=0.01)
    assert found["image_rejection_db"] == pytest.approx(image_rejection_db(q_gain, 1.0), abs=0.01)


# ----------------------------------------------------------------------------
# divider of the mismatch sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swings", [(0.0, 0.0), (0.6, 0.01), (0.43, 0.6)])
def test_divider_not_running(tmp_path, swings):
    # A divider that never started gives tiny IF tones whose ratio means nothing.
    module = bench_folder(tmp_path, MISMATCH, ratio=1.0, phase_deg=0.5, swings=swings)
    assert "divider" in failed(run(module, tmp_path))


@pytest.mark.parametrize("late", [iq_mismatch.START + 20e-9, iq_mismatch.DIVIDER_FROM + 3e-9])
def test_divider_starting_late(tmp_path, late):
    # A divider that starts in the window, or too short a time before it, leaves
    # the imbalance unsettled. A good mean swing over the window must not pass it.
    module = bench_folder(tmp_path, MISMATCH, ratio=1.0, phase_deg=0.5, divider_start=late)
    assert "divider" in failed(run(module, tmp_path))


def test_divider_starting_early(tmp_path):
    module = bench_folder(tmp_path, MISMATCH, ratio=1.0, phase_deg=0.5,
                          divider_start=iq_mismatch.DIVIDER_FROM - 2e-9)
    done = run(module, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["divider_master_v"] == pytest.approx(0.6, abs=0.01)


def test_divider_vectors_needed(tmp_path):
    module = bench_folder(tmp_path, MISMATCH, ratio=1.0, phase_deg=0.5)
    table = tmp_path / iq_mismatch.FILE_NAME
    lines = table.read_text().splitlines()
    kept = [" ".join(line.split()[:6]) for line in lines]
    table.write_text("\n".join(kept) + "\n")
    assert "v(xdut.lo_ip)" in failed(run(module, tmp_path))


# ----------------------------------------------------------------------------
# missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, says", [
    ("no_lo.log", "lo_frequency_hz printed 0 times"),
    ("lo_twice.log", "lo_frequency_hz printed 2 times"),
    ("lo_garbled.log", "is not a number"),
    ("no_if.log", "no IF"),
])
@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_bad_log(tmp_path, bench, log, says):
    module = bench_folder(tmp_path, bench, ratio=1.0, phase_deg=0.5)
    shutil.copy(CASES / log, tmp_path / "run.log")
    assert says in failed(run(module, tmp_path))


@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_missing_log(tmp_path, bench):
    module = bench_folder(tmp_path, bench, ratio=1.0, phase_deg=0.5)
    (tmp_path / "run.log").unlink()
    assert "run.log" in failed(run(module, tmp_path))


@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_missing_table(tmp_path, bench):
    module = bench_folder(tmp_path, bench, ratio=1.0, phase_deg=0.5)
    (tmp_path / bench[1]).unlink()
    assert bench[1] in failed(run(module, tmp_path))


@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_garbled_table(tmp_path, bench):
    module = bench_folder(tmp_path, bench, ratio=1.0, phase_deg=0.5)
    shutil.copy(CASES / "garbled_table.txt", tmp_path / bench[1])
    assert "'volts'" in failed(run(module, tmp_path))


@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_short_run(tmp_path, bench):
    # a run that stopped before the window ends
    module, table, log, start, stop = bench
    shutil.copy(CASES / log, tmp_path / "run.log")
    time = grid(0, stop - 5e-9, TONES[log], 5)
    write_table(tmp_path / table, pair_outputs(time, TONES[log], LO, ratio=1.0, phase_deg=0.5))
    assert "outside the data" in failed(run(module, tmp_path))


@pytest.mark.parametrize("bench", [CONVERSION, MISMATCH])
def test_no_signoff_dir(bench):
    assert "SIGNOFF_DIR" in failed(run(bench[0], None))


# ----------------------------------------------------------------------------
# decks end with their windows
# ----------------------------------------------------------------------------

def stop_time(deck):
    units = {"n": 1e-9, "u": 1e-6}
    found = re.findall(r"(?m)^\s*tran\s+\S+\s+([0-9.]+)([nu])\b", (ROOT / "bench" / deck).read_text())
    assert len(found) == 1
    return float(found[0][0]) * units[found[0][1]]


def test_conversion_deck_ends_with_the_window():
    assert stop_time("iq_conversion.sp") == pytest.approx(
        iq_conversion.START + iq_conversion.PERIODS / 2e6, abs=1e-15)


def test_mismatch_deck_ends_with_the_window():
    # The IF is a fiftieth of the LO, and the stop lies within 23 ps past the window.
    deck = (ROOT / "bench" / "iq_mismatch.sp").read_text()
    sources = (ROOT / "bench" / "iq_sources.inc").read_text()
    divisor = re.findall(r"(?m)^\.param\s+if_frequency\s*=\s*\{lo2_frequency\s*/\s*(\d+)\}", deck)
    lo2 = re.findall(r"(?m)^\.param\s+lo2_frequency\s*=\s*(\d+)meg\b", sources)
    assert divisor == ["100"] and lo2 == ["1733"]
    end = iq_mismatch.START + iq_mismatch.PERIODS * 100 / 1733e6
    assert 0 <= stop_time("iq_mismatch.sp") - end <= 23e-12
