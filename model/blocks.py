# ============================================================================
# blocks.py            block parameters from the model's runs
# ============================================================================

import math
import os

import numpy

from measure import MeasureError, netlist, noise, wrdata
from measure.spectrum import tone, whole_periods
from model import LO_FREQUENCY, ModelError

# LO transient, read after the coupling settles
LO_START = 30e-9
LO_PERIODS = 10

# Conversion transient: RF and IF as in its deck, one IF period after settling
DECK_RF = 874.5e6
DECK_IF = DECK_RF - LO_FREQUENCY
CONVERSION_START = 30e-9
CONVERSION_PERIODS = 1

# Operating point of the held core, as its deck writes it
BIAS_NAMES = ("vb_lo", "x_p", "x_n", "out_p", "out_n")


def load_table(folder, name, vectors):
    path = os.path.join(folder, name)
    try:
        table = wrdata.read(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    missing = [vector for vector in vectors if vector not in table]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return table


def complex_table(folder, name):
    """Vectors of a wrdata table written with wr_singlescale and wr_complex, by name.

    The scale takes one real column, and every other vector a real and an
    imaginary column under one name.
    """
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="ascii") as handle:
            names = handle.readline().split()
            rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise ModelError(f"{path}: a value that is not a number") from None
    if len(names) < 3 or len(names) % 2 == 0 or not rows:
        raise ModelError(f"{path}: not a complex table")
    data = numpy.array(rows) if len({len(row) for row in rows}) == 1 else None
    if data is None or data.shape[1] != len(names) or not numpy.isfinite(data).all():
        raise ModelError(f"{path}: rows do not match the {len(names)} columns")
    vectors = {names[0]: data[:, 0].astype(complex)}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1] or names[column] in vectors:
            raise ModelError(f"{path}: {names[column]} has no imaginary column")
        vectors[names[column]] = data[:, column] + 1j * data[:, column + 1]
    return vectors


def _vector(vectors, name, path):
    if name not in vectors:
        raise ModelError(f"{path}: no vector {name}")
    return vectors[name]


# ----------------------------------------------------------------------------
# Small-signal runs of the held core
# ----------------------------------------------------------------------------

def held_ac(folder):
    """Held gain, rf pin share and impedance, and the driven half's share, at the RF."""
    vectors = complex_table(folder, "held_rf.txt")
    out_p = _vector(vectors, "held_out_p", "held_rf.txt")[0]
    out_n = _vector(vectors, "held_out_n", "held_rf.txt")[0]
    pin = _vector(vectors, "held_rf", "held_rf.txt")[0]
    source = _vector(vectors, "held_source", "held_rf.txt")[0]
    if pin == 0 or source == 0 or out_p == out_n:
        raise ModelError("held .ac run gives no signal")

    # vrf's branch current flows into its positive node, out of the rf pin
    return {
        "held_gain": out_p - out_n,
        "pin_share": pin,
        "rf_impedance": -pin / source,
        "driven_share": abs(out_p) / (abs(out_p) + abs(out_n)),
    }


def held_bias(folder):
    """Operating point of the held core: vb_lo, the quad sources and the quad drains, in volts."""
    names = [f"bias_{name}" for name in BIAS_NAMES]
    table = load_table(folder, "held_bias.txt", names)
    values = {}
    for name, vector in zip(BIAS_NAMES, names):
        if table[vector].size != 1 or not numpy.isfinite(table[vector][0]):
            raise ModelError(f"held_bias.txt: {vector} is not one value")
        values[name] = float(table[vector][0])
    return values


def transimpedances(folder):
    """Quad-drain transimpedances: at the RF, and over IF frequencies to out and to the IF pins."""
    rf = complex_table(folder, "transimpedance_rf.txt")
    sweep = complex_table(folder, "transimpedance_if.txt")
    frequencies = _vector(sweep, "frequency", "transimpedance_if.txt").real
    load = _vector(sweep, "load_out", "transimpedance_if.txt")
    output = _vector(sweep, "load_if", "transimpedance_if.txt")
    if not (numpy.diff(frequencies) > 0).all():
        raise ModelError("transimpedance_if.txt: frequencies not rising")
    return {"rf": _vector(rf, "rf_out", "transimpedance_rf.txt")[0],
            "frequencies": frequencies, "load": load, "output": output}


