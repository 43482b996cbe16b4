# ============================================================================
# tables.py            block tables of the quad solver
# ============================================================================
"""Readers of the forced-x and device runs that the quad solver works from.

The transconductor is i = sum c_k v(t - delay)^k per side, with i the
current drawn out of the quad-source node and v the RF source's EMF. A tone
of amplitude A gives a fundamental sum c_k f_k A^k over odd k and a DC
level sum c_k d_k A^k over even k, with f_k = C(k, (k-1)/2) / 2^(k-1) and
d_k = C(k, k/2) / 2^k (3/4, 5/8, 35/64 and 1/2, 3/8, 5/16), the power
series of a tone as in Razavi, "RF Microelectronics", 2nd edition, section
2.2. The forced-x run, C_x from the forcing sources' admittance and the
device table over V_G, V_S and V_D are those of "ilmix architecture",
section 5.1, and its design review, R18, R19 and R22.
"""

import math
import os
from dataclasses import dataclass
from typing import NamedTuple

import numpy

from measure import MeasureError, wrdata
from model import LO_FREQUENCY, RF_FREQUENCY, ModelError, amplitude_from_dbm
from model.blocks import complex_table, load_table

SIDES = ("p", "n")

# Forced quad-source levels less vb_lo, as written in bench/model_forced.sp
X_OFFSETS = (-1.4, -1.15, -0.9, -0.75, -0.6, -0.45, -0.25, 0.15, 0.6)

# Stepped RF of the forced transient, whole RF periods a step
# The first step carries no RF and gives c_0.
STEP_PERIODS = 2
SETTLE_PERIODS = 1
SMALL_LEVELS_DBM = (-40, -35, -30, -25, -20, -17)
LARGE_LEVELS_DBM = (-14, -10, -7, -5, -3)

# Harmonics fitted to a step's read window
HARMONICS = 8

# Steps change over a ramp just after a peak of the sine, a quarter period
# after its zero crossing
PEAK = 0.25

# Highest power of the transconductor's polynomial
ORDER = 7

# Share by which a step's EMF may differ from its deck's level
STEP_TOLERANCE = 1e-3

# Volts by which a forced node may differ from its listed level
LEVEL_TOLERANCE = 1e-6

# Admittance runs at twice the LO, quad gates held and at the crossing
ADMITTANCE_FREQUENCY = 2 * LO_FREQUENCY
GATE_BIASES = ("held", "crossing")

# Decks of the tables and the files that each writes, for the model command
DECKS = {
    "forced": ("bench/model_forced.sp",
               ["follower.txt"]
               + [f"admittance_{bias}_{index}.txt" for bias in GATE_BIASES + ("off",)
                  for index in range(1, len(X_OFFSETS) + 1)]
               + [f"forced_{index}.txt" for index in range(1, len(X_OFFSETS) + 1)]),
    "device": ("bench/model_device.sp", ["device.txt"]),
}


def _forced_level(path, values, bias, offset):
    """A forced node at its operating point, refused unless it sits at offset from vb_lo throughout."""
    if numpy.max(numpy.abs(values - bias - offset)) > LEVEL_TOLERANCE:
        raise ModelError(f"{path}: the forced node is not {offset:+.3f} V from vb_lo")
    return float(values[0])


# ----------------------------------------------------------------------------
# Transconductor with forced quad sources
# ----------------------------------------------------------------------------

