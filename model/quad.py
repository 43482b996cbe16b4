# ============================================================================
# quad.py              the quad solved in time on two scales
# ============================================================================
"""The switching quad, its source nodes and its drains, solved in time.

The IF is slow against every node of the core (about 40 ps at a source node
and 3 ns at a drain against 500 ns), so the solution has two time scales
("ilmix architecture", section 5.1, and its design review, R20). At each
phase of the RF against the LO the RF is frozen in phase over one LO period,
and the periodic state of the nodes over that period is found by shooting.
The IF is then the drains' mean over the period taken as a function of the
phase.

Nodes and devices, as in the quad's netlist:

    M1  drain d_p, gate g_p, source x_p      M3  drain d_n, gate g_p, source x_n
    M2  drain d_n, gate g_n, source x_p      M4  drain d_p, gate g_n, source x_n

    C dx_p/dt + C_m dx_n/dt = I1 + I2 - J_p(v, x_p) - G (x_p - h_p) - G_m (x_n - h_n) + injection
    C dx_n/dt + C_m dx_p/dt = I3 + I4 - J_n(v, x_n) - G (x_n - h_n) - G_m (x_p - h_p) + injection
    C_d dd_p/dt = (V_DD - d_p) / R_L - I1 - I4
    C_d dd_n/dt = (V_DD - d_n) / R_L - I2 - I3
    tau dh/dt = x - h

J is the current that the transconductor and the bleed draw out of a source
node with the node held, a polynomial in the source EMF whose coefficients
follow V_x (R18). The pair side's admittance with the quad off adds a
conductance G, from the pair's drain and the Miller feedback through its
gate, which acts at RF and LO rates but not at DC, so it acts on x less h, a
copy of x high-passed at 1 / (2 pi tau). C is that admittance's capacitance
plus the quad's own, which each conducting device couples to its gate (R22).
I is the kit device's drain current from its table over V_G, V_S and V_D
(R19).
"""

import math
from dataclasses import dataclass, field

import numpy

from model import LO_FREQUENCY, RF_FREQUENCY, ModelError, amplitude_from_dbm

# Time points in one LO period
STEPS = 64

# Newton tolerances, volts
STEP_TOLERANCE = 1e-12
PERIOD_TOLERANCE = 1e-10

# Iteration limits
STEP_ITERATIONS = 30
PERIOD_ITERATIONS = 12

# LO periods run forward before shooting, so the source nodes settle
WARM_PERIODS = 2

# High-pass of the pair side's conductance, 53 MHz: full at the RF, none at the IF
HIGHPASS_SECONDS = 3e-9

# Node order in a state vector
X_P, X_N, D_P, D_N, H_P, H_N = range(6)
NODES = 6


@dataclass(frozen=True)
class Core:
    """What the solution needs of the core, its loads and its LO.

    pair(x) gives the pair side's conductance, mutual conductance,
    capacitance and mutual capacitance at V_x; held_capacitance(x) and
    crossing_capacitance(x) give a source node's whole capacitance with the
    gates held and at the crossing.
    """
    supply: float
    load_ohm: float
    drain_capacitance: float
    device: object
    transconductor: object
    pair: object
    held_capacitance: object
    crossing_capacitance: object
    lo_positive: object
    lo_negative: object
    steps: int = STEPS


@dataclass
class Solution:
    """Periodic states over one LO period, one row a case."""
    time: numpy.ndarray
    states: numpy.ndarray
    currents: numpy.ndarray
    iterations: int
    residual: float
    extra: dict = field(default_factory=dict)

    @property
    def drains(self):
        """Mean drain voltages over the period, d_p and d_n, one row a case."""
        return self.states[:, :, D_P:D_N + 1].mean(axis=1)

    @property
    def half_currents(self):
        """Quad-half currents I1 + I2 and I3 + I4 over the period."""
        currents = self.currents
        return numpy.stack([currents[..., 0] + currents[..., 1], currents[..., 2] + currents[..., 3]], axis=-1)

    @property
    def drain_source(self):
        """V_DS of M1 to M4 over the period."""
        states = self.states
        return numpy.stack([states[..., D_P] - states[..., X_P], states[..., D_N] - states[..., X_P],
                            states[..., D_N] - states[..., X_N], states[..., D_P] - states[..., X_N]], axis=-1)


