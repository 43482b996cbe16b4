# ============================================================================
# __main__.py          model bench: fit, compute and print figures
# ============================================================================

import json
import math
import os
import sys

import numpy

from model import IF_FREQUENCY, LO_FREQUENCY, ZERO_CELSIUS, ModelError
from model import blocks, dbm_from_amplitude, dynamic_range, mixer, noise_figure, offset, simulate
from model import transconductor

DECKS = {
    "held": ("bench/model_held.sp", ["held_rf.txt", "transimpedance_rf.txt", "transimpedance_if.txt",
                                     "common_mode.txt", "gate_drive.txt", "noise_rf.txt",
                                     "noise_if.txt", "fit.txt"]),
    "switch": ("bench/model_switch.sp", ["switch.txt"]),
    "lo": ("bench/model_lo.sp", ["lo.txt"]),
    "commutation": ("bench/model_commutation.sp", ["commutation.txt"]),
    "conversion": ("bench/model_conversion.sp", ["conversion.txt"]),
}
SCHEMATICS = "netlist/*.spice"

# The linear term must meet the held core's .ac gain within this
AC_AGREEMENT_DB = 0.1

# Channel noise factor of the quad devices in transition
GAMMA = 2 / 3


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
        if name == "commutation":
            blocks.write_gates(folder)
        deck = simulate.compose(template, header, cells, folder)
        simulate.run(deck, folder, outputs)
        decks[name] = deck
    return decks


