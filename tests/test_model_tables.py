# ============================================================================
# test_model_tables.py    readers of the quad solver's block tables
# ============================================================================

import math
import os
import shutil

import numpy
import pytest

from model import LO_FREQUENCY, RF_FREQUENCY, ModelError, amplitude_from_dbm, tables

CASES = os.path.join(os.path.dirname(__file__), "cases", "tables")

VB_LO = 1.9145
OMEGA = 2 * math.pi * RF_FREQUENCY

# Known transconductor: c_0 to c_5 of each side, delays in seconds
CUBIC = {"p": [0.84e-3, 4.3e-3, 0.6e-3, -3.0e-3], "n": [0.84e-3, -3.45e-3, -0.4e-3, 3.0e-3]}
QUINTIC = {"p": [0.84e-3, 4.3e-3, 0.6e-3, -3.0e-3, 0.6e-3, -1.6e-3],
           "n": [0.84e-3, -3.45e-3, -0.4e-3, 3.0e-3, -0.4e-3, 1.3e-3]}
DELAYS = {"p": 12.5e-12, "n": 48.8e-12}


def _write(path, names, columns):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Forced transconductor
# ----------------------------------------------------------------------------

def _envelope(time):
    """The deck's envelope: a level per step, changed a quarter period into it."""
    listed = [0.0] + [amplitude_from_dbm(level) for level in tables.SMALL_LEVELS_DBM + tables.LARGE_LEVELS_DBM]
    step = tables.STEP_PERIODS / RF_FREQUENCY
    index = numpy.floor((time - tables.PEAK / RF_FREQUENCY) / step).astype(int)
    return numpy.array(listed)[numpy.clip(index, 0, len(listed) - 1)]


def _forced_runs(folder, coefficients, slope=0.0, offsets=tables.X_OFFSETS, drop=None):
    """forced_N.txt with currents sum c_k v(t - delay)^k, c_1 growing by slope per volt of level.

    Time points are unevenly spaced, as ngspice's are.
    """
    steps = 1 + len(tables.SMALL_LEVELS_DBM) + len(tables.LARGE_LEVELS_DBM)
    end = (steps * tables.STEP_PERIODS + tables.PEAK) / RF_FREQUENCY
    generator = numpy.random.default_rng(1)
    spacing = 46e-12 * (0.6 + 0.4 * generator.random(int(end / 20e-12)))
    time = numpy.concatenate([[0.0], numpy.cumsum(spacing)])
    time = time[time <= end]
    time = numpy.append(time, end)
    for index, offset in enumerate(offsets, start=1):
        level = VB_LO + offset
        columns = {"time": time}
        for side in tables.SIDES:
            delayed = time - DELAYS[side]
            emf = _envelope(delayed) * numpy.sin(OMEGA * delayed)
            terms = list(coefficients[side])
            terms[1] *= 1 + slope * (level - 1)
            columns[f"drawn_{side}"] = sum(c * emf ** k for k, c in enumerate(terms))
        columns["v(rf_step)"] = _envelope(time) * numpy.sin(OMEGA * time)
        columns["v(envelope)"] = _envelope(time)
        columns["v(xcore.x_p)"] = numpy.full_like(time, level)
        columns["v(xcore.x_n)"] = numpy.full_like(time, level)
        columns["v(vb_lo)"] = numpy.full_like(time, VB_LO)
        names = [name for name in columns if name != drop]
        _write(os.path.join(folder, f"forced_{index}.txt"), names, [columns[name] for name in names])


def test_cubic_comes_back(tmp_path):
    _forced_runs(tmp_path, CUBIC, slope=0.05)
    fitted = tables.transconductor(str(tmp_path))
    assert fitted.levels == pytest.approx(VB_LO + numpy.array(tables.X_OFFSETS), abs=1e-9)
    for side in tables.SIDES:
        assert fitted.delays[side] == pytest.approx(DELAYS[side], abs=0.01e-12)
        coefficients = fitted.coefficients[side]
        assert coefficients.shape == (len(tables.X_OFFSETS), tables.ORDER + 1)
        growth = 1 + 0.05 * (fitted.levels - 1)
        assert coefficients[:, 1] == pytest.approx(CUBIC[side][1] * growth, rel=1e-6)
        for order in (0, 2, 3):
            assert coefficients[:, order] == pytest.approx(CUBIC[side][order], rel=1e-5)
        assert numpy.abs(coefficients[:, 4:]).max() < 1e-6
        assert fitted.fundamental_residuals[side].max() < 1e-6
        assert fitted.shift_residuals[side].max() < 1e-10
    # c1 carries the sign of the side
    assert fitted.coefficients["p"][0, 1] > 0 > fitted.coefficients["n"][0, 1]