def fundamental_factor(order):
    """Fundamental of cos^order per unit amplitude, zero for even orders."""
    if order % 2 == 0:
        return 0.0
    return math.comb(order, (order - 1) // 2) / 2 ** (order - 1)


def shift_factor(order):
    """DC level of cos^order, zero for odd orders."""
    if order % 2:
        return 0.0
    return math.comb(order, order // 2) / 2 ** order


@dataclass(frozen=True)
class Transconductor:
    """Current drawn out of each quad-source node against the source EMF, per forced level.

    coefficients[side][level, k] is c_k in A/V^k, and the EMF is taken
    delays[side] seconds earlier. The residuals are each level's largest
    relative miss of a step's fundamental and largest miss of its DC in A.
    """
    levels: numpy.ndarray
    vb_lo: float
    delays: dict
    coefficients: dict
    fundamental_residuals: dict
    shift_residuals: dict

    def current(self, side, level, emf):
        """Current drawn out of one side's node at forced level index level, for EMF values."""
        powers = numpy.asarray(emf, dtype=float)[..., None] ** numpy.arange(self.coefficients[side].shape[1])
        return powers @ self.coefficients[side][level]


def harmonics(time, values, start, periods, count=None):
    """DC level and complex peak amplitudes of RF harmonics 1 to count over whole periods.

    A least-squares fit to the samples themselves, with the phase of
    measure.spectrum.tone. The trapezoid over ngspice's unevenly spaced
    points reads a period's DC level up to 0.8 uA off at -17 dBm, where the
    shift itself is near 2.4 uA at tt.
    """
    count = HARMONICS if count is None else count
    omega = 2 * math.pi * RF_FREQUENCY
    length = periods / RF_FREQUENCY
    slack = 1e-6 * length
    if start < time[0] - slack or start + length > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} s for {periods} RF periods lies outside the data")
    inside = (time >= start - slack) & (time <= start + length + slack)
    if inside.sum() < 2 * count + 4:
        raise MeasureError(f"{int(inside.sum())} samples from {start:.6g} s are too few for {count} harmonics")
    moments = time[inside]
    orders = numpy.arange(1, count + 1)
    phases = omega * numpy.outer(moments, orders)
    matrix = numpy.column_stack([numpy.ones_like(moments), numpy.cos(phases), numpy.sin(phases)])
    solution, *_ = numpy.linalg.lstsq(matrix, values[inside], rcond=None)
    return float(solution[0]), solution[1:count + 1] - 1j * solution[count + 1:]


class _Run(NamedTuple):
    """One forced level's steps: EMF phasors, and per side the fundamentals and DC levels.

    The DC levels start with the step without RF, the others with the first RF step.
    """
    level: float
    vb_lo: float
    emfs: numpy.ndarray
    fundamentals: dict
    shifts: dict


def _steps(folder, index, offset):
    """The steps of forced level index, offset from vb_lo."""
    name = f"forced_{index}.txt"
    path = os.path.join(folder, name)
    table = load_table(folder, name, ["time", "drawn_p", "drawn_n", "v(rf_step)", "v(envelope)",
                                  "v(xcore.x_p)", "v(xcore.x_n)", "v(vb_lo)"])
    time = table["time"]
    bias = float(table["v(vb_lo)"][0])
    level = _forced_level(path, table["v(xcore.x_p)"], table["v(vb_lo)"], offset)
    _forced_level(path, table["v(xcore.x_n)"], table["v(vb_lo)"], offset)

    period = 1 / RF_FREQUENCY
    read = STEP_PERIODS - SETTLE_PERIODS
    listed = (None,) + SMALL_LEVELS_DBM + LARGE_LEVELS_DBM
    emfs = []
    fundamentals = {side: [] for side in SIDES}
    shifts = {side: [] for side in SIDES}
    for number, level_dbm in enumerate(listed):
        start = (number * STEP_PERIODS + PEAK + SETTLE_PERIODS) * period
        try:
            emf = harmonics(time, table["v(rf_step)"], start, read, 1)[1][0]
            for side in SIDES:
                shift, amplitudes = harmonics(time, table[f"drawn_{side}"], start, read)
                shifts[side].append(shift)
                fundamentals[side].append(amplitudes[0])
        except MeasureError as error:
            raise ModelError(f"{path}, step {number + 1}: {error}") from None

        # the deck's envelope must hold the listed level up to its ramp
        amplitude = 0.0 if level_dbm is None else amplitude_from_dbm(level_dbm)
        inside = (time >= start) & (time <= ((number + 1) * STEP_PERIODS + PEAK) * period)
        envelope = table["v(envelope)"][inside]
        if numpy.max(numpy.abs(envelope - amplitude)) > STEP_TOLERANCE * max(amplitude, 1e-3):
            raise ModelError(f"{path}: step {number + 1} is not the listed level")
        if level_dbm is not None:
            emfs.append(emf)
    return _Run(level, bias, numpy.array(emfs),
                {side: numpy.array(values[1:]) for side, values in fundamentals.items()},
                {side: numpy.array(values) for side, values in shifts.items()})


def _delay(ratios):
    """Delay within a quarter RF period that makes the small-signal ratios real."""
    omega = 2 * math.pi * RF_FREQUENCY
    total = numpy.sum(numpy.asarray(ratios) ** 2)
    if total == 0:
        raise ModelError("the forced runs give no RF current")
    return float(-numpy.angle(total) / (2 * omega))


def _least_squares(matrix, target, what):
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError(f"too few independent steps for {what}")
    return solution


def fit_level(amplitudes, gains, shifts, rest, small, order=ORDER):
    """c_0 to c_order of one side at one level.

    amplitudes are the EMF amplitudes of the RF steps, the first small of
    them below the large-signal range, gains the signed fundamental current
    over amplitude, shifts the DC currents and rest the DC current without
    RF. c_1 and c_3 come from the small steps, c_2 from their DC shift, and
    the higher orders from the large steps with the low ones fixed. Returns
    the coefficients and the two residuals.
    """
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    gains = numpy.asarray(gains, dtype=float)
    shifts = numpy.asarray(shifts, dtype=float)
    if amplitudes.ndim != 1 or gains.shape != amplitudes.shape or shifts.shape != amplitudes.shape:
        raise ModelError("a level's fit needs one gain and one DC level per amplitude")
    if not (numpy.isfinite(amplitudes).all() and numpy.isfinite(gains).all() and numpy.isfinite(shifts).all()):
        raise ModelError("a level's fit holds a value that is not finite")
    if order < 3 or small < 3 or not (numpy.diff(amplitudes) > 0).all() or amplitudes[0] <= 0:
        raise ModelError("a level's fit needs order 3 or more, three small steps and rising amplitudes")
    large = numpy.arange(len(amplitudes)) >= small
    small = ~large
    coefficients = numpy.zeros(order + 1)
    coefficients[0] = rest

    # small steps: c1, c3, then c2
    matrix = numpy.column_stack([numpy.ones(small.sum()), 0.75 * amplitudes[small] ** 2])
    coefficients[1], coefficients[3] = _least_squares(matrix, gains[small], "c1 and c3")
    coefficients[2] = _least_squares((0.5 * amplitudes[small] ** 2)[:, None], shifts[small] - rest, "c2")[0]

    # large steps: the higher orders with the low ones fixed
    odd = [k for k in range(5, order + 1, 2)]
    even = [k for k in range(4, order + 1, 2)]
    low_gain = coefficients[1] + 0.75 * coefficients[3] * amplitudes ** 2
    low_shift = rest + 0.5 * coefficients[2] * amplitudes ** 2
    if odd:
        matrix = numpy.column_stack([fundamental_factor(k) * amplitudes[large] ** (k - 1) for k in odd])
        coefficients[odd] = _least_squares(matrix, (gains - low_gain)[large], "the odd orders")
    if even:
        matrix = numpy.column_stack([shift_factor(k) * amplitudes[large] ** k for k in even])
        coefficients[even] = _least_squares(matrix, (shifts - low_shift)[large], "the even orders")

    # residuals over every step
    orders = numpy.arange(order + 1)
    gain_factors = numpy.array([fundamental_factor(k) for k in orders])
    shift_factors = numpy.array([shift_factor(k) for k in orders])
    fitted_gain = (coefficients * gain_factors * amplitudes[:, None] ** numpy.maximum(orders - 1, 0)).sum(axis=1)
    fitted_shift = (coefficients * shift_factors * amplitudes[:, None] ** orders).sum(axis=1)
    return (coefficients, float(numpy.max(numpy.abs(fitted_gain / gains - 1))),
            float(numpy.max(numpy.abs(fitted_shift - shifts))))


def transconductor(folder, order=ORDER):
    """The forced-x transconductor of both sides at every forced level."""
    runs = [_steps(folder, index, offset) for index, offset in enumerate(X_OFFSETS, start=1)]
    levels = numpy.array([run.level for run in runs])
    biases = [run.vb_lo for run in runs]
    if max(biases) - min(biases) > LEVEL_TOLERANCE:
        raise ModelError("vb_lo differs between the forced runs")
    omega = 2 * math.pi * RF_FREQUENCY
    count = len(SMALL_LEVELS_DBM)

    delays, coefficients, fundamental_residuals, shift_residuals = {}, {}, {}, {}
    for side in SIDES:
        ratios = [run.fundamentals[side] / run.emfs for run in runs]
        delays[side] = _delay([ratio[:count] for ratio in ratios])
        rows, misses, shifts = [], [], []
        for run, ratio in zip(runs, ratios):
            gains = (ratio * numpy.exp(1j * omega * delays[side])).real
            if (gains == 0).any() or len(set(numpy.sign(gains))) != 1:
                raise ModelError(f"forced runs, side {side}: the RF current changes sign between steps")
            row, miss, shift = fit_level(numpy.abs(run.emfs), gains, run.shifts[side][1:], run.shifts[side][0],
                                         count, order)
            rows.append(row)
            misses.append(miss)
            shifts.append(shift)
        coefficients[side] = numpy.array(rows)
        fundamental_residuals[side] = numpy.array(misses)
        shift_residuals[side] = numpy.array(shifts)
    return Transconductor(levels, biases[0], delays, coefficients, fundamental_residuals, shift_residuals)


# ----------------------------------------------------------------------------
# Quad-source capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SourceCapacitance:
    """Capacitance of each quad-source node to AC ground in farads, per forced level and gate bias.

    held[side] and crossing[side] are the self terms, mutual[bias] the
    capacitance that one node's drive pulls out of the other.
    """
    levels: numpy.ndarray
    held: dict
    crossing: dict
    mutual: dict


def _admittance(folder, name, frequency, offset):
    """Vectors of one admittance run, checked for its frequency, and the forced level of side p."""
    path = os.path.join(folder, name)
    vectors = complex_table(folder, name)
    missing = [vector for vector in ("frequency", "y_p", "y_n", "y_np", "y_pn", "level_p", "level_n", "vb_lo")
               if vector not in vectors]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    found = vectors["frequency"].real
    if len(found) != 1 or abs(found[0] / frequency - 1) > 1e-6:
        raise ModelError(f"{path}: not one point at {frequency:.6g} Hz")
    bias_level = vectors["vb_lo"].real
    level = _forced_level(path, vectors["level_p"].real, bias_level, offset)
    _forced_level(path, vectors["level_n"].real, bias_level, offset)
    return vectors, level


def source_capacitance(folder):
    """C_x = Im(Y) / omega of each forcing source at twice the LO."""
    omega = 2 * math.pi * ADMITTANCE_FREQUENCY
    results = {bias: {side: [] for side in SIDES} for bias in GATE_BIASES}
    mutual = {bias: [] for bias in GATE_BIASES}
    levels = []
    for bias in GATE_BIASES:
        for index, offset in enumerate(X_OFFSETS, start=1):
            name = f"admittance_{bias}_{index}.txt"
            path = os.path.join(folder, name)
            vectors, level = _admittance(folder, name, ADMITTANCE_FREQUENCY, offset)
            if bias == GATE_BIASES[0]:
                levels.append(level)
            elif abs(levels[index - 1] - level) > LEVEL_TOLERANCE:
                raise ModelError(f"{path}: level differs from the held run's")
            for side in SIDES:
                capacitance = vectors[f"y_{side}"][0].imag / omega
                if not capacitance > 0:
                    raise ModelError(f"{path}: side {side} is not capacitive")
                results[bias][side].append(capacitance)
            mutual[bias].append(-(vectors["y_np"][0].imag + vectors["y_pn"][0].imag) / (2 * omega))
    return SourceCapacitance(numpy.array(levels),
                             {side: numpy.array(values) for side, values in results["held"].items()},
                             {side: numpy.array(values) for side, values in results["crossing"].items()},
                             {bias: numpy.array(values) for bias, values in mutual.items()})


@dataclass(frozen=True)
class PairSide:
    """Admittance of the quad-source nodes with the quad off, per forced level, at the RF.

    Self and mutual terms, the mean of the two sides' own and of the two
    cross terms: the conductance holds the pair's drain conductance and the
    Miller feedback through its gate, and the capacitance everything on the
    node but the quad. A mutual term is the current drawn out of one node
    per volt at the other.
    """
    levels: numpy.ndarray
    conductance: numpy.ndarray
    mutual_conductance: numpy.ndarray
    capacitance: numpy.ndarray
    mutual_capacitance: numpy.ndarray


def pair_side(folder):
    """The pair side's admittance from the runs with the quad off."""
    omega = 2 * math.pi * RF_FREQUENCY
    levels, own, cross = [], [], []
    for index, offset in enumerate(X_OFFSETS, start=1):
        vectors, level = _admittance(folder, f"admittance_off_{index}.txt", RF_FREQUENCY, offset)
        levels.append(level)
        own.append((vectors["y_p"][0] + vectors["y_n"][0]) / 2)
        cross.append((vectors["y_np"][0] + vectors["y_pn"][0]) / 2)
    own, cross = numpy.array(own), numpy.array(cross)
    if not (own.imag > 0).all():
        raise ModelError("admittance_off: a node is not capacitive")
    return PairSide(numpy.array(levels), own.real, cross.real, own.imag / omega, cross.imag / omega)


# ----------------------------------------------------------------------------
# Quad device
# ----------------------------------------------------------------------------

def _spline_matrix(count):
    """Map from node values to the count + 2 coefficients of a natural uniform cubic B-spline."""
    system = numpy.zeros((count + 2, count + 2))
    for node in range(count):
        system[node, node:node + 3] = (1 / 6, 4 / 6, 1 / 6)
    system[count, 0:3] = (1, -2, 1)
    system[count + 1, count - 1:count + 2] = (1, -2, 1)
    return numpy.linalg.inv(system)[:, :count]


def _basis(fraction):
    """Cubic B-spline weights and their slopes at fractions of a cell, each of shape (..., 4)."""
    t = fraction[..., None]
    weights = numpy.concatenate([(1 - t) ** 3, 3 * t ** 3 - 6 * t ** 2 + 4,
                                 -3 * t ** 3 + 3 * t ** 2 + 3 * t + 1, t ** 3], axis=-1) / 6
    slopes = numpy.concatenate([-3 * (1 - t) ** 2, 9 * t ** 2 - 12 * t,
                                -9 * t ** 2 + 6 * t + 3, 3 * t ** 2], axis=-1) / 6
    return weights, slopes


@dataclass(frozen=True)
class DeviceCurrent:
    """Drain current and its partial derivatives; outside marks points clamped to the grid."""
    current: numpy.ndarray
    by_gate: numpy.ndarray
    by_source: numpy.ndarray
    by_drain: numpy.ndarray
    outside: numpy.ndarray


class Device:
    """Drain current of one quad device over gate-source, source and drain-source voltage.

    A tensor-product natural cubic spline through the table: it meets every
    grid point and is continuous in value, slope and curvature.
    """

    def __init__(self, gate_source, source, drain_source, currents):
        self.axes = [numpy.asarray(axis, dtype=float) for axis in (gate_source, source, drain_source)]
        currents = numpy.asarray(currents, dtype=float)
        if currents.shape != tuple(len(axis) for axis in self.axes):
            raise ModelError("device table shape does not match its axes")
        if not numpy.isfinite(currents).all():
            raise ModelError("device table holds a value that is not finite")
        self.steps = []
        for axis in self.axes:
            if len(axis) < 4:
                raise ModelError("a device table axis needs four points at least")
            steps = numpy.diff(axis)
            if not (steps > 0).all() or numpy.max(numpy.abs(steps / steps[0] - 1)) > 1e-6:
                raise ModelError("a device table axis is not evenly spaced")
            self.steps.append(float(steps.mean()))
        coefficients = currents
        for dimension, axis in enumerate(self.axes):
            coefficients = numpy.moveaxis(numpy.tensordot(_spline_matrix(len(axis)), coefficients,
                                                          axes=([1], [dimension])), 0, dimension)
        self.coefficients = numpy.ascontiguousarray(coefficients)
        self.flat = self.coefficients.ravel()

    def current(self, vg, vs, vd, clamp=False):
        """I_D into the drain and its slopes by vg, vs and vd, over arrays of one shape.

        A point off the grid raises ModelError, or with clamp=True is taken at
        the nearest edge and marked in outside.
        """
        vg, vs, vd = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vg, vs, vd)))
        shape = vg.shape
        coordinates = [(vg - vs).ravel(), vs.ravel(), (vd - vs).ravel()]
        outside = numpy.zeros(vg.size, dtype=bool)
        cells, weights, slopes = [], [], []
        for coordinate, axis, step in zip(coordinates, self.axes, self.steps):
            position = (coordinate - axis[0]) / step
            off = ~((position >= -1e-9) & (position <= len(axis) - 1 + 1e-9))
            if off.any() and not clamp:
                raise ModelError(f"{int(off.sum())} points lie outside the device table")
            outside |= off
            position = numpy.clip(position, 0, len(axis) - 1)
            cell = numpy.minimum(numpy.floor(position).astype(int), len(axis) - 2)
            weight, slope = _basis(position - cell)
            cells.append(cell[:, None] + numpy.arange(4))
            weights.append(weight)
            slopes.append(slope / step)
        # one gather of the 64 coefficients around each point, by flat index
        sizes = self.coefficients.shape
        base = (cells[0][:, 0] * sizes[1] + cells[1][:, 0]) * sizes[2] + cells[2][:, 0]
        corner = numpy.arange(4)
        offsets = ((corner[:, None, None] * sizes[1] + corner[None, :, None]) * sizes[2]
                   + corner[None, None, :]).ravel()
        block = self.flat[base[:, None] + offsets]

        # contract one axis at a time, drain-source first
        count = block.shape[0]
        flat = block.reshape(count, 16, 4)
        along = numpy.matmul(flat, weights[2][:, :, None]).reshape(count, 4, 4)
        along_slope = numpy.matmul(flat, slopes[2][:, :, None]).reshape(count, 4, 4)
        inner = numpy.matmul(along, weights[1][:, :, None])[..., 0]
        inner_source = numpy.matmul(along, slopes[1][:, :, None])[..., 0]
        inner_drain = numpy.matmul(along_slope, weights[1][:, :, None])[..., 0]
        value = (inner * weights[0]).sum(axis=1)
        by_gate_source = (inner * slopes[0]).sum(axis=1)
        by_source = (inner_source * weights[0]).sum(axis=1)
        by_drain_source = (inner_drain * weights[0]).sum(axis=1)
        return DeviceCurrent(value.reshape(shape), by_gate_source.reshape(shape),
                             (by_source - by_gate_source - by_drain_source).reshape(shape),
                             by_drain_source.reshape(shape), outside.reshape(shape))