# ----------------------------------------------------------------------------
# LO over one period
# ----------------------------------------------------------------------------

def _grid(core):
    period = 1 / LO_FREQUENCY
    time = numpy.arange(core.steps + 1) * period / core.steps
    gates = numpy.stack([core.lo_positive(time), core.lo_negative(time)], axis=-1)
    slopes = numpy.stack([core.lo_positive.derivative(time), core.lo_negative.derivative(time)], axis=-1)
    return time, gates, slopes


def _share_weight(share):
    """Channel share of a device that carries share of its half: 4 r (1 - r) below one half, 1 above."""
    share = numpy.clip(share, 0, 1)
    return numpy.where(share < 0.5, 4 * share * (1 - share), 1.0)


def quiescent(core, gates):
    """Source voltage, drain voltage and channel weights of a half with no RF, point by point.

    Each source node sits where its two devices carry what the transconductor
    draws at no RF, with the drains at the supply less the load's drop.
    """
    points = gates.shape[0]
    x = numpy.full(points, float(numpy.max(gates)) - 1.0)
    drain = numpy.full(points, core.supply)
    for _ in range(60):
        demand, demand_slope = core.transconductor.current(0, numpy.zeros(points), x)
        drain = core.supply - core.load_ohm * demand
        first = core.device.current(gates[:, 0], x, drain)
        second = core.device.current(gates[:, 1], x, drain)
        error = first.current + second.current - demand
        slope = first.by_source + second.by_source - demand_slope
        step = numpy.clip(-error / slope, -0.2, 0.2)
        x = x + step
        if numpy.max(numpy.abs(step)) < 1e-12:
            break
    else:
        raise ModelError("the quad's quiescent source voltage does not converge")
    first = core.device.current(gates[:, 0], x, drain).current
    second = core.device.current(gates[:, 1], x, drain).current
    share = first / numpy.maximum(first + second, 1e-18)
    return x, drain, _share_weight(share), _share_weight(1 - share)


def lo_terms(core, gates, slopes):
    """What the LO alone sets at each time point: the node matrices and the gates' injection.

    Returns the quiescent source and drain voltages, the capacitance matrix
    of the six states, the pair side's conductance and mutual conductance,
    and the current that the gates' slopes inject into each source node.
    """
    quiet_x, quiet_drain, first, second = quiescent(core, gates)
    conductance, mutual_conductance, capacitance, mutual_capacitance = core.pair(quiet_x)
    held = core.held_capacitance(quiet_x)
    crossing = core.crossing_capacitance(quiet_x)
    quad = numpy.maximum(held + (crossing - held) * (first + second - 1) - capacitance, 0.0)
    total = first + second
    injection = quad * (first * slopes[:, 0] + second * slopes[:, 1]) / total

    points = len(quiet_x)
    matrix = numpy.zeros((points, NODES, NODES))
    matrix[:, X_P, X_P] = matrix[:, X_N, X_N] = capacitance + quad
    matrix[:, X_P, X_N] = matrix[:, X_N, X_P] = mutual_capacitance
    matrix[:, D_P, D_P] = matrix[:, D_N, D_N] = core.drain_capacitance
    matrix[:, H_P, H_P] = matrix[:, H_N, H_N] = HIGHPASS_SECONDS
    return {"x": quiet_x, "drain": quiet_drain, "matrix": matrix, "conductance": conductance,
            "mutual_conductance": mutual_conductance, "injection": injection, "quad_capacitance": quad}