def test_quintic_current_comes_back(tmp_path):
    # c5 bends c3 by about 0.4 % at -17 dBm, so the current is compared, not each c_k
    _forced_runs(tmp_path, QUINTIC)
    fitted = tables.transconductor(str(tmp_path))
    emf = numpy.linspace(-0.45, 0.45, 181)
    for side in tables.SIDES:
        true = sum(c * emf ** k for k, c in enumerate(QUINTIC[side]))
        current = fitted.current(side, 2, emf)
        assert numpy.max(numpy.abs(current - true)) < 1e-3 * numpy.max(numpy.abs(true - QUINTIC[side][0]))
        assert fitted.coefficients[side][2, 3] == pytest.approx(QUINTIC[side][3], rel=0.01)
        assert fitted.coefficients[side][2, 1] == pytest.approx(QUINTIC[side][1], rel=1e-4)


def test_fit_catches_a_doubled_cubic():
    amplitudes = numpy.array([amplitude_from_dbm(level) for level in tables.SMALL_LEVELS_DBM + tables.LARGE_LEVELS_DBM])
    c = [0.84e-3, 4.3e-3, 0.6e-3, -3.0e-3]
    gains = c[1] + 0.75 * c[3] * amplitudes ** 2
    shifts = c[0] + 0.5 * c[2] * amplitudes ** 2
    count = len(tables.SMALL_LEVELS_DBM)
    single, _, _ = tables.fit_level(amplitudes, gains, shifts, c[0], count)
    doubled, _, _ = tables.fit_level(amplitudes, c[1] + 1.5 * c[3] * amplitudes ** 2, shifts, c[0], count)
    assert doubled[3] == pytest.approx(2 * single[3], rel=1e-6)
    assert single[3] == pytest.approx(c[3], rel=1e-9)


