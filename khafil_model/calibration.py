"""The corner calibration: the replica's decision, the logic's table and the calibrated f-3dB."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .parts import ModelError

REPLICA_CODES = 32
FILTER_CODES = 16
ENTRY = re.compile(r"^\s*5'd(\d+)\s*:\s*mapped\s*=\s*4'd(\d+)\s*;\s*$")
TARGET_HZ = 2e6

# 16 cycles of the 25 MHz reference clock
CHARGE_TIME = 16 / 25e6


def read_table(path):
    """The filter's code for each of the 32 replica codes, from the case table on kept in
    rtl/khafil_cal_ctrl.sv. Every replica code must appear exactly once with a code of 0 to 15."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        first = next(number for number, line in enumerate(lines) if re.match(r"^\s*case \(kept\)\s*$", line))
        last = next(number for number in range(first, len(lines)) if lines[number].strip() == "endcase")
    except StopIteration:
        raise ModelError(f"{path} holds no whole case table on kept") from None
    table = {}
    for line in lines[first + 1:last]:
        match = ENTRY.match(line)
        if match is None:
            raise ModelError(f"{path}: unread line in the table: {line.strip()!r}")
        replica, code = int(match[1]), int(match[2])
        if replica >= REPLICA_CODES or code >= FILTER_CODES or replica in table:
            raise ModelError(f"{path}: entry {line.strip()!r} is out of range or repeated")
        table[replica] = code
    if len(table) != REPLICA_CODES:
        raise ModelError(f"{path}: the table has {len(table)} of {REPLICA_CODES} replica codes")
    return tuple(table[replica] for replica in range(REPLICA_CODES))


def case_lines(table):
    """The RTL's case entries for a table, as read_table reads them."""
    return [f"      5'd{replica}: mapped = 4'd{code};" for replica, code in enumerate(table)]


@dataclass
class Replica:
    """khafil_cal at one corner: for each replica code, the time from the release of the node to
    the moment when the node stands above the tap by each of offsets (V)."""
    offsets: np.ndarray
    times: np.ndarray
    tap: float
    charge: float = CHARGE_TIME

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        self.times = np.asarray(self.times, dtype=float)
        if (self.times.shape != (REPLICA_CODES, len(self.offsets)) or len(self.offsets) < 2
                or np.any(np.diff(self.offsets) <= 0) or not np.all(np.isfinite(self.times))
                or np.any(self.times <= 0) or np.any(np.diff(self.times, axis=1) <= 0)):
            raise ModelError("the replica's crossing times are not one rising row for each of its 32 codes")

    def time(self, code, offset=0.0):
        """Crossing time of each code (an array) for one offset, linear between the run's offsets."""
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            raise ModelError(f"an offset of {offset * 1e3:.2f} mV lies outside the replica run's levels")
        index = min(int(np.searchsorted(self.offsets, offset, side="right")) - 1, len(self.offsets) - 2)
        share = (offset - self.offsets[index]) / (self.offsets[index + 1] - self.offsets[index])
        row = self.times[np.asarray(code)]
        return row[..., index] + share * (row[..., index + 1] - row[..., index])

    def search(self, scale, offset=0.0, clock=0.0):
        """The replica code that the five-step search keeps at each scale of the replica's R*C
        against its run, for a comparator offset (positive: the node must stand that far above the
        tap) and a clock error (positive: fast, so the charge is short)."""
        scale = np.atleast_1d(np.asarray(scale, dtype=float))
        code = np.zeros(scale.shape, dtype=int)
        for bit in (16, 8, 4, 2, 1):
            trial = code | bit
            above = scale * self.time(trial, offset) <= self.charge / (1 + clock)
            code = np.where(above, trial, code)
        return code


@dataclass
class Terms:
    """Terms of the budget, each applied in both senses: the comparator's offset (V, half the width
    of its band about offset_centre), the replica's R*C against the filter's (a fraction) and the
    reference clock (a fraction)."""
    offset: float = 0.0
    mismatch: float = 0.0
    clock: float = 0.0
    offset_centre: float = 0.0


def decisions(replica, scales, terms):
    """Least and greatest replica code at each scale of the die's R*C against the replica run, over
    both ends of every term. The search's result is monotonic in each term, so every code between
    the two can occur."""
    codes = [replica.search(np.asarray(scales) * (1 + mismatch), offset, clock)
             for offset in (terms.offset_centre - terms.offset, terms.offset_centre + terms.offset)
             for mismatch in (-terms.mismatch, terms.mismatch)
             for clock in (-terms.clock, terms.clock)]
    return np.min(codes, axis=0), np.max(codes, axis=0)


def errors_pct(f3db, table, target=TARGET_HZ):
    """Error of the filter's f-3dB in percent, at each point, for the table's code of each replica
    code: an array [replica code, point] from f3db [filter code, point]."""
    f3db = np.asarray(f3db, dtype=float)
    if f3db.ndim != 2 or f3db.shape[0] != FILTER_CODES or not np.all(f3db > 0):
        raise ModelError("the filter's f-3dB must be positive, one row for each of its 16 codes")
    return (f3db[np.asarray(table)] / target - 1) * 100


def worst_at_points(f3db, low, high, table, target=TARGET_HZ):
    """Signed worst error in percent at each point, over every replica code from low to high, and
    the replica code that gives it."""
    errors = errors_pct(f3db, table, target)
    low, high = np.asarray(low), np.asarray(high)
    if low.shape != (errors.shape[1],) or high.shape != low.shape or np.any(low > high):
        raise ModelError("the replica's decisions don't match the sweep's points")
    codes = np.arange(REPLICA_CODES)[:, None]
    reached = (codes >= low) & (codes <= high)
    size = np.where(reached, np.abs(errors), -1.0)
    chosen = np.argmax(size, axis=0)
    points = np.arange(errors.shape[1])
    return errors[chosen, points], chosen


def worst(values):
    """The value of largest size, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no error to judge")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def best_table(runs, target=TARGET_HZ):
    """For each replica code, the filter code with the least worst error over every point of every
    run that can produce that replica code, which minimises the worst error of all the runs exactly.
    runs holds (f3db [filter code, point], low, high) for each corner. A replica code that no point
    reaches continues its nearest reached neighbour at half a code for each replica code."""
    if not runs:
        raise ModelError("no corner to choose the table from")
    worst_by_code = np.full((REPLICA_CODES, FILTER_CODES), -1.0)
    for f3db, low, high in runs:
        f3db = np.asarray(f3db, dtype=float)
        errors = errors_pct(f3db, range(FILTER_CODES), target)
        for replica in range(REPLICA_CODES):
            points = (np.asarray(low) <= replica) & (replica <= np.asarray(high))
            if np.any(points):
                worst_by_code[replica] = np.maximum(worst_by_code[replica], np.max(np.abs(errors[:, points]), axis=1))
    reached = [replica for replica in range(REPLICA_CODES) if worst_by_code[replica, 0] >= 0]
    if not reached:
        raise ModelError("no replica code is reached by any point")
    table = {replica: int(np.argmin(worst_by_code[replica])) for replica in reached}
    first, last = reached[0], reached[-1]
    for replica in range(REPLICA_CODES):
        if replica < first:
            table[replica] = max(table[first] - (first - replica + 1) // 2, 0)
        elif replica > last:
            table[replica] = min(table[last] + (replica - last + 1) // 2, FILTER_CODES - 1)
        elif replica not in table:
            raise ModelError(f"replica code {replica} lies between reached codes but no point reaches it")
    return tuple(table[replica] for replica in range(REPLICA_CODES))
