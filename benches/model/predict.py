"""Predicting: the fitted model's f-3dB at each code and its figures at the nominal code."""
from dataclasses import replace

import numpy as np

from benches.model import FULL_SCALE, THD_HZ
from khafil_model import Filter, ModelError, dynamic_range_db, record, sndr_db
from khafil_model.calibration import FILTER_CODES


class Blend:
    """A gain between the gains fitted at two codes, linear in the code."""

    def __init__(self, below, above, share):
        self.below, self.above, self.share = below, above, share

    def __call__(self, frequency):
        return (1 - self.share) * self.below(frequency) + self.share * self.above(frequency)


class Prediction:
    def __init__(self, fitted, temperature):
        self.fitted, self.temperature = fitted, temperature

    def ota(self, number, code):
        """The OTA fitted at this code, or between the two fitted codes around it. Only the trim
        array's switched units change its load from code to code, linearly in the code."""
        otas = self.fitted.otas[number]
        if code in otas:
            return otas[code]
        fitted = sorted(otas)
        if not fitted[0] < code < fitted[-1]:
            raise ModelError(f"code {code} lies outside the fitted codes {fitted}")
        below = max(fitted_code for fitted_code in fitted if fitted_code < code)
        above = min(fitted_code for fitted_code in fitted if fitted_code > code)
        share = (code - below) / (above - below)
        return replace(otas[below], gain=Blend(otas[below].gain, otas[above].gain, share))

    def model(self, code):
        fitted = self.fitted
        return Filter(fitted.passives, fitted.trims[1], fitted.trims[2], self.ota(1, code), self.ota(2, code),
                      self.temperature)

    def f3db(self, code):
        return self.model(code).f3db(code)

    def f3db_scaled(self, scales, ideal=False):
        """f-3dB [code, point] of every code with the resistors scaled, ideal OTAs if asked."""
        rows = []
        for code in range(FILTER_CODES):
            model = self.model(code).ideal() if ideal else self.model(code)
            rows.append(model.f3db_scaled(code, scales))
        return np.array(rows)

    def lines(self, code=7):
        """Noise, HD3 at full scale, dynamic range, and the SNDR of a long record."""
        model = self.model(code)
        amplitude = FULL_SCALE / abs(model.response(THD_HZ, code)[0])
        time, signal, frequency = record(model, amplitude, code)
        ends = [f"* gain term at code {end}: {self.model(end).gain_term_pct(end):+.3f}%" for end in (0, 15)]
        return ends + [f"model_gain_term_pct = {model.gain_term_pct(code):.3f}",
                f"model_noise_uvrms = {model.noise_rms(code) * 1e6:.3f}",
                f"model_hd3_db = {model.hd3_db(amplitude, THD_HZ, code):.3f}",
                f"model_dynamic_range_db = {dynamic_range_db(model, code):.3f}",
                f"model_sndr_db = {sndr_db(signal, 1 / (time[1] - time[0]), frequency):.3f}"]
