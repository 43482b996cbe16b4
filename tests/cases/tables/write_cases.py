# ============================================================================
# write_cases.py       square-law device tables for the table tests
# ============================================================================
"""Writes device_square_law.txt and its malformed copies beside this file.

The law and its constants are those of tests/test_model_tables.py.
"""

import os

import numpy

GAIN = 4e-3
THRESHOLD = 0.6
BODY = 0.15
MODULATION = 0.08

GATE_SOURCE = numpy.round(numpy.arange(0.4, 2.0 + 1e-9, 0.1), 6)
SOURCE = numpy.round(numpy.arange(0.0, 0.9 + 1e-9, 0.3), 6)
DRAIN_SOURCE = numpy.round(numpy.arange(0.0, 1.6 + 1e-9, 0.2), 6)

HEADER = " v-sweep           v(g)              v(s)              v(d)              drain"


def square_law(vgs, vs, vds):
    overdrive = max(vgs - THRESHOLD - BODY * vs, 0.0)
    core = 0.5 * overdrive ** 2 if vds >= overdrive else overdrive * vds - 0.5 * vds ** 2
    return GAIN * core * (1 + MODULATION * vds)


def blocks(gates=GATE_SOURCE, drains=DRAIN_SOURCE):
    """One block a source level, gate fastest, as the device deck writes them."""
    text = []
    for source in SOURCE:
        lines = [HEADER]
        for drain in drains:
            for gate in gates:
                lines.append(f" {gate:.6e} {gate + source:.9e} {source:.9e} {drain + source:.9e}"
                             f" {square_law(gate, source, drain):.9e}")
        text.append(lines)
    return text


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    table = blocks()

    def write(name, parts):
        with open(os.path.join(folder, name), "w", encoding="ascii") as handle:
            handle.write("\n".join(line for part in parts for line in part) + "\n")

    write("device_square_law.txt", table)

    # malformed copies of a smaller grid
    small = blocks(GATE_SOURCE[:6], DRAIN_SOURCE[:4])
    write("device_missing_point.txt", [small[0], small[1][:9] + small[1][10:]] + small[2:])
    garbled = [list(part) for part in small]
    garbled[2][7] = garbled[2][7].replace("e-01", "x-01", 1)
    write("device_garbled.txt", garbled)
    write("device_no_drain.txt", [[" ".join(line.split()[:4]) for line in part] for part in small])


if __name__ == "__main__":
    main()
