# ============================================================================
# plots.py             datasheet curves from a whole sign-off run
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CROSSINGS = ["ss_bcs_hot", "ff_wcs_cold", "ss_bcs_cold"]


def steps(log):
    """Per-step figures of one stepped-level post log, as {name: [values by step]}."""
    found = {}
    for name, index, value in re.findall(r"(?m)^(level|gain|quad_least)_(\d+)_\w+ = (\S+)$", log.read_text()):
        found.setdefault(name, {})[int(index)] = float(value)
    if not found or any(sorted(values) != list(range(len(values))) for values in found.values()):
        raise SystemExit(f"{log}: no whole set of per-step figures")
    return {name: [values[index] for index in sorted(values)] for name, values in found.items()}


def main(runs, folder):
    runs, folder = Path(runs), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    curves = {corner: steps(runs / "ilmix" / "spec" / "compression" / corner / "post.log") for corner in CORNERS}

    # gain against input level
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, curve in curves.items():
        axes.plot(curve["level"], curve["gain"], marker="o", markersize=3, label=corner)
    axes.axvline(-12, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("RF input, available power (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "compression.png")

    # least quad-half current against input level, schematic
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS + CROSSINGS:
        curve = steps(runs / "margins" / "spec" / "starvation" / corner / "post.log")
        axes.semilogy(curve["level"], curve["quad_least"], marker="o", markersize=3, label=corner,
                      linestyle="-" if corner in CORNERS else "--")
    axes.set_xlabel("RF input, available power (dBm)")
    axes.set_ylabel("Least quad-half current (mA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "quad_current.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py build/signoff doc/plots")
    main(*sys.argv[1:])
