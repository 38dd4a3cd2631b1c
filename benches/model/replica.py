"""The replica's block run: khafil_cal alone, charging its node at each of its 32 codes."""
import math
from pathlib import Path

import numpy as np

from benches import probe
from benches.measure import MeasureError, read_wrdata
from benches.model.netlist import BenchError, spice_run
from khafil_model import ModelError
from khafil_model.calibration import CHARGE_TIME, REPLICA_CODES, Replica

RELEASE = 20e-9
STOP = 1.3e-6
OFFSETS = np.linspace(-10e-3, 10e-3, 41)
BITS = 5


def deck(head, ports):
    """The block run's deck: en high, dischg falling at RELEASE, and the replica's code from .param
    code, each pin driven from a source through 1 kOhm with 1 ns edges. Strobe stays low while the
    node charges at each code. A last run at code 14 strobes 640 ns after the release, as the logic
    does, for the comparator's sampling instant."""
    strike = "{strike}"
    drives = {"en": "{vdd}", "dischg": f"pwl(0 {{vdd}} {RELEASE * 1e9:g}n {{vdd}} {RELEASE * 1e9 + 1:g}n 0)",
              "strobe": f"pwl(0 0 {strike} 0 {{strike+1n}} {{vdd}} {{strike+40n}} {{vdd}} {{strike+41n}} 0)"}
    drives.update({f"r{bit}": f"{{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(BITS)})
    nodes = []
    for port in ports:
        if port in drives or port == "comp":
            nodes.append(port)
        elif port in ("vdd", "vss"):
            nodes.append("vdd" if port == "vdd" else "0")
        else:
            raise BenchError(f"khafil_cal has a port {port} that the replica run does not drive")
    lines = head + [".param code=0", f".param strike={STOP * 2 * 1e6:g}u", "vsup vdd 0 {vdd}"]
    for port in sorted(drives):
        if port not in ports:
            raise BenchError(f"khafil_cal has no port {port}")
        lines += [f"v{port} {port}_source 0 {drives[port]}", f"r{port} {port}_source {port} 1k"]
    # KLU, as in the cal bench: the extracted replica is many times slower on the default solver
    lines += [f"xcal {' '.join(nodes)} khafil_cal", ".option klu", ".control", "save xcal.node xcal.tap dischg",
              f"foreach code {' '.join(str(code) for code in range(REPLICA_CODES))}",
              # Steps of at most 1 ns: with 2 ns the run at code 30 stopped with "timestep too small"
              # at the release, fast at -40 C and 1.32 V with slow passives (code 11 with trap).
              "alterparam code=$code", "reset", f"tran 1n {STOP * 1e6:g}u 0 1n",
              "wrdata replica_c{$code}.txt v(xcal.node) v(xcal.tap) v(dischg)", "end",
              f"alterparam strike={(RELEASE + CHARGE_TIME) * 1e9:g}n", "alterparam code=14", "reset",
              "save dischg strobe xcal.hold", f"tran 1n {STOP * 1e6:g}u 0 1n",
              "wrdata replica_strobe.txt v(dischg) v(xcal.hold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_crossing(time, signal, level, after):
    """The first time after 'after' at which signal rises through level, linear between samples."""
    index = np.nonzero((time > after) & (signal >= level))[0]
    if len(index) == 0 or index[0] == 0 or signal[index[0] - 1] >= level:
        raise BenchError(f"the signal does not rise through {level:.4g} after {after:.4g} s inside the run")
    first = index[0]
    share = (level - signal[first - 1]) / (signal[first] - signal[first - 1])
    return time[first - 1] + share * (time[first] - time[first - 1])


def falling_crossing(time, signal, level):
    index = np.nonzero(signal <= level)[0]
    if len(index) == 0 or index[0] == 0:
        raise BenchError(f"the signal does not fall through {level:.4g} inside the run")
    first = index[0]
    share = (signal[first - 1] - level) / (signal[first - 1] - signal[first])
    return time[first - 1] + share * (time[first] - time[first - 1])


def time_constant(time, node, start, end):
    """Time constant and final level of a node charging as one pole, from the slope against the
    level (dv/dt = (final - v) / tau) between start and end."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few samples to fit the node's charge")
    slope = np.gradient(node[window], time[window])
    fit = np.polyfit(node[window], slope, 1)
    if fit[0] >= 0:
        raise BenchError("the node does not charge toward a level")
    tau = -1 / fit[0]
    return tau, fit[1] * tau


def crossings(path, vdd):
    """Release time, crossing times of node - tap at OFFSETS, the tap at the strobe, and the node's
    time constant with its final level, from one code's record."""
    try:
        time, (node, tap, dischg) = read_wrdata(path, 3)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    released = falling_crossing(time, dischg, vdd / 2)
    difference = node - tap
    if difference[np.searchsorted(time, released)] >= OFFSETS[0]:
        raise BenchError(f"{path}: the node is not held below the tap before the release")
    times = [rising_crossing(time, difference, offset, released) - released for offset in OFFSETS]
    strobe = released + CHARGE_TIME
    tap_at_strobe = float(np.interp(strobe, time, tap))
    tau, final = time_constant(time, node, released + 20e-9, released + times[-1])
    return times, tap_at_strobe, tau, final


def sampling(path, vdd):
    """Time from the release of the node to the comparator's sampling instant, when hold rises
    through half the supply after the strobe."""
    try:
        time, (dischg, hold) = read_wrdata(path, 2)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    released = falling_crossing(time, dischg, vdd / 2)
    sampled = rising_crossing(time, hold, vdd / 2, released + CHARGE_TIME / 2)
    if not CHARGE_TIME < sampled - released < CHARGE_TIME + 40e-9:
        raise BenchError(f"{path}: the comparator sampled {(sampled - released) * 1e9:.1f} ns after the release,"
                         " outside the strobe cycle")
    return sampled - released


def run(folder, head, cells, vdd):
    """The replica at every code through the corner's header and cells: its decision model, and
    its tap and time constants for the record."""
    text = Path(cells).read_text()
    if not probe.has_subcircuit(text, "khafil_cal"):
        raise BenchError(f"{cells} holds no khafil_cal; the model bench needs it among its cells")
    ports = probe.subcircuit(text, "khafil_cal")[0]
    for code in range(REPLICA_CODES):
        (Path(folder) / f"replica_c{code}.txt").unlink(missing_ok=True)
    (Path(folder) / "replica_strobe.txt").unlink(missing_ok=True)
    spice_run(folder, "replica", deck(head, ports))
    return read_replica(folder, vdd)


def read_replica(folder, vdd):
    rows, taps, constants = [], [], []
    for code in range(REPLICA_CODES):
        times, tap, tau, final = crossings(Path(folder) / f"replica_c{code}.txt", vdd)
        rows.append(times)
        taps.append(tap)
        constants.append((tau, final))
    charge = sampling(Path(folder) / "replica_strobe.txt", vdd)
    try:
        replica = Replica(OFFSETS, np.array(rows), float(np.mean(taps)), charge)
    except ModelError as error:
        raise BenchError(str(error)) from None
    record = {"sampled_s": charge, "tap_v": float(np.mean(taps)), "tap_of_vdd": float(np.mean(taps)) / vdd,
              "tau_s": [tau for tau, _ in constants], "final_v": [final for _, final in constants],
              "tap_of_final": [tap / final for tap, (_, final) in zip(taps, constants)],
              "at_tap_s": [row[len(OFFSETS) // 2] for row in rows]}
    if not all(math.isfinite(value) for value in record["tau_s"]):
        raise BenchError("a time constant of the replica is not finite")
    return replica, record