@pytest.mark.parametrize("change", ["missing_file", "missing_vector", "wrong_level", "wrong_envelope", "short"])
def test_malformed_forced_runs_fail(tmp_path, change):
    if change == "missing_vector":
        _forced_runs(tmp_path, CUBIC, drop="drawn_n")
    elif change == "wrong_level":
        _forced_runs(tmp_path, CUBIC, offsets=tables.X_OFFSETS[:-1] + (-0.2,))
    else:
        _forced_runs(tmp_path, CUBIC)
    if change == "missing_file":
        os.remove(tmp_path / "forced_3.txt")
    elif change == "wrong_envelope":
        path = tmp_path / "forced_2.txt"
        lines = path.read_text().splitlines()
        names = lines[0].split()
        column = names.index("v(envelope)")
        rows = [line.split() for line in lines[1:]]
        for row in rows[len(rows) // 2:]:
            row[column] = f"{float(row[column]) * 1.01:.12e}"
        path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    elif change == "short":
        path = tmp_path / "forced_4.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    with pytest.raises(ModelError):
        tables.transconductor(str(tmp_path))


def test_garbled_forced_run_fails(tmp_path):
    _forced_runs(tmp_path, CUBIC)
    shutil.copy(os.path.join(CASES, "forced_garbled.txt"), tmp_path / "forced_5.txt")
    with pytest.raises(ModelError):
        tables.transconductor(str(tmp_path))


# ----------------------------------------------------------------------------
# Quad-source capacitance
# ----------------------------------------------------------------------------

def _admittances(folder, held=(150e-15, 140e-15), crossing=(120e-15, 115e-15), mutual=5e-15,
                 frequency=2 * LO_FREQUENCY, skip=None):
    omega = 2 * math.pi * frequency
    names = ["frequency", "y_p", "y_p", "y_n", "y_n", "y_np", "y_np", "y_pn", "y_pn",
             "level_p", "level_p", "level_n", "level_n", "vb_lo", "vb_lo"]
    for bias, (self_p, self_n) in (("held", held), ("crossing", crossing)):
        for index, offset in enumerate(tables.X_OFFSETS, start=1):
            # capacitance grows towards low x, as a junction's does
            scale = 1 - 0.1 * offset
            row = [frequency, 4e-3, omega * self_p * scale, 4e-3, omega * self_n * scale,
                   -1e-4, -omega * mutual, -1e-4, -omega * mutual,
                   VB_LO + offset, 0, VB_LO + offset, 0, VB_LO, 0]
            kept = [(name, value) for name, value in zip(names, row) if name != skip]
            with open(os.path.join(folder, f"admittance_{bias}_{index}.txt"), "w", encoding="ascii") as handle:
                handle.write(" ".join(name for name, _ in kept) + "\n")
                handle.write(" ".join(f"{value:.12e}" for _, value in kept) + "\n")


def test_capacitance_per_side_and_bias(tmp_path):
    _admittances(tmp_path)
    result = tables.source_capacitance(str(tmp_path))
    scale = 1 - 0.1 * numpy.array(tables.X_OFFSETS)
    assert result.levels == pytest.approx(VB_LO + numpy.array(tables.X_OFFSETS), abs=1e-9)
    assert result.held["p"] == pytest.approx(150e-15 * scale, rel=1e-9)
    assert result.held["n"] == pytest.approx(140e-15 * scale, rel=1e-9)
    assert result.crossing["p"] == pytest.approx(120e-15 * scale, rel=1e-9)
    assert result.crossing["n"] == pytest.approx(115e-15 * scale, rel=1e-9)
    assert result.mutual["held"] == pytest.approx(5e-15, rel=1e-9)


@pytest.mark.parametrize("change", ["frequency", "vector", "inductive", "missing"])
def test_malformed_admittances_fail(tmp_path, change):
    if change == "frequency":
        _admittances(tmp_path, frequency=LO_FREQUENCY)
    elif change == "vector":
        _admittances(tmp_path, skip="y_n")
    elif change == "inductive":
        _admittances(tmp_path, crossing=(120e-15, -115e-15))
    else:
        _admittances(tmp_path)
        os.remove(tmp_path / "admittance_crossing_6.txt")
    with pytest.raises(ModelError):
        tables.source_capacitance(str(tmp_path))


# ----------------------------------------------------------------------------
# Quad device
# ----------------------------------------------------------------------------

# Square law with body effect and channel-length modulation
GAIN = 4e-3
THRESHOLD = 0.6
BODY = 0.15
MODULATION = 0.08


def _square_law(vgs, vs, vds):
    """Drain current and its slopes by vgs, vs and vds, for vds of zero or more."""
    overdrive = numpy.maximum(vgs - THRESHOLD - BODY * vs, 0)
    saturated = vds >= overdrive
    length = 1 + MODULATION * vds
    core = numpy.where(saturated, 0.5 * overdrive ** 2, overdrive * vds - 0.5 * vds ** 2)
    by_overdrive = numpy.where(saturated, overdrive, vds)
    by_drain = numpy.where(saturated, 0, overdrive - vds)
    current = GAIN * core * length
    by_gate = GAIN * by_overdrive * length
    return current, by_gate, -BODY * by_gate, GAIN * (by_drain * length + core * MODULATION)


def _device_case():
    return tables.device(CASES, "device_square_law.txt")



def test_device_meets_its_grid():
    table = _device_case()
    gates, sources, drains = numpy.meshgrid(*table.axes, indexing="ij")
    result = table.current(gates + sources, sources, drains + sources)
    assert numpy.max(numpy.abs(result.current - _square_law(gates, sources, drains)[0])) < 1e-12
    assert not result.outside.any()


def test_device_slopes_between_points():
    # 5000 points off the grid: the current within 1 % of the largest and each
    # slope within 6 % of the largest gm. The square law's curvature jumps at
    # the saturation edge, which sets the worst slope on this 0.2 V drain grid.
    table = _device_case()
    generator = numpy.random.default_rng(7)
    gates = generator.uniform(table.axes[0][0], table.axes[0][-1], 5000)
    sources = generator.uniform(table.axes[1][0], table.axes[1][-1], 5000)
    drains = generator.uniform(table.axes[2][0], table.axes[2][-1], 5000)
    result = table.current(gates + sources, sources, drains + sources)
    current, by_gate_source, by_source, by_drain_source = _square_law(gates, sources, drains)
    largest = numpy.max(numpy.abs(by_gate_source))
    assert numpy.max(numpy.abs(result.current - current)) < 0.01 * numpy.max(current)
    assert numpy.max(numpy.abs(result.by_gate - by_gate_source)) < 0.06 * largest
    assert numpy.max(numpy.abs(result.by_drain - by_drain_source)) < 0.06 * largest
    # by the source at fixed gate and drain: d/dvs - d/dvgs - d/dvds
    expected = by_source - by_gate_source - by_drain_source
    assert numpy.max(numpy.abs(result.by_source - expected)) < 0.06 * largest
    # and mostly far closer
    assert numpy.median(numpy.abs(result.by_gate - by_gate_source)) < 0.005 * largest


def test_device_slopes_are_finite_differences():
    table = _device_case()
    generator = numpy.random.default_rng(3)
    shape = (40, 3)
    gates = generator.uniform(1.0, 2.0, shape)
    sources = generator.uniform(0.1, 0.6, shape)
    drains = sources + generator.uniform(0.2, 1.2, shape)
    step = 1e-6
    result = table.current(gates, sources, drains)
    assert result.current.shape == shape
    for name, shift in (("by_gate", (step, 0, 0)), ("by_source", (0, step, 0)), ("by_drain", (0, 0, step))):
        up = table.current(gates + shift[0], sources + shift[1], drains + shift[2]).current
        down = table.current(gates - shift[0], sources - shift[1], drains - shift[2]).current
        assert getattr(result, name) == pytest.approx((up - down) / (2 * step), rel=1e-5, abs=1e-9)


def test_device_slope_is_continuous_across_a_node():
    table = _device_case()
    node = table.axes[0][10]
    below = table.current(node - 1e-9 + 0.4, 0.4, 1.5).by_gate
    above = table.current(node + 1e-9 + 0.4, 0.4, 1.5).by_gate
    assert below == pytest.approx(above, rel=1e-6)


def test_device_outside_fails_or_clamps():
    table = _device_case()
    with pytest.raises(ModelError):
        table.current(numpy.array([1.0, 1.0]), numpy.array([0.2, 5.0]), numpy.array([1.5, 1.5]))
    result = table.current(numpy.array([1.0, 1.0]), numpy.array([0.2, 5.0]), numpy.array([1.5, 1.5]), clamp=True)
    assert result.outside.tolist() == [False, True]
    assert numpy.isfinite(result.current).all()


@pytest.mark.parametrize("name", ["device_missing_point.txt", "device_garbled.txt", "device_no_drain.txt"])
def test_malformed_device_tables_fail(name):
    with pytest.raises(ModelError):
        tables.device(CASES, name)


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(ModelError):
        tables.device(str(tmp_path))


def test_uneven_device_axis_fails():
    with pytest.raises(ModelError):
        tables.Device([0, 0.1, 0.2, 0.4], [0, 1, 2, 3], [0, 1, 2, 3], numpy.zeros((4, 4, 4)))


# ----------------------------------------------------------------------------
# IF follower
# ----------------------------------------------------------------------------

def _follower(folder, outputs=None):
    inputs = numpy.arange(0.6, 3.7 + 1e-9, 0.02)
    if outputs is None:
        # a follower whose body effect eases as it rises, cut off below 0.9 V
        outputs = 0.05 * numpy.log1p(numpy.exp((inputs - 0.9) / 0.05)) * 0.82 + 1e-3 * inputs
    _write(os.path.join(folder, "follower.txt"), ["v-sweep", "v(follow_p)", "v(if_p)"], [inputs, inputs, outputs])
    return inputs, outputs


def test_follower_meets_points_and_stays_monotone(tmp_path):
    inputs, outputs = _follower(tmp_path)
    transfer = tables.follower(str(tmp_path))
    assert transfer(inputs) == pytest.approx(outputs, abs=1e-12)
    fine = numpy.linspace(0.6, 3.7, 20001)
    values = transfer(fine)
    assert (numpy.diff(values) >= 0).all()
    true = 0.05 * numpy.log1p(numpy.exp((fine - 0.9) / 0.05)) * 0.82 + 1e-3 * fine
    assert numpy.max(numpy.abs(values - true)) < 2e-5
    assert transfer.slope(numpy.array([2.0, 3.0])) == pytest.approx([0.821, 0.821], abs=1e-3)
    assert numpy.ndim(transfer(1.5)) == 0


def test_follower_refuses_bad_input(tmp_path):
    _follower(tmp_path)
    transfer = tables.follower(str(tmp_path))
    with pytest.raises(ModelError):
        transfer(numpy.array([0.5, 1.0]))
    inputs = numpy.arange(0.6, 3.7 + 1e-9, 0.02)
    falling = 3.0 - inputs
    _follower(tmp_path, falling)
    with pytest.raises(ModelError):
        tables.follower(str(tmp_path))


def test_missing_follower_fails(tmp_path):
    with pytest.raises(ModelError):
        tables.follower(str(tmp_path))
