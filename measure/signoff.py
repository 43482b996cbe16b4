# ============================================================================
# signoff.py           shared input and output of post scripts
# ============================================================================

import math
import os
import re
import sys

from measure import MeasureError, wrdata


def load(file_name, required):
    """Vectors of a wrdata file in $SIGNOFF_DIR, holding at least the required names."""
    path = folder_file(file_name)
    vectors = wrdata.read(path)
    missing = [name for name in required if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def folder_file(file_name):
    """A file's path in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, file_name)


def printed(file_name, names):
    """Values that a deck printed once each as 'name = number' in its log."""
    path = folder_file(file_name)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


def temperature():
    """The corner's temperature in C, from $SIGNOFF_TEMP."""
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None


def run(script, measure):
    """Print the (name, value) pairs of measure(), or one line on stderr and exit 1."""
    try:
        figures = list(measure())
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"{script}: {message}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
