"""Start-up measurement"""

import numpy as np

from measure.waveform import (MeasureError, crossings, data_dir, envelope, frequency,
                              read_table, report, run, supply, swing)


def ready_time(table, vdd):
    """PD falling and the first READY rise after it, or None with the reason."""
    half = vdd / 2
    release = crossings(table["time"], table["pd"], half, -1)
    if len(release) == 0:
        return None, "PD never falls through VDD/2, so READY is not measured"
    rises = crossings(table["time"], table["ready"], half, +1)
    rises = rises[rises > release[0]]
    if len(rises) == 0:
        return None, "READY never rises after PD falls"
    return (release[0], rises[0]), ""


def measure(table, vdd):
    time, diff = table["time"], table["diff"]
    figures = {"swing_v": swing(time, diff), "freq_mhz": frequency(time, diff) / 1e6}

    # take the largest differential excursion, which the pair's gate oxide sees
    figures["peak_diff_v"] = float(np.max(np.abs(diff)))
    edges, reason = ready_time(table, vdd)
    if edges is None:
        return figures, reason

    # compare the envelope at READY with the settled swing
    release, ready = edges
    peak_time, peak_height = envelope(time, diff)
    if len(peak_time) < 2 or not peak_time[0] <= ready <= peak_time[-1]:
        raise MeasureError("no envelope around the READY edge")
    at_ready = np.interp(ready, peak_time, peak_height)
    figures["ready_us"] = (ready - release) * 1e6
    figures["ready_swing_err_pct"] = abs(at_ready - figures["swing_v"]) / figures["swing_v"] * 100
    return figures, ""


def main():
    vdd = supply()
    table = read_table(data_dir() / "startup.dat", ["diff", "ready", "pd"])
    figures, reason = measure(table, vdd)
    for name, value in figures.items():
        report(name, value)
    if reason:
        print(reason)


if __name__ == "__main__":
    run(main)
