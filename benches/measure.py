"""Figures that the benches compute from ngspice's wrdata files: loop gain, closed-loop poles, THD, noise and the calibration."""
import math
import os
import re
import sys
import warnings
from pathlib import Path

# The matrices here are small, and BLAS threads would only contend with the simulations beside.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

# The cal bench reads the logic's table through khafil_model, at the project's root.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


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


# Closed-loop poles. A loop gain measured at a node whose load holds an active loop of its own can
# have a pole in the right half-plane, and then its phase margin says nothing about stability. The
# closed circuit's poles say it plainly: every response of the closed circuit to a source has them as
# its poles, save those that a zero of that response cancels. They are found by fitting one rational
# model to the responses of one injection run.

def check_sweep(frequency, responses, fewest=40):
    """The sweep and responses as arrays, or MeasureError if they can't carry a fit."""
    frequency = np.asarray(frequency, dtype=float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or len(frequency) < fewest:
        raise MeasureError(f"a pole fit needs at least {fewest} frequencies")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a pole fit must be positive and rise")
    if not responses:
        raise MeasureError("a pole fit needs a response")
    for response in responses:
        if response.shape != frequency.shape or not np.all(np.isfinite(response)):
            raise MeasureError("a response does not match its frequencies")
        if np.min(np.abs(response)) <= 1e-12 * np.max(np.abs(response)):
            raise MeasureError("a response vanishes at a frequency, so its relative error is undefined")
    return frequency, responses


def fit_poles(frequency, responses, target=1e-7, pairs=30):
    """Poles in Hz (s / 2 pi) of one real rational model of all the responses, and its worst error.

    The fit is AAA (Nakatsukasa, Sete and Trefethen, 2018), with one denominator for every response
    (its set-valued form) and each sample weighted by its own size, so that the relative error is
    what is fitted. The samples at negative frequency are the conjugates, so that the model is
    real, and support points are taken in conjugate pairs. The fit stops at the first degree that
    meets target (well above the 11 digits of wrdata, well below the error of 1e-3 that fails a
    fit), or else takes the degree with the least error. The error is the largest relative error at
    any sample of any response.
    """
    frequency, responses = check_sweep(frequency, responses)
    count = len(frequency)
    pairs = min(pairs, count // 4)
    reference = math.sqrt(frequency[0] * frequency[-1])
    points = 1j * np.concatenate([frequency, -frequency]) / reference
    values = [np.concatenate([response, response.conj()]) for response in responses]
    weights = [1 / np.abs(value) for value in values]
    models = [np.full(2 * count, np.mean(value)) for value in values]
    chosen, fits = [], []
    for _ in range(pairs):
        error = np.max([np.abs(value - model) * weight for value, model, weight in zip(values, models, weights)], axis=0)
        worst = int(np.argmax(error[:count]))
        chosen += [worst, worst + count]
        rest = np.setdiff1d(np.arange(2 * count), chosen)
        support = points[chosen]
        cauchy = 1 / (points[rest, None] - support[None, :])
        loewner = np.vstack([weight[rest, None] * (value[rest, None] * cauchy - cauchy * value[chosen][None, :])
                             for value, weight in zip(values, weights)])
        barycentric = np.linalg.svd(loewner, full_matrices=False)[2][-1].conj()
        denominator = cauchy @ barycentric
        models = []
        for value in values:
            model = value.copy()
            model[rest] = (cauchy @ (barycentric * value[chosen])) / denominator
            models.append(model)
        error = max(np.max(np.abs(value - model) * weight) for value, model, weight in zip(values, models, weights))
        fits.append((error, support, barycentric))
        if error <= target:
            break
    error, support, barycentric = fits[-1] if fits[-1][0] <= target else min(fits, key=lambda fit: fit[0])
    return barycentric_poles(support, barycentric) * reference, error


def barycentric_poles(support, barycentric):
    """The zeros of sum(w / (s - z)) over the support points z with weights w.

    They are the finite eigenvalues of the arrowhead pencil of AAA. With v = Q u, where Q is unitary
    and its first column is conj(w) / |w|, the constraint sum(w v) = 0 becomes u[0] = 0, and the
    pencil deflates to a plain eigenproblem one smaller, which numpy solves.
    """
    unitary = np.linalg.svd(barycentric[None, :])[2].conj().T
    projected = unitary.conj().T @ (support[:, None] * unitary)
    ones = unitary.conj().T @ np.ones(len(support))
    if abs(ones[0]) < 1e-12 * np.linalg.norm(ones):
        raise MeasureError("the fitted model has a pole at infinity")
    return np.linalg.eigvals(projected[1:, 1:] - np.outer(ones[1:], projected[0, 1:]) / ones[0])


def refit_error(frequency, responses, poles):
    """The largest relative error of the best sum of partial fractions on these poles and a constant,
    fitted to each response by weighted least squares over both signs of frequency."""
    reference = math.sqrt(frequency[0] * frequency[-1])
    points = 1j * np.concatenate([frequency, -frequency]) / reference
    basis = np.column_stack([1 / (points[:, None] - np.asarray(poles)[None, :] / reference), np.ones(len(points))])
    basis /= np.linalg.norm(basis, axis=0)
    worst = 0.0
    for response in responses:
        value = np.concatenate([response, response.conj()])
        weight = 1 / np.abs(value)
        solution = np.linalg.lstsq(basis * weight[:, None], value * weight, rcond=None)[0]
        worst = max(worst, np.max(np.abs(basis @ solution - value) * weight))
    return worst


def damping(pole):
    """The damping ratio -Re(p) / |p|: 1 for a real pole in the left half-plane, negative in the right."""
    return -pole.real / abs(pole) if abs(pole) > 0 else 0.0


def closed_loop_poles(frequency, responses, up_to=500e6, allowed=1e-3):
    """The closed-loop poles in Hz up to up_to that the responses need, least damped first.

    A fit whose relative error exceeds allowed fails. Poles above up_to are left out: they stand for
    the response's fall at the top of the sweep, which a sweep to 1 GHz pins down too loosely to
    judge. A pole is also left out when the responses don't need it: dropped, with the residues of
    the other poles fitted again, it leaves the error within 1e-5 (or ten times the fit's own error,
    but within allowed). Such a pole is either a pole of the fit that a zero of its own cancels (a
    Froissart doublet, which may lie anywhere, in the right half-plane too) or a mode that this
    injection hardly reaches, which must be judged at another probe. Poles are tried least damped
    first, each with its conjugate.
    """
    frequency, responses = check_sweep(frequency, responses)
    poles, _ = fit_poles(frequency, responses)
    error = refit_error(frequency, responses, poles)
    if error > allowed:
        raise MeasureError(f"the pole fit misses the responses by {error:.2g} of their size, more than {allowed:g}")
    spare = min(max(10 * error, 1e-5), allowed)
    kept = np.ones(len(poles), dtype=bool)
    for index in sorted(np.nonzero(np.abs(poles) <= up_to)[0], key=lambda index: damping(poles[index])):
        if not kept[index]:
            continue
        trial = kept.copy()
        trial[index] = False
        if poles[index].imag != 0:
            distance = np.where(trial, np.abs(poles - poles[index].conjugate()), np.inf)
            partner = int(np.argmin(distance))
            if distance[partner] <= 1e-3 * abs(poles[index]):
                trial[partner] = False
        if refit_error(frequency, responses, poles[trial]) <= spare:
            kept = trial
    judged = sorted(poles[kept & (np.abs(poles) <= up_to)], key=damping)
    if not judged:
        raise MeasureError(f"the fit has no pole up to {up_to:g} Hz that the responses need")
    return judged


def closed_loop_damping(stem, up_to=500e6):
    """The least damping ratio of the closed-loop poles, from the differential and the common-mode
    current injection runs of one probe point (files STEM_dm_i.txt and STEM_cm_i.txt).

    Each run's responses share the closed loop's poles: the voltage at the injection node, the
    current through the probe and, for the differential loop, the voltage at the OTA's inputs. The
    500 MHz of up_to lies 4.5 times above the highest unity crossing of the filter's loops, 112 MHz
    (differential, ff_cold, code 15, loop bench), and takes in the pole pair near 300 MHz where Rz
    closes the OTA's second stage on itself.
    """
    frequency, dm = read_wrdata(f"{stem}_dm_i.txt", 8)
    differential = [dm[2] - dm[3], dm[4] - dm[5], dm[6] - dm[7]]
    frequency_cm, cm = read_wrdata(f"{stem}_cm_i.txt", 3)
    common = [cm[1], cm[2]]
    return (damping(closed_loop_poles(frequency, differential, up_to)[0]),
            damping(closed_loop_poles(frequency_cm, common, up_to)[0]))


def last_periods(time, signal, fundamental, periods):
    """The last whole periods of a uniformly sampled signal."""
    step = np.diff(time)
    if len(time) < 16 or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the signal is not uniformly sampled")
    per_period = 1 / (fundamental * step.mean())
    count = int(round(per_period * periods))
    if abs(per_period - round(per_period)) > 1e-6 or count > len(signal):
        raise MeasureError("the record does not hold the whole periods asked for")
    return signal[-count:]


def thd(time, signal, fundamental, periods, harmonics=9):
    """THD in dB of the last whole periods of a uniformly sampled signal."""
    record = last_periods(time, signal, fundamental, periods)
    count = len(record)
    record = record - np.mean(record)
    spectrum = np.abs(np.fft.rfft(record)) / count
    bins = [periods * k for k in range(1, harmonics + 2) if periods * k < len(spectrum)]
    if len(bins) < 3:
        raise MeasureError("too few harmonics below the Nyquist frequency")
    carrier = spectrum[bins[0]]
    if carrier == 0:
        raise MeasureError("the fundamental is absent")
    return 20 * np.log10(math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / carrier)


def differential_gains(stem):
    """Frequencies, the differential loop gain at the OTA's outputs and the OTA's own gain (its output
    drive over its inputs' difference), from the differential voltage and current runs of one probe
    point (files STEM_dm_v.txt and STEM_dm_i.txt)."""
    frequency, voltage = read_wrdata(f"{stem}_dm_v.txt", 8)
    other, current = read_wrdata(f"{stem}_dm_i.txt", 8)
    if not np.array_equal(frequency, other):
        raise MeasureError(f"{stem}: the two differential runs have other frequencies")
    driver, load = voltage[0] - voltage[1], voltage[2] - voltage[3]
    return frequency, loop_gain(driver, load, current[4] - current[5], 1.0), driver / (voltage[6] - voltage[7])


def ota_gain(stem):
    """Frequencies and the OTA's own gain, from the differential voltage run alone (STEM_dm_v.txt)."""
    frequency, voltage = read_wrdata(f"{stem}_dm_v.txt", 8)
    return frequency, (voltage[0] - voltage[1]) / (voltage[6] - voltage[7])


def slope(frequency, gain, low=1e6, high=10e6):
    """The slope of the gain's magnitude from low to high in dB/decade, between its values there."""
    ends = [abs(at_frequency(frequency, gain, target)) for target in (low, high)]
    value = 20 * math.log10(ends[1] / ends[0]) / math.log10(high / low) if min(ends) > 0 else math.nan
    if not math.isfinite(value):
        raise MeasureError(f"the gain has no finite slope from {low:g} to {high:g} Hz")
    return value


def slope_figures(folder, codes=(0, 15), otas=(1, 2)):
    """Lines of khafil_slope_db_dec and miller_slope_db_dec from the miller bench's differential runs
    in folder/khafil and folder/miller: the least steep slope from 1 to 10 MHz over the OTAs and codes."""
    lines, least = [], {}
    for side in ("khafil", "miller"):
        slopes = {(code, ota): slope(*ota_gain(Path(folder) / side / f"loop_c{code}_ota{ota}"))
                  for code in codes for ota in otas}
        lines += [f"* {side} ota{ota} code {code}: {value:.2f} dB/decade" for (code, ota), value in slopes.items()]
        least[side] = min(slopes.values(), key=abs)
    return lines + [f"{side}_slope_db_dec = {value:.3f}" for side, value in least.items()]


def differential_figures(stem, at_hz=2e6):
    """The OTA gain at at_hz in dB and the differential loop's phase margin in degrees."""
    frequency, gain, ota = differential_gains(stem)
    return 20 * np.log10(abs(at_frequency(frequency, ota, at_hz))), phase_margin(frequency, gain)


def loop_gains(stem):
    """Frequencies and loop gains of one probe point (files STEM_{dm,cm}_{v,i}.txt): the differential
    loop at the OTA's outputs, the OTA's own gain, and the common-mode loop at the CMFB output."""
    frequency, gain, ota = differential_gains(stem)
    frequency_cm, voltage_cm = read_wrdata(f"{stem}_cm_v.txt", 3)
    other, current_cm = read_wrdata(f"{stem}_cm_i.txt", 3)
    if not np.array_equal(frequency_cm, other):
        raise MeasureError(f"{stem}: the two common-mode runs have other frequencies")
    gain_cm = loop_gain(voltage_cm[0], voltage_cm[1], current_cm[2], 1.0)
    return frequency, gain, ota, frequency_cm, gain_cm


def loop_figures(folder, codes=(0, 15), otas=(1, 2), at_hz=2e6):
    """Lines of ota_gain_db, pm_dm_deg, pm_cm_deg, zeta_dm and zeta_cm for each OTA and code."""
    lines = []
    for code in codes:
        for ota in otas:
            stem = Path(folder) / f"loop_c{code}_ota{ota}"
            frequency, gain, ota_response, frequency_cm, gain_cm = loop_gains(stem)
            ota_gain_db = 20 * np.log10(abs(at_frequency(frequency, ota_response, at_hz)))
            pm_dm_deg = phase_margin(frequency, gain)
            lines.append(f"* ota{ota} code {code}")
            lines.append(f"ota_gain_db = {ota_gain_db:.4f}")
            lines.append(f"pm_dm_deg = {pm_dm_deg:.3f}")
            lines.append(f"pm_cm_deg = {phase_margin(frequency_cm, gain_cm):.3f}")
            zeta_dm, zeta_cm = closed_loop_damping(stem)
            lines.append(f"zeta_dm = {zeta_dm:.4f}")
            lines.append(f"zeta_cm = {zeta_cm:.4f}")
    return lines


def core_figure(folder, at_hz=2e6):
    """ota_gain_db of the core bench: output drive over the virtual grounds' difference."""
    frequency, (drive_p, drive_n, ground_p, ground_n) = read_wrdata(Path(folder) / "core_gain.txt", 4)
    gain = at_frequency(frequency, (drive_p - drive_n) / (ground_p - ground_n), at_hz)
    return [f"ota_gain_db = {20 * np.log10(abs(gain)):.4f}"]


def thd_figure(folder, fundamental=400e3, periods=2):
    time, (signal,) = read_wrdata(Path(folder) / "thd_out.txt", 1)
    return [f"thd_db = {thd(time, signal, fundamental, periods):.3f}"]


def thd_sweep(folder, fundamental=400e3, periods=4):
    """Output swing in Vppd and THD in dB of each run of the THD sweep (thd_sweep_N.txt), in the
    order of N, over the last whole periods."""
    paths = {}
    for path in Path(folder).glob("thd_sweep_*.txt"):
        index = path.stem.rsplit("_", 1)[1]
        if not index.isdigit():
            raise MeasureError(f"{path} is not a numbered run of the sweep")
        paths[int(index)] = path
    if not paths:
        raise MeasureError(f"{folder} holds no run of the THD sweep")
    if sorted(paths) != list(range(len(paths))):
        raise MeasureError(f"{folder}: runs of the THD sweep are missing")
    rows = []
    for index in sorted(paths):
        time, (signal,) = read_wrdata(paths[index], 1)
        record = last_periods(time, signal, fundamental, periods)
        rows.append((float(np.ptp(record)), thd(time, signal, fundamental, periods)))
    return rows


def thd_sweep_figures(folder):
    """Lines of swing_vppd and thd_db for each run of the sweep, also written to thd_sweep.txt."""
    rows = thd_sweep(folder)
    np.savetxt(Path(folder) / "thd_sweep.txt", rows, fmt="%.6g", header="swing_vppd thd_db")
    return [line for swing, value in rows for line in (f"swing_vppd = {swing:.4f}", f"thd_db = {value:.3f}")]


def running_noise(frequency, density):
    """The rms noise from the first frequency up to each frequency, from a density in V/sqrt(Hz).

    As in ngspice's own integral, the noise power is taken as a power of the frequency between
    adjacent points, so the last value matches onoise_total.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape != frequency.shape:
        raise MeasureError("a noise spectrum needs at least two frequencies, each with a density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a noise spectrum must be positive and rise")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    power = density ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio),
                      power[:-1] * frequency[:-1] * (ratio ** exponent - 1) / exponent)
    return np.sqrt(np.concatenate([[0.0], np.cumsum(pieces)]))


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


def tone_window(time, frequencies, start):
    """The slice of a uniformly sampled record from start on that spans a whole number of periods of
    every tone: all the samples from start, or all but the last of them."""
    step = np.diff(time)
    if len(time) < 16 or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the signal is not uniformly sampled")
    first = int(np.searchsorted(time, start - step.mean() / 2))
    for count in (len(time) - first, len(time) - first - 1):
        periods = count * step.mean() * np.asarray(frequencies, dtype=float)
        if count >= 16 and np.all(np.abs(periods - np.round(periods)) < 1e-3) and np.all(np.round(periods) >= 1):
            return slice(first, first + count)
    raise MeasureError("the window after start holds no whole number of periods of every tone")


def tone_phasors(time, signal, frequencies, start):
    """The complex amplitude of each tone in a uniformly sampled signal from start on. The samples
    from start, or all but the last of them, must span a whole number of periods of every tone."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    window = tone_window(time, frequencies, start)
    return [2 * np.mean(signal[window] * np.exp(-2j * np.pi * frequency * time[window])) for frequency in frequencies]


def settled_tones(time, signal, frequencies, start):
    """DC and the tones fitted to the signal from start on, as a waveform over the whole record.
    Over whole periods the mean and each tone's projection are the least-squares fit."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    level = np.mean(signal[tone_window(time, frequencies, start)])
    waveform = np.full(len(time), level)
    for frequency, phasor in zip(frequencies, tone_phasors(time, signal, frequencies, start)):
        waveform += np.real(phasor * np.exp(2j * np.pi * frequency * time))
    return waveform


def recovery(time, signal, frequencies, edge, start, band=1e-3):
    """The largest departure of the signal from its settled tones after edge, and the time from edge
    until it stays within band, or None when it is still outside the band from start on. The tones
    are fitted from start on and extrapolated back to the edge."""
    time = np.asarray(time, dtype=float)
    if not time[0] < edge < start < time[-1]:
        raise MeasureError("the edge must lie inside the record and before the fit window")
    after = time >= edge
    departure = np.abs(np.asarray(signal, dtype=float) - settled_tones(time, signal, frequencies, start))[after]
    moments = time[after]
    outside = np.nonzero(departure > band)[0]
    if len(outside) == 0:
        return float(departure.max()), 0.0
    last = outside[-1]
    if last + 1 == len(moments) or moments[last + 1] >= start:
        return float(departure.max()), None
    share = (departure[last] - band) / (departure[last] - departure[last + 1])
    return float(departure.max()), float(moments[last] + share * (moments[last + 1] - moments[last]) - edge)


def lowpass_from_gains(frequencies, gains):
    """Passband gain, f0, Q and f-3dB of a second-order low-pass from its gain magnitudes at three
    frequencies. 1/|H|^2 = a + b f^2 + c f^4, with a = 1/H0^2 and c = 1/(H0^2 f0^4)."""
    frequencies, gains = np.asarray(frequencies, dtype=float), np.asarray(gains, dtype=float)
    if len(frequencies) != 3 or len(gains) != 3 or np.any(gains <= 0) or len(set(frequencies)) != 3:
        raise MeasureError("a second-order fit needs three distinct frequencies with positive gains")
    squares = frequencies ** 2
    a, b, c = np.linalg.solve(np.column_stack([np.ones(3), squares, squares ** 2]), 1 / gains ** 2)
    if a <= 0 or c <= 0:
        raise MeasureError("the gains do not fit a second-order low-pass")
    f0 = (a / c) ** 0.25
    inverse_q2 = b / a * f0 ** 2 + 2
    if inverse_q2 <= 0:
        raise MeasureError("the gains give no real Q")
    corner = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * c)
    return 1 / math.sqrt(a), f0, 1 / math.sqrt(inverse_q2), math.sqrt(corner)


CAL_TONES = (500e3, 1.5e6, 2.5e6)
CAL_WINDOW = 2e-6
CAL_LOGIC = ("vdd", "cal_start", "cal_done", "cal_en", "pin3", "dischg", "strobe", "r0", "r1", "r2", "r3", "r4",
             *(f"first{bit}" for bit in range(4)), *(f"last{bit}" for bit in range(4)))
CAL_TABLE = ROOT / "rtl" / "khafil_cal_ctrl.sv"


def edges(time, signal, level, rising):
    """The times at which the signal crosses level, upward or downward, interpolated linearly."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > level
    found = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    return [float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])) for i in found]


