"""Waveform reading and envelope"""

import os
import sys
from pathlib import Path

import numpy as np

CYCLES = 50


class MeasureError(Exception):
    pass


def data_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive voltage: {text!r}")
    return vdd


def read_table(path, columns, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file")

    # map header names to columns
    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    # check time order
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}:{row}: {scale} goes backwards")

    # drop repeated time points, keeping the later sample
    keep = np.append(step > 0, True)
    table = {scale: time[keep]}
    for name in columns:
        table[name] = data[keep, names.index(name.lower())]
    return table


def crossings(time, value, level=0.0, direction=0):
    """Times where value crosses level, by linear interpolation.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def refine_peak(time, magnitude, i):
    """Vertex of the parabola through samples i-1, i, i+1."""
    if i == 0 or i == len(time) - 1:
        return time[i], magnitude[i]
    h0, h2 = time[i - 1] - time[i], time[i + 1] - time[i]
    d0 = (magnitude[i - 1] - magnitude[i]) / h0
    d2 = (magnitude[i + 1] - magnitude[i]) / h2
    a = (d2 - d0) / (h2 - h0)
    b = d0 - a * h0
    c = magnitude[i]
    if a >= 0:
        return time[i], magnitude[i]
    vertex = -b / (2 * a)
    if not h0 <= vertex <= h2:
        return time[i], magnitude[i]
    return time[i] + vertex, c - b * b / (4 * a)


def half_cycle_peaks(time, value):
    """Signed, refined peak of each half cycle between zero crossings."""
    above = value >= 0
    edges = np.nonzero(above[1:] != above[:-1])[0] + 1
    magnitude = np.abs(value)
    peak_time, peak_value = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        i = start + int(np.argmax(magnitude[start:stop]))
        when, height = refine_peak(time, magnitude, i)
        peak_time.append(when)
        peak_value.append(height if value[i] >= 0 else -height)
    return np.array(peak_time), np.array(peak_value)


def envelope(time, value):
    """Times and heights of the half-cycle peaks of |value|."""
    peak_time, peak_value = half_cycle_peaks(time, value)
    return peak_time, np.abs(peak_value)


def last_cycles(time, value, cycles=CYCLES):
    """Start and end time of the last whole cycles, rising zero crossing to rising."""
    rising = crossings(time, value, 0.0, +1)
    if len(rising) < cycles + 1:
        raise MeasureError(f"{len(rising) - 1 if len(rising) else 0} whole cycles, need {cycles}")
    return rising[-cycles - 1], rising[-1]


def frequency(time, value, cycles=CYCLES):
    start, end = last_cycles(time, value, cycles)
    return cycles / (end - start)


def swing(time, value, cycles=CYCLES):
    """Half the peak-to-peak over the last cycles, from refined peaks."""
    start, end = last_cycles(time, value, cycles)
    peak_time, peak_value = half_cycle_peaks(time, value)
    inside = (peak_time >= start) & (peak_time <= end)
    highs = peak_value[inside & (peak_value > 0)]
    lows = peak_value[inside & (peak_value < 0)]
    if len(highs) == 0 or len(lows) == 0:
        raise MeasureError("no positive or negative peak in the last cycles")
    return (highs.max() - lows.min()) / 2


def report(name, value):
    print(f"{name} = {value:.6f}")


def run(main):
    """Run a command module's main, turning a measurement error into exit 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