def _blocks(path):
    """Vectors of a file of wrdata tables appended under repeats of one header."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: text that is not ASCII") from None
    if not lines:
        raise ModelError(f"{path}: empty file")
    header = lines[0].split()
    names = [name.lower() for name in header]
    rows = [line for line in lines[1:] if line.split() != header]
    try:
        data = numpy.loadtxt(rows, dtype=float, ndmin=2) if rows else numpy.empty((0, len(names)))
    except ValueError:
        raise ModelError(f"{path}: a row that is not {len(names)} numbers") from None
    if data.shape[0] == 0 or data.shape[1] != len(names) or not numpy.isfinite(data).all():
        raise ModelError(f"{path}: no rows, rows that do not match the {len(names)} names,"
                         " or a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _axis(values, what, path):
    """Grid points of one coordinate, its values rounded to a microvolt."""
    points = numpy.unique(numpy.round(values, 6))
    if len(points) < 4:
        raise ModelError(f"{path}: {what} takes fewer than four values")
    return points


def device(folder, name="device.txt"):
    """The quad device's table from the DC sweeps of the device deck."""
    path = os.path.join(folder, name)
    vectors = _blocks(path)
    missing = [vector for vector in ("v(g)", "v(s)", "v(d)", "drain") if vector not in vectors]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    coordinates = [vectors["v(g)"] - vectors["v(s)"], vectors["v(s)"], vectors["v(d)"] - vectors["v(s)"]]
    axes = [_axis(values, what, path) for values, what in zip(coordinates, ("V_GS", "V_S", "V_DS"))]
    indices = [numpy.searchsorted(axis, numpy.round(values, 6)) for axis, values in zip(axes, coordinates)]
    size = len(axes[0]) * len(axes[1]) * len(axes[2])
    flat = numpy.ravel_multi_index(indices, [len(axis) for axis in axes])
    if len(flat) != size or len(numpy.unique(flat)) != size:
        raise ModelError(f"{path}: the sweeps do not fill the grid once")
    currents = numpy.empty(size)
    currents[flat] = vectors["drain"]
    return Device(*axes, currents.reshape([len(axis) for axis in axes]))


