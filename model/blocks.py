# ============================================================================
# blocks.py            block parameters from the model's runs
# ============================================================================

import math
import os

import numpy

from measure import MeasureError, netlist, noise, wrdata
from measure.spectrum import tone, whole_periods
from model import IF_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, ModelError, amplitude_from_dbm

# Stepped RF of the held-core transient, as written in its deck
STEP_LENGTH = 29e-9
STEP_SETTLE = 18e-9
STEP_LEVELS_DBM = (-40, -35, -30, -25, -20, -17)
LARGE_LEVELS_DBM = (-14, -10, -6, -3)

# Share by which a step's EMF may differ from its deck's level
STEP_TOLERANCE = 1e-3

# LO transient, read after the coupling settles
LO_START = 30e-9
LO_PERIODS = 20

# Steering ramp of the switching deck
RAMP_LENGTH = 100e-9
RAMP_EDGE = 5e-9
RAMP_PERIODS = 4
RAMP_STEP = 1e-9
STEERING_GRID = numpy.linspace(-0.95, 0.95, 39)

# Common-mode runs of the held deck
GATE_FREQUENCY = 100e6

# LO harmonics written for the commutation run
GATE_HARMONICS = 7

# Conversion transient, one IF period after settling
CONVERSION_START = 50e-9
CONVERSION_PERIODS = 1

# Commutation run, one IF period after settling
COMMUTATION_START = 30e-9

# Peak EMF of the commutation run's RF source, -30 dBm
COMMUTATION_EMF = 20e-3

# Frequency of the load's low-frequency resistance
LOAD_FREQUENCY = 1e3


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


def quad_source_capacitance(folder):
    """Capacitance at each quad source node, from the charge one gate pulls through the quad.

    The held on devices follow their gate, so each source node's capacitance
    draws jw C_x v through the quad from its load. The gate-to-drain overlap
    feeds the other way and is not separated, so C_x reads a little low.
    """
    common = complex_table(folder, "common_mode.txt")
    gate = complex_table(folder, "gate_drive.txt")
    impedance = _vector(common, "common_out", "common_mode.txt")[0]
    output = _vector(gate, "gate_out", "gate_drive.txt")[0]
    if impedance == 0:
        raise ModelError("common_mode.txt: no common-mode impedance")
    return abs(output / impedance) / (2 * math.pi * GATE_FREQUENCY)


# ----------------------------------------------------------------------------
# Transient runs
# ----------------------------------------------------------------------------

def stepped_amplitudes(folder, large=False):
    """EMF level and complex differential output at the RF, one pair per step.

    The cubic's levels lie below the quad's starvation edge; large=True adds
    the steps past it, which only the large-signal fit uses.
    """
    table = load_table(folder, "fit.txt", ["time", "v(out_p)", "v(out_n)", "v(rf)", "v(envelope)"])
    time = table["time"]
    output = table["v(out_p)"] - table["v(out_n)"]
    periods = whole_periods(STEP_LENGTH - STEP_SETTLE, RF_FREQUENCY)
    levels, outputs, pins = [], [], []
    for index, level in enumerate(STEP_LEVELS_DBM + (LARGE_LEVELS_DBM if large else ())):
        start = index * STEP_LENGTH + STEP_SETTLE
        try:
            outputs.append(tone(time, output, RF_FREQUENCY, start, periods))
            pins.append(tone(time, table["v(rf)"], RF_FREQUENCY, start, periods))
        except MeasureError as error:
            raise ModelError(f"fit.txt, step {index + 1}: {error}") from None
        amplitude = amplitude_from_dbm(level)

        # the deck's envelope must hold the listed level
        inside = (time >= start) & (time <= (index + 1) * STEP_LENGTH)
        envelope = table["v(envelope)"][inside]
        if not inside.any() or numpy.max(numpy.abs(envelope / amplitude - 1)) > STEP_TOLERANCE:
            raise ModelError(f"fit.txt: step {index + 1} is not the listed {level} dBm")
        levels.append(amplitude)
    return numpy.array(levels), numpy.array(outputs), numpy.array(pins)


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


