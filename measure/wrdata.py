# ============================================================================
# wrdata.py            reader of ngspice wrdata tables
# ============================================================================

import warnings

import numpy

from measure import MeasureError


def read(path):
    """Vectors of a wr_singlescale, wr_vecnames table, keyed by lower-case name."""
    names = []
    try:
        with open(path, encoding="ascii") as handle:
            names = handle.readline().lower().split()
            _check_names(path, names)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                table = numpy.loadtxt(handle, dtype=float, comments=None, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except ValueError:
        raise MeasureError(f"{path}: {_first_fault(path, len(names))}") from None

    # shape and values
    if table.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {table.shape[1]} columns")
    if not numpy.isfinite(table).all():
        row = int(numpy.flatnonzero(~numpy.isfinite(table).all(axis=1))[0])
        raise MeasureError(f"{path}: a value that is not finite in data row {row + 1}")
    scale = table[:, 0]
    if len(scale) > 1 and not (numpy.diff(scale) > 0).all():
        row = int(numpy.flatnonzero(numpy.diff(scale) <= 0)[0])
        raise MeasureError(f"{path}: {names[0]} is not strictly increasing at data row {row + 2}"
                           " (too few digits printed? set numdgt)")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _check_names(path, names):
    if not names:
        raise MeasureError(f"{path}: empty file or blank header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # A complex vector also repeats its name, over its real and imaginary columns.
        raise MeasureError(f"{path}: vector name {repeated[0]} appears twice")


def _first_fault(path, count):
    """The first row that is not `count` numbers, for a table that numpy refused."""
    try:
        with open(path, encoding="ascii") as handle:
            handle.readline()
            for number, line in enumerate(handle, start=2):
                words = line.split()
                if not words:
                    continue
                if len(words) != count:
                    return f"line {number} has {len(words)} columns, not {count}"
                for word in words:
                    try:
                        float(word)
                    except ValueError:
                        return f"line {number} holds {word[:20]!r}, which is not a number"
    except UnicodeDecodeError:
        return "text that is not ASCII"
    return "a table that numpy cannot read"
