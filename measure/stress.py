"""Device and pin voltages over a run"""

import numpy as np

from measure.waveform import MeasureError

# terminals of each checked device, drain gate source bulk
DEVICES = {
    "core switch": ("ct", "pdb", "tail", "vss"),
    "tail": ("tail", "vtail", "vss", "vss"),
    "pair T1": ("t1", "g1", "vdd", "vdd"),
    "pair T2": ("t2", "g2", "vdd", "vdd"),
    "rectifier T1": ("drect", "t1", "rect", "vss"),
    "rectifier T2": ("drect", "t2", "rect", "vss"),
    "replica": ("drepl", "ct", "reps", "vss"),
}

PINS = ("t1", "t2", "ct")


def nodes(devices=DEVICES):
    """Every node that the devices name, less the ground."""
    names = {node for terminals in devices.values() for node in terminals}
    return sorted(names - {"vss"})


def node_voltage(table, name):
    if name == "vss":
        return np.zeros(len(table["time"]))
    if name not in table:
        raise MeasureError(f"no voltage of node {name}")
    return table[name]


def largest_device_voltage(table, devices=DEVICES):
    """Largest voltage between two terminals of any device, and that device's name."""
    worst, where = -np.inf, None
    for device, terminals in devices.items():
        waves = [node_voltage(table, name) for name in terminals]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                largest = float(np.max(np.abs(waves[i] - waves[j])))
                if largest > worst:
                    worst, where = largest, device
    if where is None:
        raise MeasureError("no device to check")
    return worst, where


def pin_excursions(table, vdd, pins=PINS):
    """Highest pin above VDD and lowest pin below VSS, both positive outward."""
    waves = np.array([node_voltage(table, name) for name in pins])
    supply = node_voltage(table, "vdd") if "vdd" in table else np.full(waves.shape[1], vdd)
    above = float(np.max(waves - supply))
    below = float(-np.min(waves))
    return above, below


def measure(path, vdd):
    """Stress figures from a wrdata table of the checked nodes."""
    from measure.waveform import read_table

    table = read_table(path, nodes())
    largest, device = largest_device_voltage(table)
    above, below = pin_excursions(table, vdd)
    figures = {"device_excess_mv": (largest - vdd) * 1000,
               "pin_high_mv": above * 1000, "pin_low_mv": below * 1000}
    return figures, device
