# ============================================================================
# noise.py             SSB noise figure of the held-quad mixer
# ============================================================================

import glob
import math
import re

from measure import MeasureError, netlist, signoff

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15
SOURCE_OHM = 50.0

# Signal converted with 2/pi, noise folded from every odd LO sideband.
SWITCHING_LOSS = math.pi ** 2 / 4

# Relative shortfall of a density below the source's own noise still taken
# as rounding. Anything lower is a broken run, for example a fully-on kit
# switch that .noise gives negative thermal noise.
SHORTFALL = 1e-6

LOG_NAME = "run.log"
DECK_NAME = "run.sp"
PRINTED = ["held_gain", "transimpedance_rf", "transimpedance_if", "held_input_density"]
RF_FILE = "noise_rf.txt"
IF_FILE = "noise_if.txt"

# Nets of the noise bench's top level
SUPPLY = "vdd"
OUTPUTS = ("out_p", "out_n")
LO_GATES = ("lo_qp", "lo_qn")
IF_OUTPUTS = ("if_p", "if_n")

# Devices whose noise reaches the IF without commutation
IF_CLASSES = ("quad", "load", "follower", "sink")
SCHEMATICS = "netlist/*.spice"

# Share by which a class's fingers or width may differ from the schematic's
SIZE_TOLERANCE = 0.01

NOISE_NAME = re.compile(r"^onoise_[a-z]\.(.+)\.[^.]+$")

# Share by which the device totals may miss the printed total
COMPLETENESS = 0.01


def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} {value!r} must be positive and finite")
    return float(value)


def noise_factor(input_density, temperature_c, source_ohm=SOURCE_OHM):
    """Noise factor from the input-referred density at the source EMF, V/sqrt(Hz)."""
    density = _positive(input_density, "input noise density")
    source_ohm = _positive(source_ohm, "source resistance")
    if not math.isfinite(temperature_c):
        raise MeasureError(f"temperature {temperature_c!r} C is not finite")
    kelvin = _positive(temperature_c + ZERO_CELSIUS, "temperature in K")

    # excess over the source's own noise
    source = 4 * BOLTZMANN * kelvin * source_ohm
    excess = density ** 2 - source
    if excess < -SHORTFALL * source:
        raise MeasureError(f"input noise {density:.4g} V/sqrt(Hz) is below the source's own"
                           f" {math.sqrt(source):.4g} V/sqrt(Hz)")
    return 1 + max(excess, 0.0) / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)


def ssb_noise_figure_db(held_input_density, temperature_c, if_output_density, conversion_gain):
    """SSB noise figure in dB from the held-quad RF noise and the IF stage noise."""
    rf_factor = noise_factor(held_input_density, temperature_c)
    output = _positive(if_output_density, "IF output noise density")
    gain = _positive(conversion_gain, "conversion gain")
    if_factor = output ** 2 / (gain ** 2 * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM)
    return 10 * math.log10(SWITCHING_LOSS * rf_factor + if_factor)


def conversion_gain(held_gain, transimpedance_rf, transimpedance_if):
    """Voltage conversion gain from source EMF to differential IF, from held-quad .ac runs."""
    magnitudes = []
    for value, what in ((held_gain, "held gain"), (transimpedance_rf, "RF transimpedance"),
                        (transimpedance_if, "IF transimpedance")):
        magnitude = abs(complex(value))
        if not (math.isfinite(magnitude) and magnitude > 0):
            raise MeasureError(f"{what} {value!r} must be nonzero and finite")
        magnitudes.append(magnitude)
    held, rf, output = magnitudes
    return 2 / math.pi * held * output / rf