# ----------------------------------------------------------------------------
# Node equations
# ----------------------------------------------------------------------------

def _parts(result):
    """Current and its slopes by source and drain voltage from a device's result."""
    return result.current, result.by_source, result.by_drain


def _currents(core, states, gates, drives, conductance, mutual, injection):
    """Node currents f(y) and their Jacobian, and the four device currents.

    states has shape (cases, 6), gates (2,), drives (cases, 2) the EMF that
    each side's transconductor sees; conductance, mutual and injection are
    the LO terms at this time point.
    """
    x_p, x_n, d_p, d_n, h_p, h_n = (states[:, index] for index in range(NODES))
    g_p, g_n = numpy.broadcast_to(gates[..., 0], x_p.shape), numpy.broadcast_to(gates[..., 1], x_p.shape)
    # M1 to M4 in one call of the table
    result = core.device.current(numpy.stack([g_p, g_n, g_p, g_n]), numpy.stack([x_p, x_p, x_n, x_n]),
                                 numpy.stack([d_p, d_n, d_n, d_p]))
    (i1, i2, i3, i4), (s1, s2, s3, s4), (e1, e2, e3, e4) = _parts(result)
    j_p, k_p = core.transconductor.current(0, drives[:, 0], x_p)
    j_n, k_n = core.transconductor.current(1, drives[:, 1], x_n)
    load = 1 / core.load_ohm
    fast_p, fast_n = x_p - h_p, x_n - h_n

    node = numpy.empty_like(states)
    node[:, X_P] = i1 + i2 - j_p - conductance * fast_p - mutual * fast_n + injection
    node[:, X_N] = i3 + i4 - j_n - conductance * fast_n - mutual * fast_p + injection
    node[:, D_P] = (core.supply - d_p) * load - i1 - i4
    node[:, D_N] = (core.supply - d_n) * load - i2 - i3
    node[:, H_P] = fast_p
    node[:, H_N] = fast_n

    jacobian = numpy.zeros(states.shape + (NODES,))
    jacobian[:, X_P, X_P] = s1 + s2 - k_p - conductance
    jacobian[:, X_P, X_N] = -mutual
    jacobian[:, X_P, H_P] = conductance
    jacobian[:, X_P, H_N] = mutual
    jacobian[:, X_P, D_P] = e1
    jacobian[:, X_P, D_N] = e2
    jacobian[:, X_N, X_N] = s3 + s4 - k_n - conductance
    jacobian[:, X_N, X_P] = -mutual
    jacobian[:, X_N, H_N] = conductance
    jacobian[:, X_N, H_P] = mutual
    jacobian[:, X_N, D_N] = e3
    jacobian[:, X_N, D_P] = e4
    jacobian[:, D_P, D_P] = -load - e1 - e4
    jacobian[:, D_P, X_P] = -s1
    jacobian[:, D_P, X_N] = -s4
    jacobian[:, D_N, D_N] = -load - e2 - e3
    jacobian[:, D_N, X_P] = -s2
    jacobian[:, D_N, X_N] = -s3
    jacobian[:, H_P, X_P] = jacobian[:, H_N, X_N] = 1
    jacobian[:, H_P, H_P] = jacobian[:, H_N, H_N] = -1
    return node, jacobian, numpy.stack([i1, i2, i3, i4], axis=-1)


# ----------------------------------------------------------------------------
# Stepping
# ----------------------------------------------------------------------------

