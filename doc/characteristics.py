"""Writes the datasheet's table of electrical characteristics from a signoff run's spec/values.csv."""
import csv
import sys
from pathlib import Path

# row, parameter, conditions, decimals; f-3dB in MHz
ROWS = [
    ("corner_typical", "f-3dB, code 7", "tt", 4),
    ("f3db_trimmed", "f-3dB, best trim code", "every corner", 4),
    ("passband_gain", "passband gain at 1 kHz", "code 7", 3),
    ("thd", "THD, 0.8 Vppd at 400 kHz", "code 7", 1),
    ("thd_mismatch", "THD, 30 mismatch samples", "tt, code 7", 1),
    ("thd_swing", "output swing of the THD bench", "0.84 Vppd in", 3),
    ("noise", "output noise, 1 kHz to 4 MHz", "tt, code 7", 1),
    ("offset", "output offset, mean and 3 sigma", "tt, 30 samples", 2),
    ("output_common_mode", "output common mode less vcm", "vcm through 1 kOhm", 2),
    ("output_common_mode_mismatch", "output common mode less vcm, mismatch", "tt, 30 samples", 2),
    ("startup", "output common mode less vcm after start-up", "6 us after a 1 us ramp", 2),
    ("startup_common_mode", "output common mode less vcm after start-up", "vdd over 100 us, ibias 20 us later, codes 0 and 15", 2),
    ("power", "supply power, bias current included", "tt, 1.2 V, 27 C", 3),
    ("power_high_bench_current", "supply power, bias current included", "tt, 11 uA at ibias", 3),
    ("bias_tail1", "current into core 1's tail diode", "10 uA at ibias", 3),
    ("bias_sink2", "current into core 2's sink diode", "10 uA at ibias", 3),
    ("ota_gain_2mhz", "OTA gain at 2 MHz, by injection", "codes 0 and 15, each OTA", 1),
    ("pm_differential", "differential loop phase margin", "codes 0 and 15, each OTA", 1),
    ("pm_common_mode", "CMFB loop phase margin", "codes 0 and 15, each OTA", 1),
    ("stability_differential", "least damping of the closed-loop poles up to 500 MHz, differential", "codes 0 and 15, each OTA", 3),
    ("stability_common_mode", "least damping of the closed-loop poles up to 500 MHz, common mode", "codes 0 and 15, each OTA", 3),
    ("model_f3db", "model against transistors, f-3dB", "codes 0, 2, 3, 7 and 15", 3),
    ("cal_f3db", "f-3dB, calibrated code", "khafil_lpf_cal, every corner", 4),
    ("cal_f3db_mismatch", "f-3dB, calibrated code, 8 mismatch samples", "khafil_lpf_cal, tt", 4),
    ("cal_error_model", "worst calibrated f-3dB error over R·C 0.78 to 1.25", "model, every term at its worst", 2),
    ("cal_settle", "output within 1 mV after cal_en rises", "from trim 0000, three tones", 3),
    ("cal_comparator_offset", "calibration comparator offset, mean and 3 sigma", "tt, 30 samples", 2),
    ("cal_replica_current", "replica current after cal_done", "every corner", 4),
]
SCALES = {"Hz": (1e-6, "MHz")}


class TableError(Exception):
    pass


def read_values(path):
    """{row: [(where, value, unit)]} of a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: can't read the value of {line}") from None
            values.setdefault(line["row"], []).append((line["where"], number, line["unit"]))
    return values


def summary(entries):
    """(least, typical, greatest, unit): typical is the value at tt, or the middle of the tt values
    where a row has several there. It is blank where tt has none, and for the two ends of a
    statistic (mean less and plus 3 sigma)."""
    if not entries:
        raise TableError("a row has no values")
    numbers = [number for _, number, _ in entries]
    typical = sorted(number for where, number, _ in entries if where.split(",")[0].split(" ")[0] == "tt")
    statistic = any("sigma" in where for where, _, _ in entries)
    middle = typical[len(typical) // 2] if typical and not statistic else None
    return min(numbers), middle, max(numbers), entries[0][2]


def number(value, decimals, scale):
    return "" if value is None else f"{value * scale:.{decimals}f}"


def table(values):
    lines = ["| parameter | conditions | min | typ | max | unit |", "|---|---|---|---|---|---|"]
    for row, parameter, conditions, decimals in ROWS:
        if row not in values:
            raise TableError(f"the run has no row {row}")
        least, typical, greatest, unit = summary(values[row])
        scale, unit = SCALES.get(unit, (1.0, unit))
        cells = " | ".join(number(value, decimals, scale) for value in (least, typical, greatest))
        lines.append(f"| {parameter} | {conditions} | {cells} | {unit} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: characteristics.py RUN/spec/values.csv")
    try:
        print(table(read_values(sys.argv[1])), end="")
    except TableError as error:
        raise SystemExit(f"error: {error}")
