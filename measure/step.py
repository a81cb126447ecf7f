"""Envelope response to setting-current steps"""

import numpy as np

from measure.waveform import MeasureError, crossings, data_dir, envelope, read_table, report, run

SETTLE = 100e-9
STEP_FRACTION = 0.05


def find_steps(time, current):
    """Step times and signs, where the current crosses halfway between its extremes.

    A simulator spreads even a 1 ps edge over several samples, so the steps are
    found by level rather than by the change between samples.
    """
    low, high = current.min(), current.max()
    if high - low < STEP_FRACTION * abs(low):
        return []
    middle = (low + high) / 2
    steps = [(when, 1.0) for when in crossings(time, current, middle, +1)]
    steps += [(when, -1.0) for when in crossings(time, current, middle, -1)]
    return sorted(steps)


def window_mean(peak_time, peak_height, start, end):
    inside = (peak_time >= start) & (peak_time < end)
    if not np.any(inside):
        raise MeasureError(f"no envelope peak between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return peak_height[inside].mean()


def response(peak_time, peak_height, start, end):
    """Overshoot and ripple in percent of the envelope step after a step at start."""
    if end - start < SETTLE:
        raise MeasureError(f"step at {start * 1e9:.1f} ns settles for less than 100 ns")
    if start - SETTLE < peak_time[0]:
        raise MeasureError(f"less than 100 ns of envelope before the step at {start * 1e9:.1f} ns")
    before = window_mean(peak_time, peak_height, start - SETTLE, start)
    after = window_mean(peak_time, peak_height, end - SETTLE, end)
    size = after - before
    if abs(size) < 1e-3 * abs(after):
        raise MeasureError(f"envelope does not follow the step at {start * 1e9:.1f} ns")

    # measure excursion beyond the final level, in the step's direction
    inside = (peak_time > start) & (peak_time <= end)
    beyond = np.sign(size) * (peak_height[inside] - after)
    overshoot = max(beyond.max(), 0.0) / abs(size) * 100

    # measure peak to peak over the last third
    tail = (peak_time >= end - (end - start) / 3) & (peak_time <= end)
    if not np.any(tail):
        raise MeasureError(f"no envelope peak in the last third after {start * 1e9:.1f} ns")
    ripple = np.ptp(peak_height[tail]) / after * 100
    return overshoot, ripple


def measure(table):
    time = table["time"]
    steps = find_steps(time, table["iset"])
    signs = {sign for _, sign in steps}
    if signs != {1.0, -1.0}:
        raise MeasureError(f"need an up and a down step of iset, found {len(steps)} steps")
    peak_time, peak_height = envelope(time, table["diff"])
    if len(peak_time) < 3:
        raise MeasureError("too few half cycles for an envelope")

    # take the worse of all steps
    ends = [when for when, _ in steps[1:]] + [time[-1]]
    results = [response(peak_time, peak_height, when, end) for (when, _), end in zip(steps, ends)]
    return {"overshoot_pct": max(overshoot for overshoot, _ in results),
            "ripple_pct": max(ripple for _, ripple in results)}


def main():
    table = read_table(data_dir() / "step.dat", ["diff", "iset"])
    for name, value in measure(table).items():
        report(name, value)


if __name__ == "__main__":
    run(main)
