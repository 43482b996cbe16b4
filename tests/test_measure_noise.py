# ============================================================================
# test_measure_noise.py    noise factor and SSB noise figure
# ============================================================================

import math

import pytest

from measure import MeasureError
from measure.noise import conversion_gain, noise_factor, ssb_noise_figure_db

BOLTZMANN = 1.380649e-23
SOURCE_AT_T0 = 4 * BOLTZMANN * 290.0 * 50.0
T0_CELSIUS = 290.0 - 273.15


def test_source_alone_at_t0_is_0_db():
    factor = noise_factor(math.sqrt(SOURCE_AT_T0), T0_CELSIUS)
    assert 10 * math.log10(factor) == pytest.approx(0.0, abs=1e-9)


def test_factor_removes_source_at_simulation_temperature():
    # At 27 C the source itself is 4kTR at 300.15 K, and F = 2 adds 4kT0R on top.
    source = 4 * BOLTZMANN * 300.15 * 50.0
    assert noise_factor(math.sqrt(source + SOURCE_AT_T0), 27.0) == pytest.approx(2.0, rel=1e-9)


def test_factor_at_other_source_resistance():
    source = 4 * BOLTZMANN * 233.15 * 200.0
    excess = 3 * 4 * BOLTZMANN * 290.0 * 200.0
    assert noise_factor(math.sqrt(source + excess), -40.0, source_ohm=200.0) == pytest.approx(4.0, rel=1e-9)


def test_density_below_source_refused():
    source = 4 * BOLTZMANN * 358.15 * 50.0
    with pytest.raises(MeasureError, match="below"):
        noise_factor(math.sqrt(0.99 * source), 85.0)
    # rounding just under the source's own noise is taken as the source alone
    assert noise_factor(math.sqrt(source * (1 - 1e-8)), 85.0) == 1.0


@pytest.mark.parametrize("density", [0.0, -1e-9, math.nan, math.inf])
def test_bad_density_refused(density):
    with pytest.raises(MeasureError):
        noise_factor(density, 27.0)


def test_ssb_known_case():
    # F_rf = 2 and F_if = 3: 10 log10(2 pi^2/4 + 3) = 8.99536 dB.
    source = 4 * BOLTZMANN * 300.15 * 50.0
    gain = 4.0
    output = gain * math.sqrt(3 * SOURCE_AT_T0)
    found = ssb_noise_figure_db(math.sqrt(source + SOURCE_AT_T0), 27.0, output, gain)
    assert found == pytest.approx(8.995361, abs=1e-5)


def test_ssb_quiet_mixer_is_switching_loss():
    found = ssb_noise_figure_db(math.sqrt(SOURCE_AT_T0), T0_CELSIUS, 1e-15, 10.0)
    assert found == pytest.approx(10 * math.log10(math.pi ** 2 / 4), abs=1e-6)


@pytest.mark.parametrize("output, gain", [(0.0, 4.0), (1e-8, 0.0), (1e-8, -4.0), (math.nan, 4.0)])
def test_ssb_refused(output, gain):
    with pytest.raises(MeasureError):
        ssb_noise_figure_db(1e-9, 27.0, output, gain)


def test_conversion_gain():
    assert conversion_gain(4.0, 1000.0, 500.0) == pytest.approx(4 / math.pi, rel=1e-12)
    assert conversion_gain(3 + 4j, -1000j, 250 - 0j) == pytest.approx(2 / math.pi * 5 * 0.25, rel=1e-12)


@pytest.mark.parametrize("values", [(0.0, 1000.0, 500.0), (4.0, 0.0, 500.0), (4.0, 1000.0, 0j),
                                    (4.0, math.inf, 500.0), (complex(math.nan, 0), 1000.0, 500.0)])
def test_conversion_gain_refused(values):
    with pytest.raises(MeasureError):
        conversion_gain(*values)
