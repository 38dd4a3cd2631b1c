"""Comparing: the transistor filter at the model's codes, and the model's error in f-3dB."""
import math

import numpy as np

from benches import run
from benches.measure import read_wrdata
from benches.model import CODES
from benches.model.netlist import BenchError, spice_run


def crossing(frequency, magnitude, level):
    """The first frequency where a falling magnitude passes below level, interpolated linearly
    in log frequency and dB between the two samples either side, as ngspice's meas does in dB."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or len(frequency) < 2 or np.any(magnitude <= 0) or level <= 0:
        raise BenchError("a crossing needs positive magnitudes on its frequencies")
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the magnitude does not fall through the level inside the sweep")
    index = below[0]
    decibels = 20 * np.log10(magnitude[index - 1:index + 1] / level)
    share = decibels[0] / (decibels[0] - decibels[1])
    logs = np.log10(frequency[index - 1:index + 1])
    return 10 ** (logs[0] + share * (logs[1] - logs[0]))


def worst(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise BenchError("no error to judge")
    return max(errors, key=abs)


class Comparison:
    def __init__(self, folder, header, cells):
        self.folder, self.header, self.cells = folder, header, cells

    def transistors(self):
        """f-3dB of the transistor filter at each code, from benches/model.sp."""
        spice_run(self.folder, "filter", run.deck("model", self.header, self.cells))
        result = {}
        for code in CODES:
            frequency, (response,) = read_wrdata(self.folder / f"filter_c{code}.txt", 1)
            result[code] = crossing(frequency, np.abs(response), abs(response[0]) / math.sqrt(2))
        return result

    def lines(self, prediction, transistors):
        """The bench's lines on f-3dB, with f3db_err_pct the worst error over the codes, and the
        figures of each code for model.json."""
        lines, errors, table = [], [], {}
        for code in CODES:
            predicted = prediction.f3db(code)
            errors.append(100 * (predicted / transistors[code] - 1))
            lines.append(f"* code {code}: model {predicted:.1f} Hz, transistors {transistors[code]:.1f} Hz")
            table[code] = {"model_hz": predicted, "transistor_hz": transistors[code]}
        lines.append(f"f3db_err_pct = {worst(errors):.4f}")
        return lines, table
