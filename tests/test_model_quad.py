# ============================================================================
# test_model_quad.py   the quad solved in time, on a square-law device
# ============================================================================

import math
from types import SimpleNamespace

import numpy
import pytest

from model import LO_FREQUENCY, ModelError, amplitude_from_dbm, dbm_from_amplitude, quad

SUPPLY = 3.3
LOAD_OHM = 1400.0
HALF_CURRENT = 0.85e-3


class SquareLaw:
    """A smooth square-law device with body effect and channel-length modulation."""

    def __init__(self, gain=40e-3):
        self.gain = gain

    def current(self, vg, vs, vd):
        vg, vs, vd = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vg, vs, vd)))
        threshold = 0.6 + 0.2 * (numpy.sqrt(0.8 + vs) - math.sqrt(0.8))
        threshold_slope = 0.1 / numpy.sqrt(0.8 + vs)
        slope_factor = 0.06
        scaled = (vg - vs - threshold) / slope_factor
        overdrive = slope_factor * numpy.logaddexp(0, scaled)
        rising = 1 / (1 + numpy.exp(-scaled))
        modulation = 1 + 0.05 * (vd - vs)
        current = 0.5 * self.gain * overdrive ** 2 * modulation
        by_overdrive = self.gain * overdrive * rising * modulation
        by_drain = 0.5 * self.gain * overdrive ** 2 * 0.05
        return SimpleNamespace(current=current, by_gate=by_overdrive,
                               by_source=-by_overdrive * (1 + threshold_slope) - by_drain, by_drain=by_drain)


class Sine:
    def __init__(self, sign, common=2.4, amplitude=0.56):
        self.sign, self.common, self.amplitude = sign, common, amplitude

    def __call__(self, time):
        return self.common + self.sign * self.amplitude * numpy.cos(2 * math.pi * LO_FREQUENCY * time)

    def derivative(self, time):
        omega = 2 * math.pi * LO_FREQUENCY
        return -self.sign * self.amplitude * omega * numpy.sin(omega * time)


def _demand(a1=3.5e-3, a3=-3.7e-3, share=0.5):
    levels = numpy.array([1.0, 1.4, 1.8, 2.2])
    rows = []
    for side, part in ((1, share), (-1, 1 - share)):
        coefficients = numpy.zeros((4, 4))
        coefficients[:, 0] = HALF_CURRENT
        coefficients[:, 1] = 2 * part * side * a1
        coefficients[:, 3] = 2 * part * side * a3
        rows.append(coefficients)
    return quad.Demand(levels, rows)


def _pair(conductance=0.0, mutual=0.0, capacitance=100e-15, mutual_capacitance=0.0):
    def pair(x):
        x = numpy.asarray(x, dtype=float)
        return tuple(numpy.full(x.shape, value) for value in
                     (conductance, mutual, capacitance, mutual_capacitance))
    return pair


def _core(capacitance=110e-15, demand=None, steps=64, pair=None):
    pair = pair or _pair(capacitance=0.8 * capacitance)
    return quad.Core(SUPPLY, LOAD_OHM, 2.1e-12, SquareLaw(), demand or _demand(), pair,
                     quad.Capacitance([1.0, 2.2], [capacitance, capacitance]),
                     quad.Capacitance([1.0, 2.2], [capacitance * 1.3, capacitance * 1.3]),
                     Sine(1), Sine(-1), steps)


def _mixer(core):
    return quad.Mixer(core, (0.0, 0.0), lambda drain: drain, lambda frequency: 1.0, 1.0, 2e6)


def test_periodic_state_closes_on_itself():
    core = _core()
    solution = quad.periodic(core, quad.tone_drives(core, [0.02, 0.02j], (0.0, 0.0)))
    assert solution.residual < quad.PERIOD_TOLERANCE
    assert solution.states.shape == (2, core.steps, quad.NODES)
    # every quad half keeps its quiescent current on average
    assert solution.half_currents.mean() == pytest.approx(HALF_CURRENT, rel=0.02)


def test_no_rf_gives_equal_drains():
    core = _core()
    solution = quad.periodic(core, quad.tone_drives(core, [0.0], (0.0, 0.0)))
    drains = solution.drains[0]
    assert drains[0] == pytest.approx(drains[1], abs=1e-9)
    # the load's drop within 0.5 %: the gates' injection sums to zero only as the steps shrink
    assert drains[0] == pytest.approx(SUPPLY - LOAD_OHM * HALF_CURRENT, abs=6e-3)


def test_small_tones_convert_in_proportion():
    mixer = _mixer(_core(demand=_demand(a3=0.0)))
    gains, _ = quad.single_tone(mixer, [1e-3, 4e-3], phases=8)
    assert abs(gains[1]) == pytest.approx(abs(gains[0]), rel=1e-5)