def _march(core, start, drive_at, points, terms, sensitivity):
    """Trapezoidal steps from start over the time points.

    drive_at(index) gives the EMF of each case and side at that point, and
    terms holds the LO terms at every point. With sensitivity the product of
    the steps' Jacobians, d y_end / d y_start, comes back too.
    """
    time = points
    step = time[1] - time[0]
    gates, matrix, conductance = terms["gates"], terms["matrix"], terms["conductance"]
    mutual, injection = terms["mutual_conductance"], terms["injection"]
    cases = start.shape[0]
    states = numpy.empty((cases, len(time), NODES))
    currents = numpy.empty((cases, len(time), 4))
    states[:, 0] = start

    def evaluate(index, guess):
        return _currents(core, guess, gates[index], drive_at(index), conductance[index], mutual[index],
                         injection[index])

    node, jacobian, devices = evaluate(0, start)
    currents[:, 0] = devices
    product = numpy.broadcast_to(numpy.eye(NODES), (cases, NODES, NODES)).copy() if sensitivity else None
    for index in range(1, len(time)):
        mass = (matrix[index] + matrix[index - 1]) / (2 * step)
        previous = states[:, index - 1]
        guess = previous if index < 2 else 2 * previous - states[:, index - 2]
        # The last evaluation stands for the converged point, which it misses by
        # less than the tolerance.
        for _ in range(STEP_ITERATIONS):
            new_node, new_jacobian, devices = evaluate(index, guess)
            residual = (guess - previous) @ mass.T - (new_node + node) / 2
            change = numpy.linalg.solve(mass - new_jacobian / 2, -residual[..., None])[..., 0]
            guess = guess + change
            if numpy.max(numpy.abs(change)) < STEP_TOLERANCE:
                break
        else:
            raise ModelError("a time step of the quad does not converge")
        if sensitivity:
            product = numpy.linalg.solve(mass - new_jacobian / 2, (mass + jacobian / 2) @ product)
        states[:, index] = guess
        currents[:, index] = devices
        node, jacobian = new_node, new_jacobian
    return states, currents, product


def _start(terms, cases):
    start = numpy.empty((cases, NODES))
    start[:, [X_P, X_N, H_P, H_N]] = terms["x"][0]
    start[:, [D_P, D_N]] = terms["drain"][0]
    return start


_QUIET = {}


def _shoot(core, start, drive_at, time, terms):
    """Newton on the start of the period until the period closes on itself."""
    for iteration in range(1, PERIOD_ITERATIONS + 1):
        states, currents, product = _march(core, start, drive_at, time, terms, True)
        residual = states[:, -1] - start
        worst = float(numpy.max(numpy.abs(residual)))
        if worst < PERIOD_TOLERANCE:
            return states, currents, iteration, worst
        change = numpy.linalg.solve(product - numpy.eye(NODES), -residual[..., None])[..., 0]
        start = start + change
    raise ModelError(f"the quad's periodic state does not converge ({worst:.3g} V left)")


def _quiet_start(core, time, terms):
    """Start of the periodic state with the LO alone, which every case's shooting starts from."""
    key = id(core)
    if key in _QUIET and _QUIET[key][0] is core:
        return _QUIET[key][1]
    silent = numpy.zeros((1, 2))

    def drive_at(index):
        return silent

    start = _start(terms, 1)
    for _ in range(WARM_PERIODS):
        states, _, _ = _march(core, start, drive_at, time, terms, False)
        start = states[:, -1]
    states, _, _, _ = _shoot(core, start, drive_at, time, terms)
    _QUIET[key] = (core, states[:, 0].copy())
    return _QUIET[key][1]


def periodic(core, drives):
    """Periodic state over one LO period for each case.

    drives has shape (cases, steps + 1, 2): the EMF of each side's
    transconductor over the period, equal at both ends. Every case starts
    its shooting from the periodic state of the LO alone.
    """
    drives = numpy.asarray(drives, dtype=float)
    time, gates, slopes = _grid(core)
    if drives.ndim != 3 or drives.shape[1:] != (len(time), 2):
        raise ModelError(f"drives must have shape (cases, {len(time)}, 2)")
    terms = lo_terms(core, gates, slopes)
    terms["gates"] = gates

    def drive_at(index):
        return drives[:, index]

    start = numpy.repeat(_quiet_start(core, time, terms), drives.shape[0], axis=0)
    states, currents, iteration, worst = _shoot(core, start, drive_at, time, terms)
    return Solution(time[:-1], states[:, :-1], currents[:, :-1], iteration, worst,
                    {"quiet_x": terms["x"][:-1], "quad_capacitance": terms["quad_capacitance"][:-1]})