def compute(folder, decks, celsius, supply):
    """Every figure of the model from the runs in folder."""
    figures, record = {}, {}

    # held core at the RF
    held = blocks.held_ac(folder)
    impedances = blocks.transimpedances(folder)
    amplitudes, outputs, _ = blocks.stepped_amplitudes(folder)
    transimpedance_rf = abs(impedances["rf"])
    cubic = transconductor.fit(amplitudes, numpy.abs(outputs) / transimpedance_rf)
    ac_error = _decibel(cubic.a1 * transimpedance_rf / abs(held["held_gain"]))
    if abs(ac_error) > AC_AGREEMENT_DB:
        raise ModelError(f"fitted a1 misses the held .ac gain by {ac_error:.3f} dB")

    # loads, followers and quad current
    frequencies = impedances["frequencies"]
    load = impedances["load"]
    output_if = blocks.at_frequency(frequencies, impedances["output"], IF_FREQUENCY)
    load_if = blocks.at_frequency(frequencies, load, IF_FREQUENCY)
    load_ohm = abs(load[0]) / 2
    fit_table = blocks.load_table(folder, "fit.txt", ["time", "v(out_p)", "v(out_n)"])
    first = fit_table["time"] < blocks.STEP_LENGTH
    drop = supply - (numpy.mean(fit_table["v(out_p)"][first]) + numpy.mean(fit_table["v(out_n)"][first])) / 2
    quad_current = drop / load_ohm

    # LO and steering
    lo = blocks.lo_waveform(folder)
    gates, share = blocks.steering(folder)
    width = mixer.steering_width(gates, share)
    table = blocks.load_table(folder, "lo.txt", ["time", "v(xdut.lo_qp)", "v(xdut.lo_qn)"])
    positive = mixer.periodic(table["time"], table["v(xdut.lo_qp)"], blocks.LO_START, blocks.LO_PERIODS)
    negative = mixer.periodic(table["time"], table["v(xdut.lo_qn)"], blocks.LO_START, blocks.LO_PERIODS)
    difference = mixer.Periodic(positive.coefficients - negative.coefficients)
    coefficient = mixer.conversion_coefficient(gates, share, difference)

    # gain against the transistors
    # The quad's commutation is read from the core driven by the LO buffer's
    # waveform, because the steering taken point by point from the slow ramp
    # reads 0.3 to 0.6 dB high (doc/notes/model-gain-agreement.md).
    quasi_static = coefficient
    coefficient = blocks.commutation(folder, cubic.a1, load_if)
    gain = mixer.conversion_gain(cubic.a1, coefficient, output_if, held["pin_share"])
    transistors = blocks.transistor_gain(folder)
    figures["cg_db"] = _decibel(gain)
    figures["transistor_cg_db"] = _decibel(transistors)
    figures["cg_error_db"] = _decibel(gain / transistors)
    figures["quasi_static_cg_db"] = _decibel(gain * quasi_static / coefficient)

    # linearity
    figures["iip3_dbm"] = dbm_from_amplitude(transconductor.iip3_amplitude(cubic))
    capacitance = blocks.quad_source_capacitance(folder)
    # large signal: the held core past the starvation edge, for the compression runs only
    large_amplitudes, large_outputs, _ = blocks.stepped_amplitudes(folder, large=True)
    quintic = transconductor.fit_large(large_amplitudes, numpy.abs(large_outputs) / transimpedance_rf)
    limit = transconductor.rising_limit(quintic, large_amplitudes[-1])
    quad = mixer.Quad(quintic.b1, quintic.b3, quad_current, held["driven_share"], capacitance,
                      (1 - 1 / math.sqrt(2)) * width, positive, negative, gates, share, quintic.b5, limit)
    figures["large_fit_residual"] = quintic.residual
    figures["icp1db_dbm"] = mixer.input_compression_dbm(quad)
    figures["cubic_icp1db_dbm"] = dbm_from_amplitude(transconductor.compression_amplitude(cubic))
    edge = mixer.starvation_edge_dbm(quad)
    if edge is not None:
        figures["starvation_edge_dbm"] = edge
    record["starved_without_signal"] = edge is None
    blocker = mixer.blocker_compression_dbm(quad)
    figures["blocker_1db_dbm"] = blocker

    # noise
    densities = blocks.noise_densities(folder, decks["held"], SCHEMATICS)
    kelvin = celsius + ZERO_CELSIUS
    noise_frequencies = densities["frequencies"]
    if_transimpedance = numpy.array([abs(blocks.at_frequency(frequencies, impedances["output"], f))
                                     for f in noise_frequencies])
    # trapezoid of the same c1 as the commutation run
    delay = _trapezoid_delay(coefficient)
    half_width = delay / LO_FREQUENCY * lo["slope"] / 2
    noise = noise_figure.noise_figure(
        kelvin, densities["rf_output"] / transimpedance_rf ** 2,
        densities["source_output"] / transimpedance_rf ** 2, noise_frequencies, densities["if"],
        if_transimpedance, quad_current, lo["amplitude"], lo["slope"], 2 / half_width, GAMMA)
    index = int(numpy.argmin(numpy.abs(noise_frequencies - IF_FREQUENCY)))
    if abs(noise_frequencies[index] / IF_FREQUENCY - 1) > 1e-6:
        raise ModelError("the IF noise runs miss the IF frequency")
    figures["nf_ssb_db"] = float(noise.ssb_db[index])
    figures["nf_dsb_db"] = float(noise.dsb_db[index])
    figures["nf_channel_dsb_db"] = noise_figure.channel_figure_db(noise)
    figures["flicker_corner_khz"] = noise_figure.flicker_corner(noise) / 1e3

    # mismatch offset
    follower_dc_gain = abs(impedances["output"][0] / load[0])
    parts = offset.offsets(offset.coefficients(), quad_current, load_ohm, lo["slope"], follower_dc_gain,
                           LO_FREQUENCY)
    figures["offset_3sigma_mv"] = offset.three_sigma(parts) * 1e3
    for name, value in parts.items():
        figures[f"offset_{name}_3sigma_mv"] = 3 * value * 1e3

    # BFSK channel beside blockers
    reach = dynamic_range.dynamic_range(figures["nf_channel_dsb_db"], blocker, figures["iip3_dbm"])
    figures["sensitivity_dbm"] = reach.sensitivity_dbm
    figures["dynamic_range_db"] = reach.range_db

    # parameters
    figures.update({
        "a1_ms": cubic.a1 * 1e3, "a3_ma_per_v3": cubic.a3 * 1e3, "fit_residual": cubic.residual,
        "fit_ac_error_db": ac_error, "conversion_coefficient": coefficient,
        "quasi_static_coefficient": quasi_static,
        "steering_width_v": width, "lo_amplitude_v": lo["amplitude"],
        "lo_slope_v_per_ns": lo["slope"] / 1e9, "load_ohm": load_ohm,
        "load_pole_mhz": blocks.load_pole(frequencies, load) / 1e6,
        "follower_gain_db": _decibel(abs(output_if / load_if)), "quad_current_ma": quad_current * 1e3,
        "source_capacitance_ff": capacitance * 1e15, "driven_share": held["driven_share"],
        "rf_pin_share_db": _decibel(abs(held["pin_share"])),
    })
    record.update({
        "figures": figures,
        "rf_impedance": [held["rf_impedance"].real, held["rf_impedance"].imag],
        "noise": {"frequencies": noise_frequencies.tolist(), "ssb_db": noise.ssb_db.tolist(),
                  "dsb_db": noise.dsb_db.tolist(),
                  "densities": {name: values.tolist() for name, values in noise.densities.items()}},
        "dynamic_range": {"limit": reach.limit, "top_dbm": reach.top_dbm,
                          "not_modelled": list(reach.not_modelled),
                          "compression_dbm": reach.compression_dbm,
                          "third_order_dbm": reach.third_order_dbm, "noise_dbm": reach.noise_dbm},
        "steering": {"gates": gates.tolist(), "share": share.tolist()},
    })
    return figures, record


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
