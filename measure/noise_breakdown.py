# ============================================================================
# noise_breakdown.py   RF-stage noise shares of a noise bench run
# ============================================================================
# python3 -m measure.noise_breakdown RUN_FOLDER prints the share of the held
# RF-stage output noise power that each class of device makes, and the split
# of the pair's noise by mechanism. RUN_FOLDER holds run.sp and noise_rf.txt.

import os
import sys

from measure import MeasureError, netlist
from measure.noise import NOISE_NAME, contributions

CORE = "xcore."
PAIR_GATES = ("g_p", "g_n")
LO_GATES = ("lo_qp", "lo_qn")

# Order of the printed table
CLASSES = ("pair", "rsil", "bleed", "source", "load", "quad", "tail", "gate bias",
           "capacitors", "bias", "followers", "other")

# Mechanisms of one PSP device, by the suffix of its noise vector
MECHANISMS = (("channel", "_idid"), ("induced gate", "_igig"), ("gate resistance", "_rgate"),
              ("bulk resistance", "_rbulk"), ("well resistance", "_rwell"),
              ("junctions", "_rjund"), ("junctions", "_rjuns"), ("flicker", "_flicker"))


def device_class(device):
    """Class of one leaf device of the noise bench, from its path, model and nets."""
    path, model, nets = device.path, device.model, device.nets
    if path.startswith("xbias."):
        return "bias"
    if path.startswith("xifbuf."):
        return "followers"
    if not path.startswith(CORE):
        return "other"
    if model == "cap_cmim":
        return "capacitors"
    if model == "rsil":
        return "rsil"
    if model == "rppd":
        return "load" if "vdd" in nets[:2] else "gate bias"
    if model == "sg13_hv_pmos":
        return "bleed"
    if model == "sg13_hv_nmos":
        gate = nets[1]
        if gate in LO_GATES:
            return "quad"
        if gate == "vb_tail":
            return "tail"
        if gate.endswith(PAIR_GATES):
            return "pair"
    return "other"


def breakdown(folder):
    """Class shares of the RF output noise power, the pair's mechanisms, and the total."""
    top, subcircuits = netlist.read(os.path.join(folder, "run.sp"), title=True)
    classes = {device.path: device_class(device) for device in netlist.flatten(top, subcircuits)}
    path = os.path.join(folder, "noise_rf.txt")
    totals, printed = contributions(path)

    power = {name: 0.0 for name in CLASSES}
    for name, value in totals.items():
        if name.startswith("onoise_rrf"):
            power["source"] += value ** 2
            continue
        found = NOISE_NAME.match(name)
        power[classes.get(found.group(1), "other") if found else "other"] += value ** 2

    # the pair's mechanisms, from every vector of its devices
    values = _all_values(path)
    mechanisms = {}
    pair = [device for device, kind in classes.items() if kind == "pair"]
    for name, value in values.items():
        for device in pair:
            stem = f"onoise_n.{device}."
            if name.startswith(stem):
                for label, suffix in MECHANISMS:
                    if name.endswith(suffix):
                        mechanisms[label] = mechanisms.get(label, 0.0) + value ** 2
    return power, mechanisms, printed


def _all_values(path):
    """Every vector of a 'print all' table, parts included."""
    values = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            name, separator, text = line.rpartition("=")
            if separator:
                try:
                    values[name.strip()] = float(text.split(",")[0])
                except ValueError:
                    pass
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.noise_breakdown RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        power, mechanisms, printed = breakdown(argv[1])
    except MeasureError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    whole = sum(power.values())
    rf_stage = whole - power["source"]
    print(f"output density {printed:.4g} V/sqrt(Hz), device sum {whole ** 0.5:.4g} V/sqrt(Hz)")
    print(f"{'class':<12} {'V/sqrt(Hz)':>11} {'of total':>9} {'of excess':>10}")
    for name in CLASSES:
        if power[name] > 0:
            excess = f"{100 * power[name] / rf_stage:9.1f}%" if name != "source" else f"{'':>10}"
            print(f"{name:<12} {power[name] ** 0.5:11.4g} {100 * power[name] / whole:8.1f}% {excess}")
    pair = power["pair"]
    for label in sorted(mechanisms, key=mechanisms.get, reverse=True):
        print(f"pair {label:<18} {100 * mechanisms[label] / pair:6.1f}% of the pair")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
