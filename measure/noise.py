# ============================================================================
# noise.py             SSB noise figure of the held-quad mixer
# ============================================================================

import math

from measure import MeasureError, signoff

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
PRINTED = ["held_gain", "transimpedance_rf", "transimpedance_if", "held_input_density"]
RF_FILE = "noise_rf.txt"
IF_FILE = "noise_if.txt"

# Blocks whose noise reaches the IF without commutation
IF_BLOCKS = (".xcore.xquad.", ".xifbuf.")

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
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name: values[name] for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)}
    if not totals:
        raise MeasureError(f"{path}: no device contributions")
    return totals, values["onoise_spectrum"]


def selected_density(path, blocks):
    """Root sum square of the devices in the given blocks, checked against the total."""
    totals, printed = contributions(path)
    whole = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(whole - printed) > COMPLETENESS * printed:
        raise MeasureError(f"{path}: device totals give {whole:.4g}, the run printed {printed:.4g}")
    chosen = [value for name, value in totals.items() if any(block in name for block in blocks)]
    if not chosen:
        raise MeasureError(f"{path}: no device of {', '.join(blocks)}")
    return math.sqrt(sum(value ** 2 for value in chosen))


def figures():
    """SSB noise figure and its two parts from the noise deck's log."""
    values = signoff.printed(LOG_NAME, PRINTED)
    celsius = signoff.temperature()
    gain = conversion_gain(values["held_gain"], values["transimpedance_rf"], values["transimpedance_if"])

    # every RF contribution must be a real density
    contributions(signoff.folder_file(RF_FILE))
    if_density = selected_density(signoff.folder_file(IF_FILE), IF_BLOCKS)

    held_db = 10 * math.log10(noise_factor(values["held_input_density"], celsius))
    total_db = ssb_noise_figure_db(values["held_input_density"], celsius, if_density, gain)
    return [("nf_ssb_db", total_db), ("nf_held_db", held_db), ("noise_gain_db", 20 * math.log10(gain)),
            ("if_output_density", if_density)]


if __name__ == "__main__":
    signoff.run("noise", figures)