def test_gain_near_the_switching_limit():
    # fast switching, small C_x: close to 2/pi of a1 on each load, both loads together
    mixer = _mixer(_core(capacitance=1e-15, demand=_demand(a3=0.0)))
    gains, _ = quad.single_tone(mixer, [1e-3], phases=8)
    ideal = 3.5e-3 * (2 / math.pi) * 2 * LOAD_OHM
    assert abs(gains[0]) == pytest.approx(ideal, rel=0.05)
    assert abs(gains[0]) < ideal


def test_source_capacitance_costs_gain():
    small = abs(quad.single_tone(_mixer(_core(capacitance=50e-15)), [1e-3], phases=8)[0][0])
    large = abs(quad.single_tone(_mixer(_core(capacitance=300e-15)), [1e-3], phases=8)[0][0])
    assert large < small


def test_third_order_intercept_of_the_transconductor_alone():
    # with a fast quad the intercept is the cubic's, sqrt(4 a1 / 3 |a3|)
    mixer = _mixer(_core(capacitance=1e-15))
    level = -30.0
    lower, upper, lower_product, upper_product = quad.two_tone(mixer, amplitude_from_dbm(level), 0.5e6)
    intercept = level + 10 * math.log10(lower / lower_product)
    expected = dbm_from_amplitude(math.sqrt(4 * 3.5e-3 / (3 * 3.7e-3)))
    assert intercept == pytest.approx(expected, abs=0.3)
    assert upper_product == pytest.approx(lower_product, rel=1e-3)


def test_compression_below_the_intercept():
    mixer = _mixer(_core())
    reference = abs(quad.single_tone(mixer, [amplitude_from_dbm(-50)], phases=8)[0][0])
    compression, curve = quad.input_compression(mixer, reference, -3.0)
    assert -15 < compression < -3
    assert len(curve["levels"]) == len(curve["gains"])


def test_pair_conductance_costs_held_gain():
    core = _core(capacitance=1e-15, demand=_demand(a3=0.0))
    lossy = _core(capacitance=1e-15, demand=_demand(a3=0.0), pair=_pair(conductance=2e-3, capacitance=0.8e-15))
    bias = {"x_p": 1.6, "x_n": 1.6, "out_p": 2.1, "out_n": 2.1}
    plain = abs(quad.held_gain(core, (0.0, 0.0), 2.4, bias, -2 * LOAD_OHM))
    assert abs(quad.held_gain(lossy, (0.0, 0.0), 2.4, bias, -2 * LOAD_OHM)) < plain


def test_held_gain_divides_between_capacitance_and_device():
    core = _core(demand=_demand(a3=0.0))
    bias = {"x_p": 1.6, "x_n": 1.6, "out_p": 2.1, "out_n": 2.1}
    low = quad.held_gain(core, (0.0, 0.0), 2.4, bias, -2 * LOAD_OHM)
    faster = _core(capacitance=1e-15, demand=_demand(a3=0.0))
    high = quad.held_gain(faster, (0.0, 0.0), 2.4, bias, -2 * LOAD_OHM)
    assert abs(high) == pytest.approx(3.5e-3 * 2 * LOAD_OHM, rel=0.01)
    assert abs(low) < abs(high)


def test_demand_holds_coefficients_beyond_its_levels():
    demand = _demand()
    current, slope = demand.current(0, numpy.array([0.0, 0.0]), numpy.array([0.5, 1.5]))
    assert current == pytest.approx([HALF_CURRENT, HALF_CURRENT])
    assert demand.outside == 1
    with pytest.raises(ModelError):
        quad.Demand([1.0], [numpy.zeros((1, 2))])


def test_extremes_at_a_level_follow_the_tone():
    mixer = _mixer(_core())
    # no RF: the same least figures as the conversion's solution at no RF
    current, drain_source = quad.extremes(mixer, 0.0)
    solution = quad.periodic(mixer.core, quad.tone_drives(mixer.core, [0.0], (0.0, 0.0)))
    assert current == pytest.approx(float(solution.half_currents.min()), rel=1e-9)
    assert drain_source == pytest.approx(float(solution.drain_source.min()), rel=1e-9)
    # a large tone takes current from one half and swings the drains down
    large_current, large_drain_source = quad.extremes(mixer, amplitude_from_dbm(-10))
    assert large_current < current
    assert large_drain_source < drain_source


@pytest.mark.parametrize("emf", [-1e-3, float("nan"), float("inf")])
def test_extremes_refuse_a_garbled_level(emf):
    with pytest.raises(ModelError):
        quad.extremes(_mixer(_core()), emf)
