"""aac_osc phase-noise runs: .noise at frozen states through one period

ngspice's devices make no noise in a transient, so the blocks that load the tank
run at the regulated tail gate until the swing settles, and the state of every
node is kept at instants through the last period. At each instant every node is
held at its value by a source behind a large inductor, which fixes the operating
point and leaves the small-signal circuit free, and .noise gives each device's
noise there: into the shorted tank at f0 for the thermal term, and at VDET - VREF
and in the tail current at 100 kHz for the amplitude loop's term.
"""

import math
import re

import numpy as np

from measure.waveform import MeasureError, crossings, read_table
from model import aac_model as model
from model.aac_model import ModelError

INSTANTS = 32
PERIODS_KEPT = 2
HOLD_HENRY = 1e6
F0_HZ = 260e6
TANK_LINE = "Xtank t1 t2 ct 0 tank"
FROZEN_TANK_LINE = "Xtank t1 t2 ct 0 tank_frozen"

# nodes that a source of the deck already sets, or that are not nodes
SET_BY_SOURCE = {"time", "vdd", "vddc", "bg", "pd", "vtail", "iamp", "icmp",
                 "xiset.own", "xiset.sense", "xiset.top", "xiset.run"}

# device groups, by the instance path of each generator
GROUPS = [
    ("pair", ("xcore.xm1.", "xcore.xm2.")),
    ("gate_resistors", ("xcore.xrg1.", "xcore.xrg2.")),
    ("tail", ("xcore.xmt.",)),
    ("switch", ("xcore.xms.",)),
    ("detector", ("xdetect.", "xlpf.")),
    ("tank_check", ("xcheck.",)),
    ("setting_lines", ("xbias.",)),
    ("host_source", ("xiset.",)),
    ("tank", ("xtank.",)),
]
DEVICE = re.compile(r"^onoise\.m\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)\s*$")
RESISTOR = re.compile(r"^onoise_r\.(\S+)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^onoise_spectrum\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"^(instant|analysis)\s*=\s*(\S+)\s*$")

# noise runs at each instant: name, output and frequency
OFFSETS_HZ = {"10k": 1e4, "100k": 1e5, "1m": 1e6}
ANALYSES = [("tank", "v(hshort)", F0_HZ)] + [
    (f"{kind}_{label}", output, offset)
    for label, offset in OFFSETS_HZ.items()
    for kind, output in (("compare", "v(vdet,vref)"), ("supply", "v(hsupply)"))]
NAMES = [name for name, _, _ in ANALYSES]


def group_of(path):
    for name, prefixes in GROUPS:
        if any((path + ".").startswith(prefix) for prefix in prefixes):
            return name
    raise ModelError(f"noise: generator {path} belongs to no group")


def held_nodes(names):
    """Node voltages of the state table that the frozen runs hold."""
    nodes = [name for name in names
             if "#" not in name and name.lower() not in SET_BY_SOURCE]
    if not any(name.lower() == "t1" for name in nodes) or not any(name.lower() == "t2" for name in nodes):
        raise ModelError("state: no T1 or T2")
    return nodes


def instants(time, diff, count=INSTANTS):
    """count equal steps through the last full period between rising zero crossings."""
    rising = crossings(time, diff, 0.0, +1)
    if rising.size < 2:
        raise ModelError("state: fewer than two rising zero crossings")
    start, stop = rising[-2], rising[-1]
    period = stop - start
    if not 0.8 / F0_HZ < period < 1.25 / F0_HZ:
        raise ModelError(f"state: period {period * 1e9:.3g} ns is far from 1/f0")
    return start + period * np.arange(count) / count, period


def period(time, diff):
    """Period from a straight line through every zero crossing of the kept window."""
    times = crossings(time, diff, 0.0, 0)
    if times.size < 5:
        raise ModelError(f"state: {times.size} zero crossings, fewer than 5")
    half, _ = np.polyfit(np.arange(times.size), times, 1)
    if not 0.4 / F0_HZ < half < 0.625 / F0_HZ:
        raise ModelError(f"state: half period {half * 1e9:.3g} ns is far from 1/(2 f0)")
    return 2 * float(half)


def state(path):
    """Every column of the tran run's state table."""
    try:
        names = path.read_text(errors="replace").splitlines()[0].split()
    except (OSError, IndexError):
        raise ModelError(f"{path}: no state table") from None
    try:
        return read_table(path, names[1:])
    except MeasureError as error:
        raise ModelError(str(error)) from None


def frozen_deck(tran_deck, table, times):
    """The tran deck with the frozen tank, a source holding every node, and the noise runs."""
    circuit, control = tran_deck.split(".control", 1)
    if circuit.count(TANK_LINE) != 1:
        raise ModelError(f"deck has no single line {TANK_LINE!r}")
    circuit = circuit.replace(TANK_LINE, FROZEN_TANK_LINE)
    nodes = held_nodes([name for name in table if name != "time"])
    lines = [circuit.rstrip(), "",
             "* every node held at its value at the instant, behind an inductor that is open at the noise frequencies"]
    for i, node in enumerate(nodes):
        lines += [f"LHOLD{i} {node} hold{i} {HOLD_HENRY:g}", f"VHOLD{i} hold{i} 0 0"]
    lines += [
        "* the tank shorted at f0 through 1 F, with the short's current as the output",
        "CSHORT t1 tshort 1",
        "VSHORT tshort t2 DC 0 AC 1",
        "HSHORT hshort 0 VSHORT 1",
        "* the core's supply current, which is the tail current at 100 kHz",
        "HSUPPLY hsupply 0 VMEAS 1",
        ".control", "set num_threads=1"]
    for k, instant in enumerate(times):
        lines.append(f"echo instant = {k}")
        for i, node in enumerate(nodes):
            value = float(np.interp(instant, table["time"], table[node]))
            lines.append(f"alter VHOLD{i} dc = {value:.9g}")
        for number, (_, output, frequency) in enumerate(ANALYSES):
            lines += ["op", f"echo analysis = {number}",
                      f"noise {output} vshort lin 1 {frequency:g} {frequency:g} 1",
                      "print all", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(log, count=INSTANTS):
    """Power density by group for each instant and analysis, checked against the total.

    Returns {analysis: [ {group: A^2/Hz or V^2/Hz} for each instant ]}.
    """
    found = {name: [None] * count for name in NAMES}
    instant, analysis, groups, total = None, None, None, None

    def close():
        if analysis is None:
            return
        if total is None:
            raise ModelError(f"noise: no total at instant {instant}, {NAMES[analysis]}")
        if groups:
            added = sum(groups.values())
            if abs(added - total) > 0.01 * total:
                raise ModelError(f"noise: generators add to {added:.4g}, total {total:.4g}"
                                 f" at instant {instant}, {NAMES[analysis]}")
        found[NAMES[analysis]][instant] = dict(groups) if groups else {"total": total}

    for line in log.splitlines():
        marker = MARKER.match(line)
        if marker:
            close()
            try:
                number = int(marker.group(2))
            except ValueError:
                raise ModelError(f"noise: bad marker {line.strip()!r}") from None
            if marker.group(1) == "instant":
                if not 0 <= number < count:
                    raise ModelError(f"noise: instant {number} outside 0 to {count - 1}")
                instant, analysis = number, None
            else:
                if instant is None or not 0 <= number < len(NAMES):
                    raise ModelError(f"noise: analysis {number} outside an instant")
                analysis = number
            groups, total = {}, None
            continue
        if analysis is None:
            continue
        match = DEVICE.match(line) or RESISTOR.match(line)
        if match and not match.group(1).endswith(("_1overf", "_thermal")):
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"noise: not a number in {line.strip()!r}") from None
            name = group_of(match.group(1))
            groups[name] = groups.get(name, 0.0) + value ** 2
            continue
        match = TOTAL.match(line)
        if match:
            try:
                total = float(match.group(1)) ** 2
            except ValueError:
                raise ModelError(f"noise: not a number in {line.strip()!r}") from None
    close()
    for name, rows in found.items():
        missing = [k for k, row in enumerate(rows) if row is None]
        if missing:
            raise ModelError(f"noise: {name} missing at instants {missing[:5]}")
    return found


def thermal(found, slopes):
    """F and its shares by group from the f0 runs, weighted by the tank's sensitivity."""
    rows = found["tank"]
    if any("tank" not in row for row in rows):
        raise ModelError("noise: R_p missing at an instant")
    rp = np.array([row["tank"] for row in rows])
    names = sorted({name for row in rows for name in row if name != "tank"})
    groups = {name: np.array([row.get(name, 0.0) for row in rows]) for name in names}
    weights = model.tank_sensitivity(slopes)
    factor, shares = model.cyclostationary_noise_factor(weights, groups, rp)
    return factor, shares, float(np.mean(rp))


def baseband(found, analysis):
    """Time-averaged power density at 100 kHz, in all and by group."""
    rows = found[analysis]
    names = sorted({name for row in rows for name in row})
    by_group = {name: float(np.mean([row.get(name, 0.0) for row in rows])) for name in names}
    return sum(by_group.values()), by_group


def slopes_at(table, times):
    """dV/dt of the differential tank voltage at each instant."""
    diff = table["t1"] - table["t2"]
    rate = np.gradient(diff, table["time"])
    return np.interp(times, table["time"], rate)


def check_rp(rp_power, rp_ohm, temperature_k):
    """R_p's density from .noise against 4 k T / R_p, which catches a wrong tank or scale."""
    expected = 4 * model.BOLTZMANN * temperature_k / rp_ohm
    if not math.isfinite(rp_power) or abs(rp_power / expected - 1) > 0.02:
        raise ModelError(f"noise: R_p gives {rp_power:.4g} A^2/Hz, 4kT/R_p is {expected:.4g}")
