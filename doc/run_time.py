# ============================================================================
# run_time.py          CI minutes by configuration and bench
# ============================================================================
# Reads build/run-time/NAME.time, which GNU time writes for each signoff run
# as "wall user system" in seconds, and the run folders under
# build/signoff/NAME. A run's time is that of its log, from the log's
# creation to its last write. signoff opens the log when it hands the run a
# core, and the Makefile gives the configurations no more cores than the
# machine has, so one run's time is close to its CPU time.

import re
import subprocess
import sys
from pathlib import Path

# Logs that time one run: a deck's, or a command bench's
RUN_LOGS = ("run.log", "command.log")


class RunTimeError(Exception):
    """A run-time record that is missing or cannot be read."""


def gnu_time(path):
    """Wall, user and system seconds of one GNU time record."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunTimeError(f"{path}: {error.strerror}") from None
    # GNU time puts "Command exited with non-zero status N" before the figures.
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)\s*", lines[-1] if lines else "")
    if not match:
        raise RunTimeError(f"{path}: no line of wall, user and system seconds")
    return tuple(float(value) for value in match.groups())


def log_spans(paths):
    """Seconds from creation to last write of each log, from one call of stat."""
    if not paths:
        return {}
    done = subprocess.run(["stat", "-c", "%W %.9Y %n", "--", *map(str, paths)],
                          capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise RunTimeError(f"stat failed: {done.stderr.strip()}")
    spans = {}
    for line in done.stdout.splitlines():
        born, written, name = line.split(" ", 2)
        if born in ("0", "-", "?"):
            raise RunTimeError(f"{name}: the file system gives no creation time")
        spans[Path(name)] = float(written) - float(born)
    if len(spans) != len(paths):
        raise RunTimeError(f"stat gave {len(spans)} times for {len(paths)} logs")
    return spans


def bench_of(relative):
    """Bench a run folder belongs to, with its fault's name where planted."""
    parts = relative.parts
    if "spec" not in parts:
        return None
    index = parts.index("spec")
    if index + 1 >= len(parts) - 1:
        return None
    bench = parts[index + 1]
    if parts[0] == "faults":
        return f"{bench}, fault {parts[1]}"
    return bench


def configuration_runs(folder):
    """{bench: [seconds of each run]} of one configuration's run folder."""
    logs = [path for name in RUN_LOGS for path in Path(folder).rglob(name)]
    spans = log_spans(logs)
    runs = {}
    for path, seconds in spans.items():
        bench = bench_of(path.parent.relative_to(folder))
        if bench is not None:
            runs.setdefault(bench, []).append(seconds)
    return runs


def table(build):
    """Markdown rows of CPU and run minutes by configuration and bench, and the totals."""
    build = Path(build)
    records = sorted((build / "run-time").glob("*.time"))
    if not records:
        raise RunTimeError(f"no GNU time record in {build / 'run-time'}")
    lines = ["| Configuration | Bench | Runs | Minutes |", "|---|---|---|---|"]
    total_cpu = longest = 0.0
    for record in records:
        name = record.stem
        wall, user, system = gnu_time(record)
        folder = build / "signoff" / name
        if not folder.is_dir():
            raise RunTimeError(f"{folder} is missing")
        cpu = (user + system) / 60
        total_cpu += cpu
        longest = max(longest, wall / 60)
        lines.append(f"| {name} | all, CPU | | {cpu:.1f} |")
        lines.append(f"| {name} | all, wall | | {wall / 60:.1f} |")
        for bench, seconds in sorted(configuration_runs(folder).items()):
            lines.append(f"| {name} | {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| all | CPU | | {total_cpu:.1f} |")
    lines.append(f"| all | longest configuration, wall | | {longest:.1f} |")
    return lines


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 doc/run_time.py BUILD_FOLDER")
    try:
        lines = table(arguments[0])
    except RunTimeError as error:
        raise SystemExit(f"run_time: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
