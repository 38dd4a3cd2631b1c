"""The calibration logic's table, chosen from the model bench's runs at every corner."""
import json
import sys
from pathlib import Path

import numpy as np

from khafil_model import ModelError
from khafil_model.calibration import FILTER_CODES, best_table, case_lines, worst, worst_at_points


def find(folder):
    """A run's model.json, in the folder or the one below it."""
    folder = Path(folder)
    if (folder / "model.json").is_file():
        return folder / "model.json"
    found = sorted(folder.glob("**/model.json"))
    if len(found) != 1:
        raise ModelError(f"{folder} holds {len(found)} model.json files, not one")
    return found[0]


def sweep(path):
    """Corner, R*C points, f-3dB [code, point] and the replica's least and greatest codes of one run."""
    try:
        calibration = json.loads(Path(path).read_text())["calibration"]
        corner, rc = str(calibration["corner"]), np.array(calibration["rc"], dtype=float)
        f3db = np.array(calibration["f3db_hz"], dtype=float)
        low, high = np.array(calibration["low"]), np.array(calibration["high"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no calibration sweep can be read ({error!r})") from None
    if (rc.ndim != 1 or len(rc) < 2 or f3db.shape != (FILTER_CODES, len(rc)) or low.shape != rc.shape
            or high.shape != rc.shape or not np.issubdtype(low.dtype, np.integer)
            or not np.issubdtype(high.dtype, np.integer)):
        raise ModelError(f"{path}: the calibration sweep has the wrong shape")
    return corner, rc, f3db, low, high


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 -m benches.model.table FOLDER...")
    try:
        runs = [sweep(find(folder)) for folder in argv]
        table = best_table([(f3db, low, high) for _, _, f3db, low, high in runs])
        for corner, rc, f3db, low, high in runs:
            errors, _ = worst_at_points(f3db, low, high, table)
            value, at = worst(errors)
            sys.stderr.write(f"{corner}: worst {value:+.3f}% at R*C {rc[at]:.4f}\n")
    except ModelError as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(case_lines(table)))


if __name__ == "__main__":
    main(sys.argv[1:])
