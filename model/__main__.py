# ============================================================================
# __main__.py          model bench: block runs, stages and figures
# ============================================================================
"""The model bench at one corner, in the order of the datasheet's model section.

1. Chain: the rf port, the loads and the followers from the held core.
2. Quad: the transconductor against V_x, C_x, the quad device and the LO.
3. Conversion: the gain predicted by the quad in time, beside the transistors.
4. Linearity: the two-tone intercept and the input compression.
5. Noise: the SSB and DSB noise figures.
6. Offset: the IF offset from the kit's matching coefficients.
7. Reach: the dynamic range of the BFSK channel beside blockers.
"""

import json
import math
import os
import sys
import time

import numpy

from model import IF_FREQUENCY, LO_FREQUENCY, ZERO_CELSIUS, ModelError, amplitude_from_dbm
from model import blocks, dynamic_range, lo, noise_figure, offset, quad, simulate
from model import tables

DECKS = {
    "held": ("bench/model_held.sp", ["held_rf.txt", "held_bias.txt", "transimpedance_rf.txt",
                                     "transimpedance_if.txt", "noise_rf.txt", "noise_if.txt"]),
    "forced": tables.DECKS["forced"],
    "device": tables.DECKS["device"],
    "lo": ("bench/model_lo.sp", ["lo.txt"]),
    "conversion": ("bench/model_conversion.sp", ["conversion.txt"]),
}
SCHEMATICS = "netlist/*.spice"

# The model's held gain must meet the held core's .ac gain within this
AC_AGREEMENT_DB = 0.1

# Channel noise factor of the quad devices in transition
GAMMA = 2 / 3

# Level of the conversion and starvation figures, dBm available
SMALL_DBM = -30.0

# Two-tone levels, a tone, and the tones' spacing, as in the two-tone record
TWO_TONE_DBM = (-30.0, -21.0)
TWO_TONE_SPACING = 0.5e6


def _corner():
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP or SIGNOFF_VDD is missing or not a number") from None
    return os.environ.get("SIGNOFF_CORNER", ""), celsius, supply


def _decibel(value):
    return 20 * math.log10(value)


def simulate_all(folder):
    """Every deck of the model at this corner, in its run folder."""
    header, cells, _ = simulate.environment()
    simulate.start_file(folder, os.getcwd())
    decks = {}
    for name, (template, outputs) in DECKS.items():
        deck = simulate.compose(template, header, cells, folder)
        simulate.run(deck, folder, outputs)
        decks[name] = deck
    return decks


# ----------------------------------------------------------------------------
# 1. Chain
# ----------------------------------------------------------------------------

def chain(folder, supply):
    """rf port share, loads, drain capacitance, followers and the IF response.

    The drain capacitance is 1 / (2 pi f_p R_L) from the held load's pole, and
    the IF response is the held core's transimpedance to the IF pins over its
    value at 1 kHz ("ilmix architecture", section 5.1, drains).
    """
    held = blocks.held_ac(folder)
    bias = blocks.held_bias(folder)
    impedances = blocks.transimpedances(folder)
    frequencies = impedances["frequencies"]
    load = impedances["load"]
    output = impedances["output"]
    load_ohm = abs(load[0]) / 2
    pole = blocks.load_pole(frequencies, load)

    def response(frequency):
        return blocks.at_frequency(frequencies, output, frequency) / output[0]

    return {
        "held": held, "bias": bias, "impedances": impedances, "load_ohm": load_ohm,
        "load_pole": pole, "drain_capacitance": 1 / (2 * math.pi * pole * load_ohm),
        "follower": tables.follower(folder), "response": response,
        "quad_current": (supply - (bias["out_p"] + bias["out_n"]) / 2) / load_ohm,
        "follower_gain": abs(output[0] / load[0]),
        "output_if": blocks.at_frequency(frequencies, output, IF_FREQUENCY),
    }


# ----------------------------------------------------------------------------
# 2. Quad
# ----------------------------------------------------------------------------

class _Clamped:
    """The device table held at its edges, counting the most points beyond them in one call."""

    def __init__(self, device):
        self.device = device
        self.outside = 0

    def current(self, vg, vs, vd):
        result = self.device.current(vg, vs, vd, clamp=True)
        self.outside = max(self.outside, int(numpy.count_nonzero(result.outside)))
        return result


