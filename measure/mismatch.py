"""READY in regulation, one mismatch sample"""

from measure.startup import ready_drops
from measure.waveform import MeasureError, data_dir, read_table, report, run, supply


def main():
    vdd = supply()
    table = read_table(data_dir() / "mismatch.dat", ["ready", "pd"])
    drops = ready_drops(table, vdd)
    if drops is None:
        raise MeasureError("READY never rises, so its drops in regulation are not measured")
    report("ready_drops", drops)


if __name__ == "__main__":
    run(main)
