"""Figures that the benches compute from ngspice's wrdata files: loop gain and THD."""
import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors):
    """Columns of a wrdata file: the scale and each vector, complex where ngspice wrote it so."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise MeasureError(f"{path} can't be read: {error}") from None
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds no usable data")
    width = table.shape[1] / vectors
    if width not in (2, 3):
        raise MeasureError(f"{path} has {table.shape[1]} columns, not {vectors} vectors")
    width = int(width)
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path} has a scale that does not rise")
    columns = []
    for index in range(vectors):
        block = table[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise MeasureError(f"{path}: vector {index} has another scale")
        columns.append(block[:, 1] + 1j * block[:, 2] if width == 3 else block[:, 1])
    return scale, columns


def loop_gain(driver, load, probe_current, injected):
    """Middlebrook's loop gain from a voltage run and a current run.

    driver and load are the voltages on each side of the series probe in the voltage run, and
    probe_current is the current from the driver through the probe in the current run, where
    injected flows into the load side.
    """
    voltage_ratio = -driver / load
    current_ratio = -probe_current / (probe_current + injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """The smallest margin at any frequency where the loop gain falls through unity, in degrees.

    The phase lag at each crossing is taken between 0 and 360 degrees, so the margin does not
    depend on how the phase was followed up from low frequencies. That matters for a loop that is
    held against a second, positive one, whose phase starts at 180 degrees.
    """
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through unity")
    margins = []
    for index in crossings:
        share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        phase = np.degrees(np.unwrap(np.angle(gain[index:index + 2])))
        crossing = phase[0] + share * (phase[1] - phase[0])
        margins.append(180 + crossing - 360 * np.ceil(crossing / 360))
    return min(margins)


def at_frequency(frequency, values, target):
    """A complex response at one frequency, interpolated in log frequency on magnitude and phase."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    logs = np.log10(frequency)
    magnitude = np.interp(np.log10(target), logs, np.log(np.abs(values)))
    phase = np.interp(np.log10(target), logs, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def thd(time, signal, fundamental, periods, harmonics=9):
    """THD in dB of the last whole periods of a uniformly sampled signal."""
    step = np.diff(time)
    if len(time) < 16 or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the signal is not uniformly sampled")
    per_period = 1 / (fundamental * step.mean())
    count = int(round(per_period * periods))
    if abs(per_period - round(per_period)) > 1e-6 or count > len(signal):
        raise MeasureError("the record does not hold the whole periods asked for")
    record = signal[-count:] - np.mean(signal[-count:])
    spectrum = np.abs(np.fft.rfft(record)) / count
    bins = [periods * k for k in range(1, harmonics + 2) if periods * k < len(spectrum)]
    if len(bins) < 3:
        raise MeasureError("too few harmonics below the Nyquist frequency")
    carrier = spectrum[bins[0]]
    if carrier == 0:
        raise MeasureError("the fundamental is absent")
    return 20 * np.log10(math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / carrier)


def loop_figures(folder, codes=(0, 15), otas=(1, 2), at_hz=2e6):
    """Lines of ota_gain_db, pm_dm_deg and pm_cm_deg for each OTA and code."""
    lines = []
    for code in codes:
        for ota in otas:
            stem = Path(folder) / f"loop_c{code}_ota{ota}"
            frequency, voltage = read_wrdata(f"{stem}_dm_v.txt", 8)
            other, current = read_wrdata(f"{stem}_dm_i.txt", 8)
            if not np.array_equal(frequency, other):
                raise MeasureError(f"{stem}: the two differential runs have other frequencies")
            driver, load = voltage[0] - voltage[1], voltage[2] - voltage[3]
            gain = loop_gain(driver, load, current[4] - current[5], 1.0)
            ota_gain = at_frequency(frequency, driver / (voltage[6] - voltage[7]), at_hz)
            frequency_cm, voltage_cm = read_wrdata(f"{stem}_cm_v.txt", 3)
            other, current_cm = read_wrdata(f"{stem}_cm_i.txt", 3)
            if not np.array_equal(frequency_cm, other):
                raise MeasureError(f"{stem}: the two common-mode runs have other frequencies")
            gain_cm = loop_gain(voltage_cm[0], voltage_cm[1], current_cm[2], 1.0)
            lines.append(f"* ota{ota} code {code}")
            lines.append(f"ota_gain_db = {20 * np.log10(abs(ota_gain)):.4f}")
            lines.append(f"pm_dm_deg = {phase_margin(frequency, gain):.3f}")
            lines.append(f"pm_cm_deg = {phase_margin(frequency_cm, gain_cm):.3f}")
    return lines


def core_figure(folder, at_hz=2e6):
    """ota_gain_db of the core bench: output drive over the virtual grounds' difference."""
    frequency, (drive_p, drive_n, ground_p, ground_n) = read_wrdata(Path(folder) / "core_gain.txt", 4)
    gain = at_frequency(frequency, (drive_p - drive_n) / (ground_p - ground_n), at_hz)
    return [f"ota_gain_db = {20 * np.log10(abs(gain)):.4f}"]


def thd_figure(folder, fundamental=400e3, periods=4):
    time, (signal,) = read_wrdata(Path(folder) / "thd_out.txt", 1)
    return [f"thd_db = {thd(time, signal, fundamental, periods):.3f}"]


def noise_sources(path):
    """{source: rms volts} of ngspice's integrated output noise, with its total under 'total'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^onoise_total(?:_(.+?))? = (\S+)$", line.strip())
        if match:
            try:
                values[match[1] or "total"] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: can't read {line!r}") from None
    if "total" not in values or len(values) < 2:
        raise MeasureError(f"{path} holds no noise summary")
    return values


def noise_of(values, pattern):
    """RSS of the single sources whose names match; a device's own total is left out because
    ngspice gets it wrong for OSDI devices, and the sources must add up to the total within 1%."""
    names = [name for name in values if name != "total"]
    leaves = [name for name in names if not any(other.startswith(name + "_") for other in names)]
    total = math.sqrt(sum(values[name] ** 2 for name in leaves))
    if abs(total - values["total"]) > 0.01 * values["total"]:
        raise MeasureError(f"the noise sources add up to {total:g} V, not to the total {values['total']:g} V")
    chosen = [name for name in leaves if re.search(pattern, name)]
    if not chosen:
        raise MeasureError(f"no noise source matches {pattern}")
    return math.sqrt(sum(values[name] ** 2 for name in chosen))


def noise_figure(folder):
    values = noise_sources(Path(folder) / "noise_sources.txt")
    return [f"vn_resistors_uvrms = {noise_of(values, RESISTORS) * 1e6:.3f}"]


# the kit's rppd and rhigh inside the filter
RESISTORS = r"^n\.xdut\..*\.nr1_"


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    jobs = {"loop": loop_figures, "core": core_figure, "thd": thd_figure, "noise": noise_figure}
    if len(argv) != 1 or argv[0] not in jobs:
        raise SystemExit(f"usage: measure.py {'|'.join(jobs)}")
    try:
        print("\n".join(jobs[argv[0]](folder)))
    except MeasureError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