# ----------------------------------------------------------------------------
# Drives
# ----------------------------------------------------------------------------

def tone_drives(core, amplitudes, delays):
    """Each side's EMF over one LO period for RF tones of complex amplitude.

    An RF tone at the LO frequency plus the IF, frozen over one LO period, is
    Re(A exp(j w_LO t)), A carrying its phase against the LO. delays holds
    each side's delay of its transconductor.
    """
    amplitudes = numpy.asarray(amplitudes, dtype=complex).ravel()
    time = numpy.arange(core.steps + 1) / (core.steps * LO_FREQUENCY)
    drives = numpy.empty((len(amplitudes), len(time), 2))
    for side, delay in enumerate(delays):
        phase = numpy.exp(2j * math.pi * LO_FREQUENCY * (time - delay))
        drives[:, :, side] = (amplitudes[:, None] * phase[None, :]).real
    return drives


# ----------------------------------------------------------------------------
# IF from the phases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mixer:
    """The quad's core with its followers, delays and IF response.

    follower maps a drain voltage to the follower's output at DC; response(f)
    is the IF transfer at f relative to DC, loads and followers together;
    pin_share is the rf pin's voltage over the source EMF at the RF.
    """
    core: Core
    delays: tuple
    follower: object
    response: object
    pin_share: float
    if_frequency: float


def outputs(mixer, amplitudes):
    """Follower output difference, quasi-static at the IF, for each RF amplitude, and the solution."""
    solution = periodic(mixer.core, tone_drives(mixer.core, amplitudes, mixer.delays))
    drains = solution.drains
    return mixer.follower(drains[:, 0]) - mixer.follower(drains[:, 1]), solution


def _phases(count):
    return numpy.exp(2j * math.pi * numpy.arange(count) / count)


def single_tone(mixer, emfs, phases=16):
    """IF amplitude at the follower outputs for tones of peak EMF emfs, phases per tone.

    Returns the complex IF at the pins per unit EMF for each level, and the solution.
    """
    emfs = numpy.atleast_1d(numpy.asarray(emfs, dtype=float))
    turns = _phases(phases)
    output, solution = outputs(mixer, (emfs[:, None] * turns[None, :]).ravel())
    output = output.reshape(len(emfs), phases)
    fundamental = 2 * numpy.mean(output * numpy.conj(turns)[None, :], axis=1)
    return fundamental * mixer.response(mixer.if_frequency) / emfs, solution


def conversion(mixer, emf, phases=16):
    """Conversion gain at the rf pin, least quad-half current and least quad V_DS for one tone."""
    fundamental, solution = single_tone(mixer, [emf], phases)
    gain = abs(fundamental[0]) / abs(mixer.pin_share)
    return gain, float(solution.half_currents.min()), float(solution.drain_source.min()), solution


def extremes(mixer, emf, phases=16):
    """Least quad-half current and least quad V_DS over the LO period and the RF phases of one tone."""
    if not math.isfinite(emf) or emf < 0:
        raise ModelError(f"the tone's EMF {emf!r} is not a level")
    solution = periodic(mixer.core, tone_drives(mixer.core, emf * _phases(phases), mixer.delays))
    return float(solution.half_currents.min()), float(solution.drain_source.min())