def contributions(path):
    """Output noise densities of each device, and the printed total, from 'print all'."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [line for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for line in lines:
        name, separator, text = line.rpartition("=")
        name = name.strip()
        if not separator or not name:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            value = float(text.split(",")[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text.strip()} is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{path}: {name} = {text.strip()} is no noise density")
        values[name] = value
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")

    # device totals, without their parts
    # A name is a part when a name that ends before one of its underscores is
    # a vector too. Looking up each such prefix keeps the read linear in the
    # device count, which matters on the extracted core.
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: values[name] for name in values if name in names
              and not any(name[:index] in names for index, letter in enumerate(name) if letter == "_")}
    if not totals:
        raise MeasureError(f"{path}: no device contributions")
    return totals, values["onoise_spectrum"]


def if_class(device):
    """quad, load, follower, sink or None, from the device's nets at the bench's top level.

    Names don't survive extraction, so the class comes from what each terminal is tied to.
    """
    nets = device.nets
    if device.model == "sg13_hv_nmos" and len(nets) == 4:
        # Drain and source are alike to an extractor, so either end counts.
        _, gate, _, _ = nets
        ends = {nets[0], nets[2]}
        if ends & set(OUTPUTS) and gate in LO_GATES:
            return "quad"
        if gate in OUTPUTS and ends & set(IF_OUTPUTS):
            return "follower"
        if ends & set(IF_OUTPUTS) and ends & netlist.GROUNDS:
            return "sink"
    if device.model == "rppd" and len(nets) == 3 and SUPPLY in nets[:2]:
        if set(nets[:2]) - {SUPPLY} <= set(OUTPUTS) and len(set(nets[:2])) == 2:
            return "load"
    return None


def class_sizes(devices):
    """Fingers and total width of each IF-side class."""
    sizes = {name: [0.0, 0.0] for name in IF_CLASSES}
    for device in devices:
        kind = if_class(device)
        if kind is None:
            continue
        copies = device.value("m", 1.0)
        sizes[kind][0] += copies * device.value("ng", 1.0)
        sizes[kind][1] += copies * device.value("w")
    return sizes


def if_devices(deck, schematics):
    """Paths of the IF-side devices of a run, held against the schematic's classes.

    Fails unless every class has the schematic's number of fingers and total width, so a
    device that an extraction renamed or split cannot drop out of the sum.
    """
    top, subcircuits = netlist.read(deck, title=True)
    devices = netlist.flatten(top, subcircuits)

    # the same top level over the schematics alone
    files = sorted(glob.glob(schematics))
    if not files:
        raise MeasureError(f"no schematic matches {schematics}")
    reference = {}
    for name in files:
        netlist.read(name, reference)
    expected = class_sizes(netlist.flatten(top, reference))
    found = class_sizes(devices)

    for kind in IF_CLASSES:
        want, have = expected[kind], found[kind]
        if want[0] <= 0:
            raise MeasureError(f"the schematic has no {kind} device at the bench's nets")
        for index, what in enumerate(("fingers", "width")):
            # A load may be drawn as parallel strips, so only its width is held.
            if kind == "load" and what == "fingers":
                continue
            if abs(have[index] - want[index]) > SIZE_TOLERANCE * want[index]:
                raise MeasureError(f"{deck}: {kind} devices have {have[index]:.4g} {what},"
                                   f" the schematic {want[index]:.4g}")
    return [device.path for device in devices if if_class(device) is not None]


def selected_densities(path, groups):
    """Device totals, and the root sum square of each group's devices, from one read of a table.

    groups maps a name to a list of device paths. The totals are checked against the printed total.
    """
    totals, printed = contributions(path)
    whole = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(whole - printed) > COMPLETENESS * printed:
        raise MeasureError(f"{path}: device totals give {whole:.4g}, the run printed {printed:.4g}")

    # one total for each chosen device
    by_path = {}
    for name, value in totals.items():
        found = NOISE_NAME.match(name)
        if found:
            by_path.setdefault(found.group(1), []).append(value)
    densities = {}
    for group, devices in groups.items():
        if not devices:
            raise MeasureError(f"{path}: no device chosen for {group}")
        chosen = []
        for device in devices:
            values = by_path.get(device, [])
            if len(values) != 1:
                raise MeasureError(f"{path}: device {device} has {len(values)} noise totals, not one")
            chosen += values
        densities[group] = math.sqrt(sum(value ** 2 for value in chosen))
    return totals, densities


def selected_density(path, devices):
    """Root sum square of the given devices' totals, checked against the printed total."""
    return selected_densities(path, {"the IF side": devices})[1]["the IF side"]


def figures():
    """SSB noise figure and its two parts from the noise deck's log."""
    values = signoff.printed(LOG_NAME, PRINTED)
    celsius = signoff.temperature()
    gain = conversion_gain(values["held_gain"], values["transimpedance_rf"], values["transimpedance_if"])

    # every RF contribution must be a real density
    contributions(signoff.folder_file(RF_FILE))
    devices = if_devices(signoff.folder_file(DECK_NAME), SCHEMATICS)
    if_density = selected_density(signoff.folder_file(IF_FILE), devices)

    held_db = 10 * math.log10(noise_factor(values["held_input_density"], celsius))
    total_db = ssb_noise_figure_db(values["held_input_density"], celsius, if_density, gain)
    return [("nf_ssb_db", total_db), ("nf_held_db", held_db), ("noise_gain_db", 20 * math.log10(gain)),
            ("if_output_density", if_density)]


if __name__ == "__main__":
    signoff.run("noise", figures)
