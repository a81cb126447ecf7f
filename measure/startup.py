"""Start-up measurement"""

import numpy as np

from measure import stress
from measure.waveform import (MeasureError, crossings, data_dir, envelope, frequency,
                              read_table, report, run, supply, swing)


def last_release(table, vdd):
    """Time of the last PD fall through VDD/2, or None."""
    falls = crossings(table["time"], table["pd"], vdd / 2, -1)
    return falls[-1] if len(falls) else None


def ready_time(table, vdd, release):
    """The first READY rise after the release, or None with the reason."""
    if release is None:
        return None, "PD never falls through VDD/2, so READY is not measured"
    rises = crossings(table["time"], table["ready"], vdd / 2, +1)
    rises = rises[rises > release]
    if len(rises) == 0:
        return None, "READY never rises after PD falls"
    return rises[0], ""


def comp_early_rises(table, vdd, release, final):
    """COMP rises after release and before the envelope first reaches 90% of final."""
    peak_time, peak_height = envelope(table["time"], table["diff"])
    reached = peak_time[(peak_time > release) & (peak_height >= 0.9 * final)]
    if len(reached) == 0:
        raise MeasureError("the envelope never reaches 90% of its final value")
    rises = crossings(table["time"], table["comp"], vdd / 2, +1)
    return int(np.count_nonzero((rises > release) & (rises < reached[0])))


def ready_drops(table, vdd):
    """READY falls after its first rise at which PD is low, or None if READY never rises."""
    half = vdd / 2
    rises = crossings(table["time"], table["ready"], half, +1)
    if len(rises) == 0:
        return None
    falls = crossings(table["time"], table["ready"], half, -1)
    falls = falls[falls > rises[0]]
    pd_at_fall = np.interp(falls, table["time"], table["pd"])
    return int(np.count_nonzero(pd_at_fall < half))


def measure(table, vdd):
    time, diff = table["time"], table["diff"]
    figures = {"swing_v": swing(time, diff), "freq_mhz": frequency(time, diff) / 1e6}

    figures["tank_swing_v"] = swing(time, table["tank"])

    # take the largest differential excursion after the last release, between samples too
    release = last_release(table, vdd)
    start = release if release is not None else time[0]
    peak_time, peak_height = envelope(time, diff)
    sampled = np.abs(diff[time >= start])
    refined = peak_height[peak_time >= start]
    figures["peak_diff_v"] = float(max(sampled.max(), refined.max(initial=0.0)))
    ready, reason = ready_time(table, vdd, release)
    if ready is None:
        return figures, reason

    # count false COMP pulses before the swing exists and READY drops after its rise
    figures["comp_early_rises"] = comp_early_rises(table, vdd, release, figures["swing_v"])
    figures["ready_drops"] = ready_drops(table, vdd)

    # compare the envelope at READY with the settled swing
    peak_time, peak_height = envelope(time, diff)
    if len(peak_time) < 2 or not peak_time[0] <= ready <= peak_time[-1]:
        raise MeasureError("no envelope around the READY edge")
    at_ready = np.interp(ready, peak_time, peak_height)
    figures["ready_us"] = (ready - release) * 1e6
    figures["ready_swing_err_pct"] = abs(at_ready - figures["swing_v"]) / figures["swing_v"] * 100
    return figures, ""


def main():
    vdd = supply()
    table = read_table(data_dir() / "startup.dat", ["diff", "ready", "pd", "comp", "tank"])
    figures, reason = measure(table, vdd)

    # take device and pin voltages over the whole run
    strained, device = stress.measure(data_dir() / "stress.dat", vdd)
    figures.update(strained)
    for name, value in figures.items():
        report(name, value)
    print(f"largest device voltage on the {device}")
    if reason:
        print(reason)


if __name__ == "__main__":
    run(main)