def two_tone(mixer, emf, spacing, grid=8):
    """Fundamentals and third-order products of two equal tones, on a grid of their phases.

    The tones lie at the IF and the IF plus spacing; the products at the IF
    less spacing and at the IF plus twice spacing. Returns the four IF
    amplitudes at the pins, in that order: lower tone, upper tone, lower
    product, upper product.
    """
    turns = _phases(grid)
    first, second = numpy.meshgrid(turns, turns, indexing="ij")
    output, _ = outputs(mixer, (emf * (first + second)).ravel())
    output = output.reshape(grid, grid)

    def component(m, n):
        return 2 * numpy.mean(output * numpy.conj(first) ** m * numpy.conj(second) ** n)

    low = mixer.if_frequency
    return (abs(component(1, 0) * mixer.response(low)),
            abs(component(0, 1) * mixer.response(low + spacing)),
            abs(component(2, -1) * mixer.response(low - spacing)),
            abs(component(-1, 2) * mixer.response(low + 2 * spacing)))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# Levels of the compression runs, dBm available: a coarse pass from the
# lowest level up to the highest fitted one, then a fine pass inside the step
# that crosses 1 dB. Every corner's 1 dB points lie above -15 dBm.
COMPRESSION_LOWEST_DBM = -21.0
BLOCKER_LOWEST_DBM = -24.0
COARSE_STEP_DB = 3.0
FINE_POINTS = 4
COMPRESSION_PHASES = 8

# Wanted tone beside a blocker, and the blocker's offset
# The wanted tone is small, so its output holds only its first harmonic in
# its own phase, and three phases of it keep that apart from the rest.
WANTED_DBM = -40.0
BLOCKER_OFFSET = 2e6
BLOCKER_PHASES = 8
WANTED_PHASES = 3


def _one_db(levels, gains, reference):
    """Level where the gain first falls 1 dB below reference, interpolated in dB, or None."""
    drop = 20 * numpy.log10(gains / reference) + 1
    below = numpy.nonzero(drop <= 0)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        raise ModelError(f"already compressed at {levels[0]:.1f} dBm")
    share = drop[index - 1] / (drop[index - 1] - drop[index])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def _search(gain_at, reference, lowest, highest):
    """1 dB point of gain_at (levels in dBm to gains) on a coarse grid, then a fine one."""
    coarse = numpy.arange(lowest, highest + 1e-9, COARSE_STEP_DB)
    gains = gain_at(coarse)
    rough = _one_db(coarse, gains, reference)
    if rough is None:
        raise ModelError(f"no 1 dB compression up to {coarse[-1]:.1f} dBm, the highest fitted level")
    index = int(numpy.searchsorted(coarse, rough))
    fine = numpy.linspace(coarse[index - 1], coarse[index], FINE_POINTS)
    fine_gains = gain_at(fine)
    return _one_db(fine, fine_gains, reference), {"levels": coarse.tolist(), "gains": gains.tolist()}


def input_compression(mixer, reference, highest):
    """Input 1 dB compression of one tone, dBm, and the coarse gain curve."""
    def gain_at(levels):
        emfs = numpy.array([amplitude_from_dbm(level) for level in levels])
        fundamental, _ = single_tone(mixer, emfs, COMPRESSION_PHASES)
        return numpy.abs(fundamental)

    return _search(gain_at, reference, COMPRESSION_LOWEST_DBM, highest)


def blocker_compression(mixer, highest):
    """Level of a blocker BLOCKER_OFFSET above the wanted tone that compresses it by 1 dB, dBm."""
    wanted = amplitude_from_dbm(WANTED_DBM)
    wanted_turns = _phases(WANTED_PHASES)
    blocker_turns = _phases(BLOCKER_PHASES)

    def gain_at(levels):
        blockers = numpy.array([amplitude_from_dbm(level) for level in levels])
        amplitudes = (wanted * wanted_turns[None, :, None]
                      + blockers[:, None, None] * blocker_turns[None, None, :])
        output, _ = outputs(mixer, amplitudes.ravel())
        output = output.reshape(amplitudes.shape)
        fundamental = 2 * numpy.mean(output * numpy.conj(wanted_turns)[None, :, None], axis=(1, 2))
        return numpy.abs(fundamental) / wanted

    reference = gain_at(numpy.array([WANTED_DBM - 20]))[0]
    return _search(gain_at, reference, BLOCKER_LOWEST_DBM, highest)


