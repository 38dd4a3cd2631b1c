"""The calibration logic's table from the replica's code to the filter's, as the RTL holds it."""
import re
from pathlib import Path

from .parts import ModelError

REPLICA_CODES = 32
FILTER_CODES = 16
ENTRY = re.compile(r"^\s*5'd(\d+)\s*:\s*mapped\s*=\s*4'd(\d+)\s*;\s*$")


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
