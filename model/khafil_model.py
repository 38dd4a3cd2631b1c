"""Khafil's model: the Tow-Thomas biquad around its two real OTAs, fitted from block simulations."""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# small matrices, beside the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, fit_poles, last_periods  # noqa: E402

BOLTZMANN = 1.380649e-23


class ModelError(MeasureError):
    pass


# Rational fits

@dataclass
class Rational:
    """A real rational function of frequency: constant + sum(residue / (j f - pole)), poles in Hz."""
    poles: np.ndarray
    residues: np.ndarray
    constant: complex

    def __call__(self, frequency):
        point = 1j * np.asarray(frequency, dtype=float)
        return self.constant + np.sum(self.residues / (point[..., None] - self.poles), axis=-1)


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
        raise ModelError(f"a rational fit misses its samples by {error:.2g} of their size")
    return fitted


# Blocks

@dataclass
class Passives:
    """Resistances at the corner, each from a DC run of one kit resistor of its size, and the
    capacitance at each virtual ground, from the same resistors at 2 MHz (half of each body) and the
    filter's wire loads. Rin includes the 200 Ohm source of the bench."""
    rin: float
    r2: float
    r3: float
    rq: float
    rlift1: float
    rlift2: float
    c_ground1: float
    c_ground2: float


@dataclass
class Trim:
    """One trim array at one code, from an AC run of khafil_trim alone: the capacitance from the
    virtual ground to the output with the series resistance of its switches, and the plate and
    switch capacitance at the virtual-ground side."""
    c_through: float
    r_switch: float
    c_ground: float

    def through(self, frequency):
        jwc = 2j * np.pi * np.asarray(frequency) * self.c_through
        return jwc / (1 + jwc * self.r_switch)


def trim_from_admittance(frequency, y_ground, y_through):
    """Trim parameters from the admittance looking into the virtual-ground port with the output
    held (y_ground) and the transfer admittance from the output to it (y_through, current into the
    held virtual ground per volt at the output)."""
    omega = 2 * np.pi * frequency
    impedance = 1 / y_through
    c_through = -1 / (omega * impedance.imag)
    if c_through <= 0:
        raise ModelError("the trim array shows no capacitance from its output to its virtual ground")
    c_ground = (y_ground - y_through).imag / omega
    return Trim(c_through, max(impedance.real, 0.0), c_ground)


@dataclass
class Ota:
    """One core in its place in the filter, each part from its own block run."""
    gain: Rational           # -v(out) / v(in), differential, with its real loads (AC run)
    c_input: float           # input capacitance per side (AC run, current into the inputs at 2 MHz)
    noise_white: float       # input-referred density squared, V^2/Hz, white part (.noise run)
    noise_corner: float      # its 1/f corner, Hz
    k3: complex = 0j         # third-order term at the virtual ground at 400 kHz, V/V^3 (transient run)

    def noise(self, frequency):
        return self.noise_white * (1 + self.noise_corner / np.asarray(frequency))


def fit_noise(frequency, density):
    """White level and 1/f corner of an input-referred density squared, S = w (1 + fc / f), by least
    squares on the relative error."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(density <= 0) or len(frequency) < 4:
        raise ModelError("a noise density needs at least four positive samples")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise ModelError("the noise density is not white plus 1/f")
    return white, flicker / white


def third_order(fundamental, harmonic, ground_harmonic, gain_at_harmonic):
    """k3 from the complex phasors of one periodic run at the OTA: output at f and 3f, virtual
    ground at 3f. With v(in) = -v(out) / A + k3 v(out)^3, the third harmonic of the input is
    -O3 / A(3f) + k3 O1^3 / 4."""
    if abs(fundamental) == 0:
        raise ModelError("the output has no fundamental")
    return (ground_harmonic + harmonic / gain_at_harmonic) * 4 / fundamental ** 3


# Measurements on simulated waveforms

def crossing(frequency, magnitude, level):
    """The first frequency where a falling magnitude passes below level, interpolated linearly
    in log frequency and dB between the two samples either side, as ngspice's meas does in dB."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or len(frequency) < 2 or np.any(magnitude <= 0) or level <= 0:
        raise ModelError("a crossing needs positive magnitudes on its frequencies")
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the magnitude does not fall through the level inside the sweep")
    index = below[0]
    decibels = 20 * np.log10(magnitude[index - 1:index + 1] / level)
    share = decibels[0] / (decibels[0] - decibels[1])
    logs = np.log10(frequency[index - 1:index + 1])
    return 10 ** (logs[0] + share * (logs[1] - logs[0]))