# ----------------------------------------------------------------------------
# Whole IF periods in time, for the check outside CI
# ----------------------------------------------------------------------------

def transient(core, periods, emf_of_time, delays, settle_periods=20):
    """The nodes through settle_periods plus periods LO periods, every step solved in time.

    emf_of_time(t) gives the source EMF at the times t. Returns the time,
    states and currents after the settling periods.
    """
    time, gates, slopes = _grid(core)
    terms = lo_terms(core, gates, slopes)
    steps = core.steps
    total = settle_periods + periods
    index = numpy.arange(total * steps + 1)
    phase = index % steps
    long_time = index * (time[1] - time[0])
    long_terms = {name: terms[name][phase] for name in
                  ("matrix", "conductance", "mutual_conductance", "injection")}
    long_terms["gates"] = gates[phase]
    drives = numpy.stack([emf_of_time(long_time - delay) for delay in delays], axis=-1)
    states, currents, _ = _march(core, _start(terms, 1), lambda at: drives[None, at], long_time, long_terms,
                                 False)
    keep = index >= settle_periods * steps
    return long_time[keep], states[0, keep], currents[0, keep]


# ----------------------------------------------------------------------------
# Transconductor and source-node capacitance against V_x
# ----------------------------------------------------------------------------

def _natural_spline(knots, values):
    """Second derivatives of the natural cubic spline through values at knots."""
    count = len(knots)
    steps = numpy.diff(knots)
    system = numpy.zeros((count, count))
    right = numpy.zeros((count,) + values.shape[1:])
    system[0, 0] = system[-1, -1] = 1
    for index in range(1, count - 1):
        system[index, index - 1] = steps[index - 1]
        system[index, index] = 2 * (steps[index - 1] + steps[index])
        system[index, index + 1] = steps[index]
        right[index] = 6 * ((values[index + 1] - values[index]) / steps[index]
                            - (values[index] - values[index - 1]) / steps[index - 1])
    return numpy.linalg.solve(system, right)


class Demand:
    """Current drawn out of each source node, sum c_k(V_x) v^k, from the forced-x fits.

    Each coefficient follows V_x along the natural cubic spline through the
    forced levels. Outside the levels the coefficients are held at the
    nearest level's, and the most points outside in one call is kept, so
    that a run can say how far it left the fits.
    """

    def __init__(self, levels, coefficients):
        self.levels = numpy.asarray(levels, dtype=float)
        if self.levels.ndim != 1 or self.levels.size < 2 or not (numpy.diff(self.levels) > 0).all():
            raise ModelError("the forced x levels must be two or more and rising")
        self.sides = []
        for side in coefficients:
            side = numpy.asarray(side, dtype=float)
            if side.ndim != 2 or side.shape[0] != self.levels.size:
                raise ModelError("the transconductor's coefficients need one row a forced level")
            self.sides.append((side, _natural_spline(self.levels, side)))
        self.outside = 0

    def _spline(self, side, x):
        """Every coefficient of a side at x, and its slope by x; x held within the levels."""
        values, curvatures = self.sides[side]
        knots = self.levels
        clipped = numpy.clip(x, knots[0], knots[-1])
        self.outside = max(self.outside, int(numpy.count_nonzero(clipped != x)))
        cell = numpy.clip(numpy.searchsorted(knots, clipped) - 1, 0, len(knots) - 2)
        width = (knots[cell + 1] - knots[cell])[..., None]
        right = ((clipped - knots[cell])[..., None]) / width
        left = 1 - right
        low, high = values[cell], values[cell + 1]
        low_curve, high_curve = curvatures[cell], curvatures[cell + 1]
        value = (left * low + right * high
                 + ((left ** 3 - left) * low_curve + (right ** 3 - right) * high_curve) * width ** 2 / 6)
        slope = ((high - low) / width
                 + ((1 - 3 * left ** 2) * low_curve + (3 * right ** 2 - 1) * high_curve) * width / 6)
        inside = ((x >= knots[0]) & (x <= knots[-1]))[..., None]
        return value, numpy.where(inside, slope, 0.0)

    def coefficient(self, side, order, x):
        """c_order of a side at V_x, held beyond the levels."""
        return self._spline(side, numpy.asarray(x, dtype=float))[0][..., order]

    def current(self, side, v, x):
        v, x = numpy.broadcast_arrays(numpy.asarray(v, dtype=float), numpy.asarray(x, dtype=float))
        values, slopes = self._spline(side, x)
        powers = v[..., None] ** numpy.arange(values.shape[-1])
        return (values * powers).sum(axis=-1), (slopes * powers).sum(axis=-1)