def search(time, start, dischg, strobe, done, level):
    """The start, the end (None if cal_done never rose after the start) and each trial's charge of the
    search. A trial is a fall of dischg followed by a strobe before the next fall, between cal_start
    rising and cal_done rising, so a trial without its strobe is not counted."""
    begin = edges(time, start, level, True)
    if not begin:
        raise MeasureError("cal_start never rose")
    begin = begin[0]
    finish = next((moment for moment in edges(time, done, level, True) if moment > begin), None)
    end = time[-1] if finish is None else finish
    releases = [moment for moment in edges(time, dischg, level, False) if begin < moment < end]
    strobes = [moment for moment in edges(time, strobe, level, True) if begin < moment < end]
    charges = []
    for index, released in enumerate(releases):
        following = releases[index + 1] if index + 1 < len(releases) else end
        struck = [moment for moment in strobes if released < moment < following]
        if struck:
            charges.append(struck[0] - released)
    return begin, finish, charges


def bits(levels, high):
    """The code of logic levels, least significant first. A level within 30% of the supply's middle fails."""
    code = 0
    for index, level in enumerate(levels):
        if abs(level - high / 2) < 0.3 * high:
            raise MeasureError(f"bit {index} sits at {level:.3f} V, between the logic levels")
        code += (level > high / 2) << index
    return code


