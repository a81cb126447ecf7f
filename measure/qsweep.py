"""Swing over tank Q"""

from measure.waveform import data_dir, read_table, report, run, swing

QUALITIES = (6, 10, 20)


def deviation(swings):
    """Largest deviation from the swing at Q of 10, in percent."""
    nominal = swings[10]
    return max(abs(swings[q] - nominal) for q in QUALITIES if q != 10) / nominal * 100


def main():
    swings = {}
    for q in QUALITIES:
        table = read_table(data_dir() / f"q{q}.dat", ["diff"])
        swings[q] = swing(table["time"], table["diff"])

    # print only once every file has measured
    for q in QUALITIES:
        report(f"swing_q{q}_v", swings[q])
    report("swing_q_dev_pct", deviation(swings))


if __name__ == "__main__":
    run(main)