def steering(folder):
    """Share of an RF current that the quad steers to the output, against gate difference.

    +1 is the held state of the held deck (out_p takes x_p). The ramp goes up
    and back down, and the two are averaged so that the loads' lag cancels.
    """
    table = load_table(folder, "switch.txt", ["time", "v(out_p)", "v(out_n)", "v(lo_qp)", "v(lo_qn)"])
    time = table["time"]
    output = table["v(out_p)"] - table["v(out_n)"]
    difference = table["v(lo_qp)"] - table["v(lo_qn)"]
    length = RAMP_PERIODS / RF_FREQUENCY
    starts = numpy.arange(RAMP_EDGE, 2 * RAMP_LENGTH - RAMP_EDGE - length, RAMP_STEP)
    try:
        amplitudes = numpy.array([tone(time, output, RF_FREQUENCY, start, RAMP_PERIODS)
                                  for start in starts])
    except MeasureError as error:
        raise ModelError(f"switch.txt: {error}") from None
    middles = starts + length / 2
    gates = numpy.interp(middles, time, difference)

    # held reference at the turn, where the gates sit as in the held deck
    turn = numpy.abs(middles - RAMP_LENGTH) < RAMP_EDGE
    reference = numpy.mean(amplitudes[turn])
    if not turn.any() or reference == 0:
        raise ModelError("switch.txt: no held output at the turn of the ramp")
    share = (amplitudes / reference).real

    rising = middles < RAMP_LENGTH
    up = numpy.interp(STEERING_GRID, gates[rising], share[rising])
    down = numpy.interp(STEERING_GRID, gates[~rising][::-1], share[~rising][::-1])
    if not ((numpy.diff(gates[rising]) > 0).all() and (numpy.diff(gates[~rising]) < 0).all()):
        raise ModelError("switch.txt: the gate ramp is not monotonic")
    return STEERING_GRID.copy(), (up + down) / 2


def write_gates(folder, harmonics=GATE_HARMONICS):
    """lo_gates.inc: each quad gate's LO from the LO run, as a sum of its harmonics.

    A smooth source, because a repeated PWL of one period puts a breakpoint
    every few ps and slows the run several times over.
    """
    from model.mixer import periodic

    table = load_table(folder, "lo.txt", ["time", "v(xdut.lo_qp)", "v(xdut.lo_qn)"])
    lines = ["* Each quad gate's LO from the LO run, written by the model command"]
    for name, node in (("bqp", "lo_qp"), ("bqn", "lo_qn")):
        waveform = periodic(table["time"], table[f"v(xdut.{node})"], LO_START, LO_PERIODS, harmonics)
        terms = [f"{waveform.coefficients[0].real:.6f}"]
        for order, coefficient in enumerate(waveform.coefficients[1:], start=1):
            terms.append(f"{abs(coefficient):.6f} * cos({2 * math.pi * order * LO_FREQUENCY:.9e} * time"
                         f" + {numpy.angle(coefficient):.6f})")
        lines.append(f"{name} {node} 0 v = " + "\n+ + ".join(terms))
    with open(os.path.join(folder, "lo_gates.inc"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def commutation(folder, a1, load):
    """Commutation coefficient of the quad under the LO: IF current at the quad drains over a1 A.

    load is the differential load at the IF, which turns the drains' IF voltage into current.
    """
    table = load_table(folder, "commutation.txt", ["time", "v(out_p)", "v(out_n)", "v(rf)"])
    try:
        output = tone(table["time"], table["v(out_p)"] - table["v(out_n)"], IF_FREQUENCY,
                      COMMUTATION_START, CONVERSION_PERIODS)
    except MeasureError as error:
        raise ModelError(f"commutation.txt: {error}") from None
    if output == 0 or a1 <= 0 or load == 0:
        raise ModelError("commutation.txt: no IF at the quad drains")
    return abs(output) / abs(load) / (a1 * COMMUTATION_EMF)


def transistor_gain(folder):
    """Conversion gain of the whole mixer's transient, IF over RF at the rf pin."""
    table = load_table(folder, "conversion.txt", ["time", "v(if_p)", "v(if_n)", "v(rf)"])
    time = table["time"]
    try:
        output = tone(time, table["v(if_p)"] - table["v(if_n)"], IF_FREQUENCY,
                      CONVERSION_START, CONVERSION_PERIODS)
        periods = whole_periods(CONVERSION_PERIODS / IF_FREQUENCY, RF_FREQUENCY)
        pin = tone(time, table["v(rf)"], RF_FREQUENCY, CONVERSION_START, periods)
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
