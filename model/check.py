# ============================================================================
# check.py             two time scales against one solve in time
# ============================================================================
"""The model's two-time-scale solution against one solve through whole IF periods.

Run outside CI on the folder of a finished model bench, for example
`python3 -m model.check build/model-check/spec/model/tt 3.3`, which
`make model-check` runs. It builds the same quad from that folder's tables
and solves it step by step through whole IF
periods with the RF at its own frequency ("ilmix architecture", section
5.1): the gain at -30 dBm and the third-order products of two tones, each
through 2 us, the shortest span that holds whole periods of the LO and of
every IF. It prints each
figure from both solutions and their difference.
"""

import math
import sys
import time

import numpy

from model import IF_FREQUENCY, LO_FREQUENCY, ModelError, amplitude_from_dbm, quad

# The two tones' IFs, as in the two-tone record, and their common period
LOWER_IF = IF_FREQUENCY
UPPER_IF = IF_FREQUENCY + 0.5e6
COMMON_PERIOD = 2e-6

# LO periods run before the read, so the drains settle
SETTLE_PERIODS = 40


def _drain_means(core, states):
    """Drain voltages averaged over each LO period."""
    steps = core.steps
    periods = (states.shape[0] - 1) // steps
    drains = states[: periods * steps, quad.D_P:quad.D_N + 1].reshape(periods, steps, 2)
    return drains.mean(axis=1), periods


def _tone(values, frequency):
    """Complex amplitude of a tone in values sampled once an LO period over whole periods of it."""
    moments = numpy.arange(len(values)) / LO_FREQUENCY
    return 2 * numpy.mean(values * numpy.exp(-2j * math.pi * frequency * moments))


def _pole(core, frequency):
    """The drains' own pole, which the solve in time holds and the IF response holds again."""
    return 1 / (1 + 2j * math.pi * frequency * core.load_ohm * core.drain_capacitance)


def in_time(model, emfs, frequencies, periods):
    """Follower output difference, one value an LO period, with tones of given EMF and frequency."""
    core = model.core

    def emf_of_time(moments):
        return sum(emf * numpy.cos(2 * math.pi * frequency * moments)
                   for emf, frequency in zip(emfs, frequencies))

    _, states, _ = quad.transient(core, periods, emf_of_time, model.delays, SETTLE_PERIODS)
    drains, _ = _drain_means(core, states)
    return model.follower(drains[:, 0]) - model.follower(drains[:, 1])


def gain_check(model):
    """Gain at -30 dBm from both solutions, dB."""
    emf = amplitude_from_dbm(-30)
    two_scales = abs(quad.single_tone(model, [emf])[0][0])
    periods = round(COMMON_PERIOD * LO_FREQUENCY)
    output = in_time(model, [emf], [LO_FREQUENCY + IF_FREQUENCY], periods)
    whole = abs(_tone(output, IF_FREQUENCY) * model.response(IF_FREQUENCY)
                / _pole(model.core, IF_FREQUENCY)) / emf
    return 20 * math.log10(two_scales), 20 * math.log10(whole)


def intercept_check(model, level=-30.0):
    """Two-tone intercept, lower side, from both solutions, dBm."""
    emf = amplitude_from_dbm(level)
    lower, _, product, _ = quad.two_tone(model, emf, UPPER_IF - LOWER_IF)
    two_scales = level + 10 * math.log10(lower / product)
    periods = round(COMMON_PERIOD * LO_FREQUENCY)
    output = in_time(model, [emf, emf], [LO_FREQUENCY + LOWER_IF, LO_FREQUENCY + UPPER_IF], periods)
    product_if = 2 * LOWER_IF - UPPER_IF
    whole_lower = abs(_tone(output, LOWER_IF) * model.response(LOWER_IF) / _pole(model.core, LOWER_IF))
    whole_product = abs(_tone(output, product_if) * model.response(product_if) / _pole(model.core, product_if))
    whole = level + 10 * math.log10(whole_lower / whole_product)
    return two_scales, whole


def main(arguments):
    from model.__main__ import build

    if len(arguments) != 2:
        print("usage: python3 -m model.check FOLDER SUPPLY", file=sys.stderr)
        return 2
    folder, supply = arguments[0], float(arguments[1])
    try:
        model = build(folder, supply)
        for name, check in (("gain_db", gain_check), ("iip3_dbm", intercept_check)):
            started = time.process_time()
            two_scales, whole = check(model)
            print(f"{name}: two time scales {two_scales:.4f}, in time {whole:.4f},"
                  f" difference {two_scales - whole:+.4f} ({time.process_time() - started:.0f} s)")
    except ModelError as error:
        print(f"model.check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
