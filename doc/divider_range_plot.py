# ============================================================================
# divider_range_plot.py  divider range over 2LO frequency and level
# ============================================================================
# python3 doc/divider_range_plot.py FREQUENCY_RUNS LEVEL_RUNS PNG reads the
# divider bench's runs that signoff sim --at left in the two folders, checks
# that each swept value reached its deck, prints a table of every point,
# failures too, and draws the least swing at the LO buffers' inputs against
# 2LO frequency and level, with a cross at zero where the divider fails.

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

CORNERS = ["tt", "ss_cold", "ff_hot"]
FREQUENCIES = ["1.5g", "1.6g", "1.7g", "1.8g", "1.9g", "2.0g"]
AMPLITUDES = ["0.2244", "0.31698", "0.447", "0.63246", "0.89337"]
NAMES = ["startup_ns", "lo_swing_min_v", "quadrature_error_deg"]
STARTUP_LIMIT_NS = 200.0
SWING_TARGET_V = 0.6
SOURCE_OHM = 50.0


def available_dbm(amplitude):
    """Available power of a 50 ohm source of this peak EMF, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def check_value(path, parameter, word):
    """Stop unless the run's deck sets the parameter last to word, and the LO is half the 2LO."""
    deck = (path / "run.sp").read_text(encoding="utf-8", errors="replace") if (path / "run.sp").is_file() else ""
    found = re.findall(rf"(?im)^\.param\s+{parameter}\s*=\s*(\S+)\s*$", deck)
    if not found or found[-1] != word:
        raise SystemExit(f"{path}: the deck does not set {parameter} to {word} last")
    if parameter == "lo2_frequency":
        log = (path / "run.log").read_text(encoding="utf-8", errors="replace")
        printed = re.findall(r"(?m)^lo_frequency_hz\s*=\s*(\S+)\s*$", log)
        if len(printed) != 1 or not math.isclose(float(printed[0]), float(word[:-1]) * 1e9 / 2, rel_tol=1e-6):
            raise SystemExit(f"{path}: the LO frequency printed is not half of {word}")


def point(folder, corner, parameter, word):
    """Figures of one run, or the reason it gave none."""
    path = Path(folder) / "spec" / "divider" / f"{corner}_{parameter}_{word}"
    if not path.is_dir():
        raise SystemExit(f"{path}: no such run")
    check_value(path, parameter, word)
    post = path / "post.log"
    text = post.read_text(encoding="utf-8", errors="replace") if post.is_file() else ""
    figures = {}
    for name in NAMES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) == 1:
            figures[name] = float(found[0])
    if "startup_ns" not in figures:
        reason = " ".join(text.split()) or "no post log"
        return {"failure": reason}
    return figures


def verdict(figures):
    """Whether the point divides within the row's start-up limit."""
    if "failure" in figures:
        return "no figure"
    return "divides" if figures["startup_ns"] <= STARTUP_LIMIT_NS else "does not start"


def cell(figures):
    if "failure" in figures:
        return "no figure"
    if figures["startup_ns"] > STARTUP_LIMIT_NS:
        return f"never starts, {figures['lo_swing_min_v']:.3f} V"
    return (f"{figures['startup_ns']:.2f} ns, {figures['lo_swing_min_v']:.3f} V,"
            f" {figures.get('quadrature_error_deg', math.nan):+.2f} deg")


def main(frequency_runs, level_runs, png):
    sweeps = {
        "frequency": {corner: [point(frequency_runs, corner, "lo2_frequency", word) for word in FREQUENCIES]
                      for corner in CORNERS},
        "level": {corner: [point(level_runs, corner, "lo2_amplitude", word) for word in AMPLITUDES]
                  for corner in CORNERS},
    }
    frequencies = [float(word[:-1]) for word in FREQUENCIES]
    levels = [available_dbm(float(word)) for word in AMPLITUDES]

    # tables
    print("| 2LO (GHz) | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for index, frequency in enumerate(frequencies):
        print(f"| {frequency:.1f} | " + " | ".join(cell(sweeps["frequency"][corner][index]) for corner in CORNERS)
              + " |")
    print()
    print("| 2LO a side (dBm) | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for index, level in enumerate(levels):
        print(f"| {level:+.1f} | " + " | ".join(cell(sweeps["level"][corner][index]) for corner in CORNERS) + " |")
    failures = [(sweep, corner, index) for sweep, corners in sweeps.items() for corner, points in corners.items()
                for index, figures in enumerate(points) if verdict(figures) != "divides"]
    print()
    print(f"{len(failures)} of {len(CORNERS) * (len(FREQUENCIES) + len(AMPLITUDES))} points fail to divide")

    # least swing against frequency and level, failures at zero
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.2), dpi=110, sharey=True)
    for axes, sweep, abscissa, label in ((left, "frequency", frequencies, "2LO frequency (GHz), -3 dBm a side"),
                                         (right, "level", levels, "2LO a side (dBm), 1733 MHz")):
        for corner in CORNERS:
            points = sweeps[sweep][corner]
            swings = [figures["lo_swing_min_v"] if verdict(figures) == "divides" else 0.0 for figures in points]
            line, = axes.plot(abscissa, swings, marker="o", markersize=3, label=corner)
            failed = [(x, 0.0) for x, figures in zip(abscissa, points) if verdict(figures) != "divides"]
            if failed:
                axes.plot(*zip(*failed), linestyle="none", marker="x", markersize=7, color=line.get_color())
        axes.axhline(SWING_TARGET_V, color="gray", linestyle="--", linewidth=0.8)
        axes.set_xlabel(label)
        axes.grid(alpha=0.3)
    left.set_ylabel("Least swing at the LO buffers (V)")
    left.legend(fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: divider_range_plot.py FREQUENCY_RUNS LEVEL_RUNS PNG")
    main(*sys.argv[1:])
