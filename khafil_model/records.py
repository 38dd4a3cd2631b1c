"""Long records of the model's output and what is read from them."""
import math

import numpy as np

from .parts import ModelError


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


def dynamic_range_db(model, code, full_scale=0.8):
    """Full-scale sine (peak-to-peak differential) over the output noise from 1 kHz to 4 MHz."""
    return 20 * math.log10(full_scale / (2 * math.sqrt(2)) / model.noise_rms(code))