def harmonic_phasors(time, signal, fundamental, periods, orders):
    """Complex phasors X of the harmonics in the last whole periods of a uniformly sampled signal,
    with x(t) = Re(X exp(j k 2 pi f t)) referred to t = 0."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    record = last_periods(time, signal, fundamental, periods)
    count = len(record)
    spectrum = np.fft.rfft(record) * 2 / count
    start = time[-count]
    if max(orders) * periods >= len(spectrum):
        raise ModelError("a harmonic lies above the Nyquist frequency")
    return {order: spectrum[order * periods] * np.exp(-2j * np.pi * order * fundamental * start) for order in orders}


# Filter

@dataclass
class Filter:
    """Differential half-circuit of the biquad. Unknowns: vg1, o1, vg2, out.

        KCL at vg1:  Y1 vg1 - (GQ + Yc1) o1 + G3 out = Gin vin + i1
        OTA1:        o1 = -A1 (vg1 - e1)
        KCL at vg2:  Y2 vg2 - G2 o1 - Yc2 out = i2
        OTA2:        out = -A2 (vg2 - e2)

    Y1 and Y2 hold every admittance at the node. With vg = -o / A, each enters the loop as Y / A,
    the sum-of-G-over-A term that raises Q and f-3dB when A at 2 MHz is nearly a negative real
    number. The input of R3 is the opposite output, so it carries -out.
    """
    passives: Passives
    trim1: dict
    trim2: dict
    ota1: Ota
    ota2: Ota
    temperature: float = 27.0

    def _matrix(self, frequency, code):
        p = self.passives
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        jw = 2j * np.pi * frequency
        yc1, yc2 = self.trim1[code].through(frequency), self.trim2[code].through(frequency)
        gin, g2, g3, gq = 1 / p.rin, 1 / p.r2, 1 / p.r3, 1 / p.rq
        y1 = gin + g3 + gq + yc1 + 1 / p.rlift1 + jw * (p.c_ground1 + self.trim1[code].c_ground + self.ota1.c_input)
        y2 = g2 + yc2 + 1 / p.rlift2 + jw * (p.c_ground2 + self.trim2[code].c_ground + self.ota2.c_input)
        a1, a2 = self.ota1.gain(frequency), self.ota2.gain(frequency)
        zero, one = np.zeros_like(jw), np.ones_like(jw)
        matrix = np.stack([np.stack([y1, -(gq + yc1), zero, g3 * one], -1),
                           np.stack([a1, one, zero, zero], -1),
                           np.stack([zero, -g2 * one, y2, -yc2], -1),
                           np.stack([zero, zero, a2, one], -1)], -2)
        return frequency, matrix, a1, a2

    def solve(self, frequency, code, vin=0, i1=0, i2=0, e1=0, e2=0):
        """Node voltages [vg1, o1, vg2, out] for the given sources, at each frequency."""
        frequency, matrix, a1, a2 = self._matrix(frequency, code)
        rhs = np.stack(np.broadcast_arrays(vin / self.passives.rin + i1 + 0j, a1 * e1, i2 + 0j * a1, a2 * e2), -1)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def response(self, frequency, code):
        return self.solve(frequency, code, vin=1)[..., 3]

    def f3db(self, code, reference=1e3, low=1e5, high=2e7):
        """The frequency where the gain has fallen 3 dB from its value at the reference frequency."""
        level = abs(self.response(reference, code)[0]) / math.sqrt(2)

        def excess(frequency):
            return abs(self.response(frequency, code)[0]) - level
        if excess(low) <= 0 or excess(high) >= 0:
            raise ModelError("the response does not fall through -3 dB inside the search range")
        return brentq(excess, low, high, xtol=1e-3, rtol=1e-10)

    def noise_density(self, frequency, code):
        """Differential output noise density squared, V^2/Hz: every resistor of both halves with its
        gain to the output, and each OTA's input noise."""
        p = self.passives
        four_kt = 4 * BOLTZMANN * (self.temperature + 273.15)
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        at_ground1 = self.solve(frequency, code, i1=1)[..., 3]
        at_ground2 = self.solve(frequency, code, i2=1)[..., 3]
        at_input1 = self.solve(frequency, code, e1=1)[..., 3]
        at_input2 = self.solve(frequency, code, e2=1)[..., 3]
        conductance1 = 1 / p.rin + 1 / p.r3 + 1 / p.rq + 1 / p.rlift1
        conductance2 = 1 / p.r2 + 1 / p.rlift2
        resistors = 2 * four_kt * (conductance1 * abs(at_ground1) ** 2 + conductance2 * abs(at_ground2) ** 2)
        otas = self.ota1.noise(frequency) * abs(at_input1) ** 2 + self.ota2.noise(frequency) * abs(at_input2) ** 2
        return resistors + otas

    def noise_rms(self, code, low=1e3, high=4e6, points=2000):
        frequency = np.geomspace(low, high, points)
        return math.sqrt(np.trapezoid(self.noise_density(frequency, code), frequency))

    def harmonic3(self, amplitude, frequency, code):
        """The third harmonic at the output, as a complex phasor, for a differential input sine of this
        peak amplitude: each OTA's k3 times its own output cubed, injected at its input at 3f."""
        nodes = self.solve(frequency, code, vin=amplitude)[0]
        e1 = self.ota1.k3 * nodes[1] ** 3 / 4
        e2 = self.ota2.k3 * nodes[3] ** 3 / 4
        return self.solve(3 * frequency, code, e1=e1, e2=e2)[0][3], nodes[3]

    def hd3_db(self, amplitude, frequency, code):
        third, fundamental = self.harmonic3(amplitude, frequency, code)
        return 20 * math.log10(abs(third) / abs(fundamental))


