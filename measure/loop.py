"""Amplitude loop gain from a tail-gate kick and the amplifier's AC response"""

import numpy as np

from measure.waveform import MeasureError, crossings, data_dir, envelope, read_table, report, run

WINDOW = 80e-9
SETTLED = 0.632


def window_mean(time, value, start, end):
    """Time-weighted mean of value between start and end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    span = time[inside][-1] - time[inside][0]
    return np.trapezoid(value[inside], time[inside]) / span


def kick_time(time, kick):
    """Middle of the kick pulse."""
    level = (kick.min() + kick.max()) / 2
    rises = crossings(time, kick, level, +1)
    falls = crossings(time, kick, level, -1)
    if kick.max() - kick.min() <= 0 or len(rises) == 0:
        raise MeasureError("no kick pulse")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("kick pulse never ends")
    return (rises[0] + falls[0]) / 2


def plant(table):
    """Envelope gain, envelope time constant and detector slope after the kick."""
    time = table["time"]
    kick = kick_time(time, table["kick"])
    end = time[-1]
    if end - kick < 2 * WINDOW:
        raise MeasureError("less than 160 ns after the kick")

    # compare settled levels before and after
    peak_time, height = envelope(time, table["diff"])
    before = (peak_time >= kick - WINDOW) & (peak_time < kick)
    after = peak_time >= end - WINDOW
    if not np.any(before) or not np.any(after):
        raise MeasureError("no envelope peaks around the kick")
    swing_step = height[after].mean() - height[before].mean()
    tail_step = (window_mean(time, table["vtail"], end - WINDOW, end)
                 - window_mean(time, table["vtail"], kick - WINDOW, kick))
    # take the error at the amplifier, because VREF follows CT and so the swing too
    error = table["vdet"] - table["vref"]
    detect_step = (window_mean(time, error, end - WINDOW, end)
                   - window_mean(time, error, kick - WINDOW, kick))
    if abs(tail_step) < 1e-4 or abs(swing_step) < 1e-4:
        raise MeasureError("the kick moves neither VTAIL nor the swing")

    # time the envelope to 63% of its step
    target = height[before].mean() + SETTLED * swing_step
    later = peak_time > kick
    rise = crossings(peak_time[later], height[later], target, int(np.sign(swing_step)))
    if len(rise) == 0:
        raise MeasureError("envelope never reaches 63% of its step")
    return {"env_gain": swing_step / tail_step,
            "env_tau_ns": (rise[0] - kick) * 1e9,
            "detector_slope": detect_step / swing_step}


def loop_gain(frequency, amplifier, filter_response, figures):
    """Loop gain broken at VDET: amplifier, envelope pole, detector slope and filter."""
    envelope_pole = 1 + 2j * np.pi * frequency * figures["env_tau_ns"] * 1e-9
    return -amplifier * figures["env_gain"] / envelope_pole * figures["detector_slope"] * filter_response


def margin(frequency, loop):
    """Crossover frequency and phase margin of a loop gain that falls through one."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    i = below[0]

    # interpolate in log frequency and log magnitude
    weight = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    crossover = np.exp(np.log(frequency[i - 1]) + weight * np.log(frequency[i] / frequency[i - 1]))
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    at_crossover = phase[i - 1] + weight * (phase[i] - phase[i - 1])
    return crossover, 180 + np.degrees(at_crossover)


def filter_corner(frequency, response):
    """Frequency where the filter's gain has fallen to 1/sqrt(2) of its lowest-frequency gain."""
    magnitude = np.abs(response) / np.abs(response[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("filter gain never falls by 3 dB")
    i = below[0]
    level = np.log(1 / np.sqrt(2))
    weight = (np.log(magnitude[i - 1]) - level) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    return np.exp(np.log(frequency[i - 1]) + weight * np.log(frequency[i] / frequency[i - 1]))


def filter_lag(frequency, response, at):
    """Phase lag of the filter in degrees at the frequency at."""
    phase = np.unwrap(np.angle(response / response[0]))
    return -np.degrees(np.interp(np.log(at), np.log(frequency), phase))


def measure(tran, ac):
    figures = plant(tran)
    if figures["env_gain"] <= 0 or figures["detector_slope"] <= 0 or figures["env_tau_ns"] <= 0:
        raise MeasureError("envelope gain, detector slope or time constant is not positive")
    amplifier = ac["amp_re"] + 1j * ac["amp_im"]
    filter_response = ac["filter_re"] + 1j * ac["filter_im"]
    loop = loop_gain(ac["frequency"], amplifier, filter_response, figures)
    crossover, phase_margin = margin(ac["frequency"], loop)
    figures["loop_dc_gain_db"] = 20 * np.log10(np.abs(loop[0]))
    figures["crossover_mhz"] = crossover / 1e6
    figures["phase_margin_deg"] = phase_margin
    figures["filter_corner_mhz"] = filter_corner(ac["frequency"], filter_response) / 1e6
    figures["filter_lag_deg"] = filter_lag(ac["frequency"], filter_response, crossover)
    return figures


def main():
    folder = data_dir()
    print("reading the kick transient and the AC response")
    tran = read_table(folder / "loop_tran.dat", ["diff", "vdet", "vref", "vtail", "kick"])
    ac = read_table(folder / "loop_ac.dat", ["amp_re", "amp_im", "filter_re", "filter_im"],
                    scale="frequency")
    for name, value in measure(tran, ac).items():
        report(name, value)


if __name__ == "__main__":
    run(main)
