"""Model parameters from the block runs' waveforms: rational gains, noise, k3 and the trim arrays."""
from pathlib import Path

import numpy as np

from benches.measure import fit_poles, last_periods
from benches.model.netlist import INTEGRATORS, BenchError
from khafil_model import Rational, Trim


def fit_rational(frequency, values, target=1e-5, allowed=1e-3):
    """The rational function of least degree (AAA) that meets target in relative error, with its
    residues fitted again by least squares; a fit that misses any sample by more than allowed fails."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    poles, _ = fit_poles(frequency, [values], target=target)
    points = 1j * np.concatenate([frequency, -frequency])
    samples = np.concatenate([values, values.conj()])
    basis = np.column_stack([1 / (points[:, None] - poles[None, :]), np.ones(len(points))])
    weight = 1 / np.abs(samples)
    scale = np.linalg.norm(basis * weight[:, None], axis=0)
    solution = np.linalg.lstsq(basis * weight[:, None] / scale, samples * weight, rcond=None)[0] / scale
    fitted = Rational(poles, solution[:-1], solution[-1])
    error = np.max(np.abs(fitted(frequency) - values) / np.abs(values))
    if error > allowed:
        raise BenchError(f"a rational fit misses its samples by {error:.2g} of their size")
    return fitted


def trim_from_admittance(frequency, y_ground, y_through):
    """Trim parameters from the admittance looking into the virtual-ground port with the output
    held (y_ground) and the transfer admittance from the output to it (y_through, current into the
    held virtual ground per volt at the output)."""
    omega = 2 * np.pi * frequency
    impedance = 1 / y_through
    c_through = -1 / (omega * impedance.imag)
    if c_through <= 0:
        raise BenchError("the trim array shows no capacitance from its output to its virtual ground")
    c_ground = (y_ground - y_through).imag / omega
    return Trim(c_through, max(impedance.real, 0.0), c_ground)


def read_trims(path):
    """{integrator: {code: Trim}} from the lines that the trim run echoes."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    admittances = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 6 or words[0] != "trim" or words[3] not in ("g", "o"):
                raise ValueError
            admittances[int(words[2]), int(words[1]), words[3]] = complex(float(words[4]), float(words[5]))
        except ValueError:
            raise BenchError(f"{path}: can't read {line!r}") from None
    trims = {number: {} for number in INTEGRATORS}
    for (number, code, port), admittance in admittances.items():
        if port == "g":
            if (number, code, "o") not in admittances:
                raise BenchError(f"{path} lacks the output run of code {code}, array {number}")
            trims[number][code] = trim_from_admittance(2e6, admittance, admittances[number, code, "o"])
    for number, codes in trims.items():
        if sorted(codes) != list(range(16)):
            raise BenchError(f"{path} lacks codes of trim array {number}")
    return trims


def fit_noise(frequency, density):
    """White level and 1/f corner of an input-referred density squared, S = w (1 + fc / f), by least
    squares on the relative error."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(density <= 0) or len(frequency) < 4:
        raise BenchError("a noise density needs at least four positive samples")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise BenchError("the noise density is not white plus 1/f")
    return white, flicker / white


def harmonic_phasors(time, signal, fundamental, periods, orders):
    """Complex phasors X of the harmonics in the last whole periods of a uniformly sampled signal,
    with x(t) = Re(X exp(j k 2 pi f t)) referred to t = 0."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    record = last_periods(time, signal, fundamental, periods)
    count = len(record)
    spectrum = np.fft.rfft(record) * 2 / count
    start = time[-count]
    if max(orders) * periods >= len(spectrum):
        raise BenchError("a harmonic lies above the Nyquist frequency")
    return {order: spectrum[order * periods] * np.exp(-2j * np.pi * order * fundamental * start) for order in orders}


def third_order(fundamental, harmonic, ground_harmonic, gain_at_harmonic):
    """k3 from the complex phasors of one periodic run at the OTA: output at f and 3f, virtual
    ground at 3f. With v(in) = -v(out) / A + k3 v(out)^3, the third harmonic of the input is
    -O3 / A(3f) + k3 O1^3 / 4."""
    if abs(fundamental) == 0:
        raise BenchError("the output has no fundamental")
    return (ground_harmonic + harmonic / gain_at_harmonic) * 4 / fundamental ** 3