# Long records

def record(model, amplitude, code, points=2 ** 16, rate=16.384e6, cycles=1601, seed=1):
    """A coherent record of the differential output: the fundamental, its third harmonic and the
    output noise, drawn with a fixed seed and shaped by the model's density. The sine falls on bin
    cycles (prime, so that every sample takes another phase) and 3f on bin 3 cycles."""
    if 3 * cycles >= points // 2:
        raise ModelError("the third harmonic lies above the Nyquist frequency")
    frequency = cycles * rate / points
    third, fundamental = model.harmonic3(amplitude, frequency, code)
    time = np.arange(points) / rate
    signal = np.real(fundamental * np.exp(2j * np.pi * frequency * time) + third * np.exp(6j * np.pi * frequency * time))
    bins = np.fft.rfftfreq(points, 1 / rate)
    density = np.zeros_like(bins)
    density[1:] = model.noise_density(bins[1:], code)
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))) / math.sqrt(2)
    spectrum *= np.sqrt(density * rate * points / 2)
    spectrum[0] = 0
    return time, signal + np.fft.irfft(spectrum, points), frequency


def sndr_db(signal, rate, frequency, low=1e3, high=4e6):
    """SNDR of a coherent record over low to high: the fundamental's bin against every other bin."""
    points = len(signal)
    spectrum = np.abs(np.fft.rfft(signal)) ** 2
    bins = np.fft.rfftfreq(points, 1 / rate)
    carrier = int(round(frequency * points / rate))
    if abs(bins[carrier] - frequency) > 1e-6 * frequency:
        raise ModelError("the record is not coherent with its sine")
    band = (bins >= low) & (bins <= high)
    band[carrier] = False
    return 10 * math.log10(spectrum[carrier] / np.sum(spectrum[band]))


def describe(model, comparison):
    """The fitted parameters and the f-3dB comparison, as plain numbers for the datasheet's plots."""
    def ota(part):
        return {"poles_hz": [[pole.real, pole.imag] for pole in part.gain.poles],
                "residues": [[residue.real, residue.imag] for residue in part.gain.residues],
                "constant": [part.gain.constant.real, part.gain.constant.imag],
                "c_input": part.c_input, "noise_white": part.noise_white, "noise_corner": part.noise_corner,
                "k3": [part.k3.real, part.k3.imag]}
    return {"passives": vars(model.passives),
            "trim1": {code: vars(trim) for code, trim in model.trim1.items()},
            "trim2": {code: vars(trim) for code, trim in model.trim2.items()},
            "ota1": ota(model.ota1), "ota2": ota(model.ota2), "temperature": model.temperature,
            "f3db": comparison}


def dynamic_range_db(model, code, full_scale=0.8):
    """Full-scale sine (peak-to-peak differential) over the output noise from 1 kHz to 4 MHz."""
    return 20 * math.log10(full_scale / (2 * math.sqrt(2)) / model.noise_rms(code))


def from_description(description):
    """The model that describe() wrote."""
    def ota(part):
        gain = Rational(np.array([complex(*pole) for pole in part["poles_hz"]]),
                        np.array([complex(*residue) for residue in part["residues"]]), complex(*part["constant"]))
        return Ota(gain, part["c_input"], part["noise_white"], part["noise_corner"], complex(*part["k3"]))
    try:
        trims = [{int(code): Trim(**trim) for code, trim in description[name].items()} for name in ("trim1", "trim2")]
        return Filter(Passives(**description["passives"]), trims[0], trims[1], ota(description["ota1"]),
                      ota(description["ota2"]), description["temperature"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the model description can't be read: {error!r}") from None