def array_code(logic, at):
    """The code at the switch gates of the arrays xc1p and xc2n at a moment, a gate low being a unit
    switched in."""
    time, high = logic["time"], logic["high"]
    return [15 - bits([np.interp(at, time, logic[f"{array}{bit}"]) for bit in range(4)], high) for array in ("first", "last")]


def read_cal(folder):
    """The cal bench's records: the logic's nodes at the simulator's own time points, and the tones,
    the outputs and the replica's header current on a uniform grid."""
    time, columns = read_wrdata(Path(folder) / "cal_logic.txt", len(CAL_LOGIC))
    logic = dict(zip(CAL_LOGIC, columns), time=time)
    logic["high"] = float(np.median(logic["vdd"]))
    uniform, (source, outp, outn, header) = read_wrdata(Path(folder) / "cal_tones.txt", 4)
    tones = {"time": uniform, "source": source, "outp": outp, "outn": outn, "header": header}
    if abs(uniform[-1] - time[-1]) > 1e-9:
        raise MeasureError("the two records of the cal bench end at different times")
    return logic, tones


def output_recovery(tones, edge, start):
    """kick_mv and settle_us lines, the worst of both output pins. Each pin is judged alone, so that
    a common-mode departure counts as much as a differential one."""
    kick, settle = 0.0, 0.0
    for pin in ("outp", "outn"):
        departure, settled = recovery(tones["time"], tones[pin], CAL_TONES, edge, start)
        kick = max(kick, departure)
        settle = None if settled is None or settle is None else max(settle, settled)
    lines = [f"kick_mv = {kick * 1e3:.3f}"]
    if settle is None:
        # An output still outside the band in the fit window has not settled within the record.
        return lines + ["* the output is still outside 1 mV in the fit window", f"settle_us = {(tones['time'][-1] - edge) * 1e6:.4f}"]
    return lines + [f"settle_us = {settle * 1e6:.4f}"]