# ----------------------------------------------------------------------------
# IF follower
# ----------------------------------------------------------------------------

class Follower:
    """Follower output against drain voltage, a monotone cubic through the DC transfer."""

    def __init__(self, inputs, outputs):
        inputs = numpy.asarray(inputs, dtype=float)
        outputs = numpy.asarray(outputs, dtype=float)
        if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
            raise ModelError("a follower transfer needs three input and output pairs at least")
        if not (numpy.diff(inputs) > 0).all() or not (numpy.diff(outputs) > 0).all():
            raise ModelError("the follower transfer does not rise")
        self.inputs, self.outputs = inputs, outputs
        self.tangents = _monotone_tangents(inputs, outputs)

    def _cells(self, drain):
        drain = numpy.asarray(drain, dtype=float)
        if (drain < self.inputs[0] - 1e-9).any() or (drain > self.inputs[-1] + 1e-9).any():
            raise ModelError(f"a drain voltage lies outside the follower's {self.inputs[0]:.3f}"
                             f" to {self.inputs[-1]:.3f} V")
        cell = numpy.clip(numpy.searchsorted(self.inputs, drain, side="right") - 1, 0, len(self.inputs) - 2)
        width = self.inputs[cell + 1] - self.inputs[cell]
        return cell, width, numpy.clip((drain - self.inputs[cell]) / width, 0, 1)

    def __call__(self, drain):
        cell, width, t = self._cells(drain)
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * self.outputs[cell] + (t ** 3 - 2 * t ** 2 + t) * width * self.tangents[cell]
                + (-2 * t ** 3 + 3 * t ** 2) * self.outputs[cell + 1] + (t ** 3 - t ** 2) * width * self.tangents[cell + 1])

    def slope(self, drain):
        cell, width, t = self._cells(drain)
        return ((6 * t ** 2 - 6 * t) * self.outputs[cell] / width + (3 * t ** 2 - 4 * t + 1) * self.tangents[cell]
                + (-6 * t ** 2 + 6 * t) * self.outputs[cell + 1] / width + (3 * t ** 2 - 2 * t) * self.tangents[cell + 1])


def _monotone_tangents(inputs, outputs):
    """Fritsch-Carlson tangents, which keep a cubic Hermite curve monotone."""
    secants = numpy.diff(outputs) / numpy.diff(inputs)
    tangents = numpy.empty_like(outputs)
    tangents[0], tangents[-1] = secants[0], secants[-1]
    tangents[1:-1] = (secants[:-1] + secants[1:]) / 2
    for index, secant in enumerate(secants):
        alpha, beta = tangents[index] / secant, tangents[index + 1] / secant
        length = math.hypot(alpha, beta)
        if length > 3:
            tangents[index] = 3 * alpha / length * secant
            tangents[index + 1] = 3 * beta / length * secant
    return tangents


def follower(folder, name="follower.txt"):
    """The IF follower's DC transfer from the forced deck."""
    table = load_table(folder, name, ["v(follow_p)", "v(if_p)"])
    return Follower(table["v(follow_p)"], table["v(if_p)"])