def at_frequency(frequencies, values, frequency):
    """A complex value at frequency, straight on log axes between neighbours."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:.4g} Hz lies outside the run")
    logs = numpy.log(frequencies)
    return complex(numpy.interp(math.log(frequency), logs, values.real)
                   + 1j * numpy.interp(math.log(frequency), logs, values.imag))


def load_pole(frequencies, load):
    """Frequency where the differential load falls 3 dB below its low-frequency value."""
    magnitude = numpy.abs(load)
    level = magnitude[0] / math.sqrt(2)
    below = numpy.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ModelError("the load does not fall 3 dB within the run")
    index = below[0]
    share = (math.log(magnitude[index - 1]) - math.log(level)) / (
        math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return float(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share)


# ----------------------------------------------------------------------------
# Transient runs
# ----------------------------------------------------------------------------

def lo_waveform(folder):
    """Gate-to-gate LO at the quad over whole periods: time, difference and common mode."""
    table = load_table(folder, "lo.txt", ["time", "v(xdut.lo_qp)", "v(xdut.lo_qn)"])
    time = table["time"]
    length = LO_PERIODS / LO_FREQUENCY
    inside = (time >= LO_START) & (time <= LO_START + length)
    if time[-1] < LO_START + length * (1 - 1e-6) or inside.sum() < 20 * LO_PERIODS:
        raise ModelError("lo.txt: too short for the LO window")
    difference = table["v(xdut.lo_qp)"] - table["v(xdut.lo_qn)"]
    common = (table["v(xdut.lo_qp)"] + table["v(xdut.lo_qn)"]) / 2
    try:
        amplitude = abs(tone(time, difference, LO_FREQUENCY, LO_START, LO_PERIODS))
    except MeasureError as error:
        raise ModelError(f"lo.txt: {error}") from None
    slopes = numpy.diff(difference[inside]) / numpy.diff(time[inside])
    single = numpy.diff(table["v(xdut.lo_qp)"][inside]) / numpy.diff(time[inside])
    return {"time": time, "difference": difference, "amplitude": amplitude,
            "slope": float(numpy.max(numpy.abs(slopes))),
            "single_slope": float(numpy.max(numpy.abs(single))),
            "common": float(numpy.mean(common[inside]))}


def transistor_gain(folder):
    """Conversion gain of the whole mixer's transient at the deck's IF, IF over RF at the rf pin."""
    table = load_table(folder, "conversion.txt", ["time", "v(if_p)", "v(if_n)", "v(rf)"])
    time = table["time"]
    try:
        output = tone(time, table["v(if_p)"] - table["v(if_n)"], DECK_IF,
                      CONVERSION_START, CONVERSION_PERIODS)
        periods = whole_periods(CONVERSION_PERIODS / DECK_IF, DECK_RF)
        pin = tone(time, table["v(rf)"], DECK_RF, CONVERSION_START, periods)
    except MeasureError as error:
        raise ModelError(f"conversion.txt: {error}") from None
    if output == 0 or pin == 0:
        raise ModelError("conversion.txt: no RF or no IF tone")
    return abs(output) / abs(pin)


# ----------------------------------------------------------------------------
# Noise of the held core
# ----------------------------------------------------------------------------

def _blocks(path):
    """One text per frequency of a file of appended 'print all' outputs."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    blocks = []
    for line in lines:
        if line.startswith("frequency ="):
            blocks.append([])
        elif blocks and line.strip():
            blocks[-1].append(line)
        elif line.strip():
            raise ModelError(f"{path}: {line!r} before the first frequency")
    return blocks, [float(line.split("=")[1].split(",")[0]) for line in lines
                    if line.startswith("frequency =")]


def _densities(path, groups):
    """Device totals and each group's squared density, from one read of a noise table."""
    try:
        totals, densities = noise.selected_densities(path, groups)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return totals, {group: density ** 2 for group, density in densities.items()}


def noise_densities(folder, deck, schematics):
    """RF-side and source current densities at the RF, and IF class densities over frequency."""
    try:
        chosen = noise.if_devices(deck, schematics)
        top, subcircuits = netlist.read(deck, title=True)
        devices = netlist.flatten(top, subcircuits)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    classes = {name: [device.path for device in devices if noise.if_class(device) == name]
               for name in noise.IF_CLASSES}

    # RF side: every device but the IF classes and the source
    path = os.path.join(folder, "noise_rf.txt")
    totals, selected = _densities(path, {"IF-side": chosen})
    whole = sum(value ** 2 for value in totals.values())
    if "onoise_rrf" not in totals:
        raise ModelError(f"{path}: no noise of the source resistor rrf")
    source = totals["onoise_rrf"] ** 2
    rf_side = whole - source - selected["IF-side"]
    if rf_side < 0:
        raise ModelError(f"{path}: the RF-side devices add up to less than zero")

    # IF side, one block a frequency
    blocks, frequencies = _blocks(os.path.join(folder, "noise_if.txt"))
    densities = {name: [] for name in noise.IF_CLASSES}
    for index, block in enumerate(blocks):
        block_path = os.path.join(folder, f"noise_if_{index}.txt")
        with open(block_path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(block) + "\n")
        _, selected = _densities(block_path, classes)
        for name in noise.IF_CLASSES:
            densities[name].append(selected[name])
    if len(frequencies) < 2:
        raise ModelError("noise_if.txt: fewer than two frequencies")
    return {"rf_output": rf_side, "source_output": source, "frequencies": numpy.array(frequencies),
            "if": {name: numpy.array(values) for name, values in densities.items()}}
