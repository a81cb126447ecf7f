"""Start-up summary of one run"""

import csv
import math
import sys
from pathlib import Path

from measure.waveform import MeasureError, run

DEFAULT = Path("build/run/spec/values.csv")
FIGURES = [("swing", "Swing"), ("function_freq", "Frequency"), ("ready_time", "READY after release"),
           ("active_power", "Power")]


def read_values(path):
    """Each row's value, unit and case, for a run of exactly one case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        rows = list(reader)

    # keep the figures of the summary, one case each
    found = {}
    for line, entry in enumerate(rows, start=2):
        name = entry["row"]
        if name not in dict(FIGURES):
            continue
        if name in found:
            raise MeasureError(f"{path}:{line}: {name} appears twice, so the run is not one case")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{line}: {name} is not a number: {entry['value']!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{line}: {name} is not finite")
        found[name] = (value, entry["unit"], entry["where"])
    missing = [name for name, _ in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def table(found):
    lines = ["| Figure | Value | Unit |", "|---|---|---|"]
    lines += [f"| {label} | {found[name][0]:.4g} | {found[name][1]} |" for name, label in FIGURES]
    return "\n".join(lines)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else DEFAULT
    found = read_values(path)
    cases = {where for _, _, where in found.values()}
    if len(cases) != 1:
        raise MeasureError(f"{path}: figures from {len(cases)} cases, expected one")
    print(f"start-up at {cases.pop()}")
    print(table(found))


if __name__ == "__main__":
    run(main)