class Capacitance:
    """C_x against V_x at one gate bias, straight between the levels and held beyond them."""

    def __init__(self, levels, values):
        self.levels = numpy.asarray(levels, dtype=float)
        self.values = numpy.asarray(values, dtype=float)
        if self.levels.shape != self.values.shape or self.levels.size < 1:
            raise ModelError("C_x needs one value a level")
        if not (self.values > 0).all():
            raise ModelError("a C_x value is not positive")

    def __call__(self, x):
        return numpy.interp(x, self.levels, self.values)


# ----------------------------------------------------------------------------
# Held core at the RF
# ----------------------------------------------------------------------------

def held_gain(core, delays, vb_lo, bias, transimpedance, frequency=None):
    """Differential drain voltage per volt of EMF with the gates held, as the held .ac run.

    The held deck sets lo_qp 0.5 V above vb_lo and lo_qn 0.5 V below, so M1
    and M3 conduct. The RF current of each side divides between the source
    nodes' admittance and the devices, and the drains' difference is the
    transimpedance between them times half the difference of what the drains
    give up ("ilmix architecture", section 5.1, and its design review, R18).
    """
    omega = 2 * math.pi * (RF_FREQUENCY if frequency is None else frequency)
    highpass = 1j * omega * HIGHPASS_SECONDS / (1 + 1j * omega * HIGHPASS_SECONDS)
    gates = (vb_lo + 0.5, vb_lo - 0.5)
    sources = numpy.array([bias["x_p"], bias["x_n"]])
    drains = {"p": bias["out_p"], "n": bias["out_n"]}
    # device, side, gate, drain: M1 to M4
    devices = ((0, gates[0], "p"), (0, gates[1], "n"), (1, gates[0], "n"), (1, gates[1], "p"))
    slopes = [core.device.current(numpy.array([gate]), sources[side:side + 1],
                                  numpy.array([drains[drain]])).by_source[0]
              for side, gate, drain in devices]

    system = numpy.zeros((2, 2), dtype=complex)
    currents = numpy.zeros(2, dtype=complex)
    for side in (0, 1):
        x = sources[side:side + 1]
        conductance, mutual_conductance, _, mutual_capacitance = (float(value[0]) for value in core.pair(x))
        _, demand_slope = core.transconductor.current(side, numpy.zeros(1), x)
        own = sum(slope for (where, _, _), slope in zip(devices, slopes) if where == side)
        system[side, side] = (1j * omega * core.held_capacitance(x)[0] + conductance * highpass
                              + demand_slope[0] - own)
        system[side, 1 - side] = 1j * omega * mutual_capacitance + mutual_conductance * highpass
        currents[side] = core.transconductor.coefficient(side, 1, x)[0] * numpy.exp(-1j * omega * delays[side])
    nodes = numpy.linalg.solve(system, -currents)
    drawn = {"p": 0j, "n": 0j}
    for (side, _, drain), slope in zip(devices, slopes):
        drawn[drain] += slope * nodes[side]
    return transimpedance * (drawn["p"] - drawn["n"]) / 2