def quad_parts(folder, supply, links):
    """The quad's core for the solution in time, and the held gain that checks it."""
    forced = tables.transconductor(folder)
    capacitance = tables.source_capacitance(folder)
    pair = tables.pair_side(folder)
    device = _Clamped(tables.device(folder))
    waveform = blocks.lo_waveform(folder)
    table = blocks.load_table(folder, "lo.txt", ["time", "v(xdut.lo_qp)", "v(xdut.lo_qn)"])
    positive = lo.periodic(table["time"], table["v(xdut.lo_qp)"], blocks.LO_START, blocks.LO_PERIODS)
    negative = lo.periodic(table["time"], table["v(xdut.lo_qn)"], blocks.LO_START, blocks.LO_PERIODS)

    demand = quad.Demand(forced.levels, [forced.coefficients["p"], forced.coefficients["n"]])

    def pair_at(x):
        return tuple(numpy.interp(x, pair.levels, values) for values in
                     (pair.conductance, pair.mutual_conductance, pair.capacitance, pair.mutual_capacitance))

    # One C_x for both halves, their mean; the halves differ by the layout's wiring alone.
    held = quad.Capacitance(capacitance.levels, (capacitance.held["p"] + capacitance.held["n"]) / 2)
    crossing = quad.Capacitance(capacitance.levels, (capacitance.crossing["p"] + capacitance.crossing["n"]) / 2)
    core = quad.Core(supply, links["load_ohm"], links["drain_capacitance"], device, demand, pair_at, held,
                     crossing, positive, negative)
    delays = (forced.delays["p"], forced.delays["n"])

    # held core at the RF (design review R18)
    bias = links["bias"]
    held_gain = quad.held_gain(core, delays, bias["vb_lo"], bias, links["impedances"]["rf"])
    error = _decibel(abs(held_gain) / abs(links["held"]["held_gain"]))
    if abs(error) > AC_AGREEMENT_DB:
        raise ModelError(f"the model's held gain misses the held .ac gain by {error:.3f} dB")

    a1 = (abs(forced.coefficients["p"][:, 1]) + abs(forced.coefficients["n"][:, 1])) / 2
    return {"core": core, "delays": delays, "forced": forced, "capacitance": capacitance, "lo": waveform,
            "held_error": error, "demand": demand, "device": device, "pair": pair_at(bias["x_p"]),
            "a1": float(numpy.interp(bias["x_p"], forced.levels, a1))}


# ----------------------------------------------------------------------------
# 3. Conversion
# ----------------------------------------------------------------------------

def mixer(links, parts):
    """The quad's core with the chain around it."""
    return quad.Mixer(parts["core"], parts["delays"], links["follower"], links["response"],
                      links["held"]["pin_share"], IF_FREQUENCY)


def build(folder, supply):
    """The mixer from the tables of a finished model run, for checks outside the bench."""
    links = chain(folder, supply)
    return mixer(links, quad_parts(folder, supply, links))


def conversion(folder, links, parts, model):
    """Predicted gain at the IF and at the deck's IF, beside the transistors' gain.

    G = |IF at the pins| / (|EMF| |v_rf / v_source|), with the IF from the
    quad in time ("ilmix architecture", section 5.1). The commutation
    coefficient is the drains' IF current over the held a1 times the EMF.
    """
    emf = amplitude_from_dbm(SMALL_DBM)
    gain, least_current, least_drain_source, solution = quad.conversion(model, emf)
    deck_gain = gain * abs(links["response"](blocks.DECK_IF) / links["response"](IF_FREQUENCY))
    transistors = blocks.transistor_gain(folder)

    # commutation: the drains' IF current over a1 A
    drains = solution.drains
    difference = drains[:, 0] - drains[:, 1]
    turns = numpy.exp(2j * math.pi * numpy.arange(len(difference)) / len(difference))
    drain_if = abs(2 * numpy.mean(difference * numpy.conj(turns)))
    # over the held core's a1, the RF current that reaches the drains with the gates held
    held_a1 = abs(links["held"]["held_gain"]) / abs(links["impedances"]["rf"])
    coefficient = drain_if / (2 * links["load_ohm"]) / (held_a1 * emf)
    return {
        "cg_db": _decibel(gain), "deck_cg_db": _decibel(deck_gain),
        "transistor_cg_db": _decibel(transistors), "cg_error_db": _decibel(deck_gain / transistors),
        "conversion_coefficient": coefficient,
        "least_quad_half_ma": least_current * 1e3, "least_quad_vds_v": least_drain_source,
    }