def window_start(tones, edge):
    start = tones["time"][-1] - CAL_WINDOW
    if start <= edge:
        raise MeasureError("the fit window begins before the edge")
    return start


def cal_figures(folder):
    """The cal bench's figures: the search, the code at the arrays against the table, the filter's
    response at that code from three tones, and the output's recovery after cal_en rises."""
    from khafil_model import read_table
    from khafil_model.parts import ModelError

    logic, tones = read_cal(folder)
    time, level = logic["time"], logic["high"] / 2
    begin, finish, charges = search(time, logic["cal_start"], logic["dischg"], logic["strobe"], logic["cal_done"], level)
    lines = [f"trials = {len(charges)}", f"done = {int(finish is not None)}"]
    if finish is not None:
        lines.append(f"cal_time_us = {(finish - begin) * 1e6:.4f}")
    if charges:
        lines += [f"charge_ns_min = {min(charges) * 1e9:.3f}", f"charge_ns_max = {max(charges) * 1e9:.3f}"]

    enabled = edges(time, logic["cal_en"], level, True)
    if len(enabled) != 1:
        raise MeasureError(f"cal_en rose {len(enabled)} times, not once")
    edge = enabled[0]
    if finish is not None and edge < finish:
        raise MeasureError("cal_en rose before cal_done")
    if array_code(logic, edge - 10e-9) != [0, 0]:
        raise MeasureError("the arrays did not hold the trim pins' code 0 before cal_en rose")

    try:
        table = read_table(CAL_TABLE)
    except ModelError as error:
        raise MeasureError(str(error)) from None
    replica = bits([logic[f"r{bit}"][-1] for bit in range(5)], logic["high"])
    first, last = array_code(logic, time[-1])
    lines += [f"replica_code = {replica}", f"code_first = {first}", f"code_last = {last}",
              f"code_agrees = {int(first == last == table[replica])}"]

    start = window_start(tones, edge)
    inputs = tone_phasors(tones["time"], tones["source"], CAL_TONES, start)
    outputs = tone_phasors(tones["time"], tones["outp"] - tones["outn"], CAL_TONES, start)
    gains = [abs(out / into) for out, into in zip(outputs, inputs)]
    passband, f0, q, corner = lowpass_from_gains(CAL_TONES, gains)
    lines += [f"f3db_hz = {corner:.6g}", f"f0_hz = {f0:.6g}", f"q = {q:.4f}", f"passband_db = {20 * math.log10(passband):.3f}"]

    window = tone_window(tones["time"], CAL_TONES, start)
    lines.append(f"replica_ua = {abs(np.mean(tones['header'][window])) * 1e6:.5f}")
    return lines + output_recovery(tones, edge, start)


