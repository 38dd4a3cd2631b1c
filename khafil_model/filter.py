"""The biquad's equations around its two OTAs, for the response, the output noise and HD3."""
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from .parts import ModelError, Ota, Passives, Rational

BOLTZMANN = 1.380649e-23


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

    def _matrix(self, frequency, code, scale=1.0):
        p = self.passives
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        jw = 2j * np.pi * frequency
        yc1, yc2 = self.trim1[code].through(frequency), self.trim2[code].through(frequency)
        gin, g2, g3, gq = 1 / (p.rin * scale), 1 / (p.r2 * scale), 1 / (p.r3 * scale), 1 / (p.rq * scale)
        glift1, glift2 = 1 / (p.rlift1 * scale), 1 / (p.rlift2 * scale)
        y1 = gin + g3 + gq + yc1 + glift1 + jw * (p.c_ground1 + self.trim1[code].c_ground + self.ota1.c_input)
        y2 = g2 + yc2 + glift2 + jw * (p.c_ground2 + self.trim2[code].c_ground + self.ota2.c_input)
        a1, a2 = self.ota1.gain(frequency), self.ota2.gain(frequency)
        zero, one = np.zeros_like(jw), np.ones_like(jw)
        matrix = np.stack([np.stack([y1, -(gq + yc1), zero, g3 * one], -1),
                           np.stack([a1, one, zero, zero], -1),
                           np.stack([zero, -g2 * one, y2, -yc2], -1),
                           np.stack([zero, zero, a2, one], -1)], -2)
        return frequency, matrix, a1, a2

    def solve(self, frequency, code, vin=0, i1=0, i2=0, e1=0, e2=0, scale=1.0):
        """Node voltages [vg1, o1, vg2, out] for the given sources, at each frequency. scale
        multiplies every resistor, at each frequency where it is an array."""
        frequency, matrix, a1, a2 = self._matrix(frequency, code, scale)
        rhs = np.stack(np.broadcast_arrays(vin / (self.passives.rin * scale) + i1 + 0j, a1 * e1, i2 + 0j * a1, a2 * e2), -1)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def response(self, frequency, code, scale=1.0):
        return self.solve(frequency, code, vin=1, scale=scale)[..., 3]

    def f3db(self, code, reference=1e3, low=1e5, high=2e7):
        """The frequency where the gain has fallen 3 dB from its value at the reference frequency."""
        level = abs(self.response(reference, code)[0]) / math.sqrt(2)

        def excess(frequency):
            return abs(self.response(frequency, code)[0]) - level
        if excess(low) <= 0 or excess(high) >= 0:
            raise ModelError("the response does not fall through -3 dB inside the search range")
        return brentq(excess, low, high, xtol=1e-3, rtol=1e-10)

    def f3db_scaled(self, code, scales, reference=1e3, steps=60):
        """f3db with every resistor scaled by each of scales, by bisection on all of them at once.
        The OTAs keep their fitted gain, so only R*C moves."""
        scales = np.atleast_1d(np.asarray(scales, dtype=float))
        level = abs(self.response(np.full_like(scales, reference), code, scales)) / math.sqrt(2)
        centre = self.f3db(code) / scales
        low, high = centre / 2, centre * 2

        def excess(frequency):
            return abs(self.response(frequency, code, scales)) - level
        if np.any(excess(low) <= 0) or np.any(excess(high) >= 0):
            raise ModelError("the response does not fall through -3 dB within a factor of 2 of its scaled corner")
        for _ in range(steps):
            middle = np.sqrt(low * high)
            above = excess(middle) > 0
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        return np.sqrt(low * high)

    def ideal(self, gain=1e9):
        """The same filter with each OTA's gain flat at gain, so that the sum-of-G-over-A term
        vanishes while the resistors and the trim arrays stay as they are."""
        flat = Rational(np.zeros(0, dtype=complex), np.zeros(0, dtype=complex), complex(gain))
        return replace(self, ota1=replace(self.ota1, gain=flat), ota2=replace(self.ota2, gain=flat))

    def gain_term_pct(self, code):
        """How far the OTAs' finite gain moves the f-3dB at fixed R and C, in percent."""
        return (self.f3db(code) / self.ideal().f3db(code) - 1) * 100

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