# ----------------------------------------------------------------------------
# 4. Linearity
# ----------------------------------------------------------------------------

def linearity(model):
    """Two-tone IIP3 of transconductor and quad together, input and blocker 1 dB points.

    Each side's intercept is P + (A1 - A3) / 2 in dB, extrapolated at 1 and
    3 dB/dB (Razavi, "RF Microelectronics", 2nd edition, section 2.2), and
    the IIP3 is the mean of the four, as the two-tone record takes it.
    """
    intercepts = []
    for level in TWO_TONE_DBM:
        lower, upper, lower_product, upper_product = quad.two_tone(
            model, amplitude_from_dbm(level), TWO_TONE_SPACING)
        intercepts.append(level + (_decibel(lower) - _decibel(lower_product)) / 2)
        intercepts.append(level + (_decibel(upper) - _decibel(upper_product)) / 2)
    highest = max(tables.LARGE_LEVELS_DBM)
    reference = abs(quad.single_tone(model, [amplitude_from_dbm(SMALL_DBM - 20)], quad.COMPRESSION_PHASES)[0][0])
    compression, curve = quad.input_compression(model, reference, highest)
    blocker, _ = quad.blocker_compression(model, highest)
    # quad at the 1 dB input: starved if its least current nears zero, out of saturation if its V_DS does
    least_current, least_drain_source = quad.extremes(model, amplitude_from_dbm(compression))
    return {"iip3_dbm": float(numpy.mean(intercepts)), "iip3_spread_db": float(numpy.ptp(intercepts)),
            "icp1db_dbm": compression, "blocker_1db_dbm": blocker,
            "least_quad_half_1db_ma": least_current * 1e3, "least_quad_vds_1db_v": least_drain_source}, curve


# ----------------------------------------------------------------------------
# 5. Noise
# ----------------------------------------------------------------------------

def noise(folder, decks, celsius, links, parts, coefficient):
    """SSB, DSB and channel noise figures and the flicker corner (Terrovitis and Meyer)."""
    densities = blocks.noise_densities(folder, decks["held"], SCHEMATICS)
    impedances = links["impedances"]
    transimpedance_rf = abs(impedances["rf"])
    frequencies = densities["frequencies"]
    if_transimpedance = numpy.array([abs(blocks.at_frequency(impedances["frequencies"], impedances["output"], f))
                                     for f in frequencies])
    # trapezoid of the same c1 as the predicted commutation
    waveform = parts["lo"]
    delay = _trapezoid_delay(coefficient)
    half_width = delay / LO_FREQUENCY * waveform["slope"] / 2
    result = noise_figure.noise_figure(
        celsius + ZERO_CELSIUS, densities["rf_output"] / transimpedance_rf ** 2,
        densities["source_output"] / transimpedance_rf ** 2, frequencies, densities["if"],
        if_transimpedance, links["quad_current"], waveform["amplitude"], waveform["slope"], 2 / half_width, GAMMA)
    index = int(numpy.argmin(numpy.abs(frequencies - IF_FREQUENCY)))
    if abs(frequencies[index] / IF_FREQUENCY - 1) > 1e-6:
        raise ModelError("the IF noise runs miss the IF frequency")
    return result, {
        "nf_ssb_db": float(result.ssb_db[index]), "nf_dsb_db": float(result.dsb_db[index]),
        "nf_channel_dsb_db": noise_figure.channel_figure_db(result),
        "flicker_corner_khz": noise_figure.flicker_corner(result) / 1e3,
        "transition_share": delay,
    }


