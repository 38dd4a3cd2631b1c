"""The blocks of the model: each OTA's gain, the trim arrays and the resistors at one corner."""
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


@dataclass
class Rational:
    """A real rational function of frequency: constant + sum(residue / (j f - pole)), poles in Hz."""
    poles: np.ndarray
    residues: np.ndarray
    constant: complex

    def __call__(self, frequency):
        point = 1j * np.asarray(frequency, dtype=float)
        return self.constant + np.sum(self.residues / (point[..., None] - self.poles), axis=-1)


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