def code_step_figures(folder):
    """The output's recovery after the trim pins step from 0000 to 1111 with cal_en low."""
    logic, tones = read_cal(folder)
    time, level = logic["time"], logic["high"] / 2
    if edges(time, logic["cal_en"], level, True):
        raise MeasureError("cal_en rose, so the trim pins did not drive the arrays")
    stepped = edges(time, logic["pin3"], level, True)
    if len(stepped) != 1:
        raise MeasureError(f"the trim pins stepped {len(stepped)} times, not once")
    edge = stepped[0]
    before, after = array_code(logic, edge - 10e-9), array_code(logic, time[-1])
    if before != [0, 0] or after != [15, 15]:
        raise MeasureError(f"the arrays went from {before} to {after}, not from 0 to 15")
    return output_recovery(tones, edge, window_start(tones, edge))


# the kit's rppd and rhigh inside the filter
RESISTORS = r"^n\.xdut\..*\.nr1_"


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    jobs = {"loop": loop_figures, "core": core_figure, "thd": thd_figure, "noise": noise_figure,
            "thd_sweep": thd_sweep_figures, "cal": cal_figures, "code_step": code_step_figures}
    if len(argv) != 1 or argv[0] not in jobs:
        raise SystemExit(f"usage: measure.py {'|'.join(jobs)}")
    try:
        print("\n".join(jobs[argv[0]](folder)))
    except MeasureError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