def _trapezoid_delay(coefficient):
    """Transition share of the LO period whose trapezoid gives c1: (2/pi) sinc(pi D f) = c1."""
    target = coefficient * math.pi / 2
    if not 0 < target < 1:
        raise ModelError(f"c1 {coefficient:.4g} lies outside the trapezoid's range")
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if numpy.sinc(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ----------------------------------------------------------------------------
# 6. Offset
# ----------------------------------------------------------------------------

def mismatch_offset(links, parts):
    """IF offset at 3 sigma and its parts, from the kit's matching coefficients."""
    parts_3sigma = offset.offsets(offset.coefficients(), links["quad_current"], links["load_ohm"],
                                  parts["lo"]["slope"], links["follower_gain"], LO_FREQUENCY)
    figures = {"offset_3sigma_mv": offset.three_sigma(parts_3sigma) * 1e3}
    for name, value in parts_3sigma.items():
        figures[f"offset_{name}_3sigma_mv"] = 3 * value * 1e3
    return figures


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def compute(folder, decks, celsius, supply):
    """Every figure of the model from the runs in folder, stage by stage."""
    started = time.process_time()
    links = chain(folder, supply)
    parts = quad_parts(folder, supply, links)
    model = mixer(links, parts)
    figures = conversion(folder, links, parts, model)
    found, curve = linearity(model)
    figures.update(found)
    result, found = noise(folder, decks, celsius, links, parts, figures["conversion_coefficient"])
    figures.update(found)
    figures.update(mismatch_offset(links, parts))
    reach = dynamic_range.dynamic_range(figures["nf_channel_dsb_db"], figures["blocker_1db_dbm"],
                                        figures["iip3_dbm"])
    figures["sensitivity_dbm"] = reach.sensitivity_dbm
    figures["dynamic_range_db"] = reach.range_db

    capacitance = parts["capacitance"]
    bias = links["bias"]
    figures.update({
        "held_gain_error_db": parts["held_error"], "a1_ms": parts["a1"] * 1e3,
        "lo_amplitude_v": parts["lo"]["amplitude"], "lo_slope_v_per_ns": parts["lo"]["slope"] / 1e9,
        "load_ohm": links["load_ohm"], "load_pole_mhz": links["load_pole"] / 1e6,
        "drain_capacitance_ff": links["drain_capacitance"] * 1e15,
        "follower_gain_db": _decibel(links["follower_gain"]), "quad_current_ma": links["quad_current"] * 1e3,
        "held_capacitance_ff": float(numpy.interp(bias["x_p"], capacitance.levels,
                                                  (capacitance.held["p"] + capacitance.held["n"]) / 2)) * 1e15,
        "crossing_capacitance_ff": float(numpy.interp(bias["x_p"], capacitance.levels,
                                                      (capacitance.crossing["p"] + capacitance.crossing["n"]) / 2))
        * 1e15,
        "driven_share": links["held"]["driven_share"],
        "rf_pin_share_db": _decibel(abs(links["held"]["pin_share"])),
        "points_outside_fit": parts["demand"].outside, "points_outside_device": parts["device"].outside,
        "pair_conductance_ms": parts["pair"][0] * 1e3, "pair_capacitance_ff": parts["pair"][2] * 1e15,
        "solution_cpu_s": time.process_time() - started,
    })
    record = {
        "figures": figures, "compression_curve": curve,
        "rf_impedance": [links["held"]["rf_impedance"].real, links["held"]["rf_impedance"].imag],
        "noise": {"frequencies": numpy.asarray(result.frequencies).tolist(), "ssb_db": result.ssb_db.tolist(),
                  "dsb_db": result.dsb_db.tolist(),
                  "densities": {name: values.tolist() for name, values in result.densities.items()}},
        "dynamic_range": {"limit": reach.limit, "top_dbm": reach.top_dbm,
                          "not_modelled": list(reach.not_modelled),
                          "compression_dbm": reach.compression_dbm,
                          "third_order_dbm": reach.third_order_dbm, "noise_dbm": reach.noise_dbm},
    }
    return figures, record


def main():
    try:
        _, _, folder = simulate.environment()
        corner, celsius, supply = _corner()
        decks = simulate_all(folder)
        figures, record = compute(folder, decks, celsius, supply)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    record.update({"corner": corner, "temperature": celsius, "supply": supply})
    with open(os.path.join(folder, "model.json"), "w", encoding="utf-8") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
