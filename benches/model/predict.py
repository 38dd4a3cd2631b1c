"""Predicting: the fitted model's f-3dB at each code and its figures at the nominal code."""
from benches.model import FULL_SCALE, THD_HZ
from khafil_model import Filter, dynamic_range_db, record, sndr_db


class Prediction:
    def __init__(self, fitted, temperature):
        self.fitted, self.temperature = fitted, temperature

    def model(self, code):
        fitted = self.fitted
        return Filter(fitted.passives, fitted.trims[1], fitted.trims[2], fitted.otas[1][code], fitted.otas[2][code],
                      self.temperature)

    def f3db(self, code):
        return self.model(code).f3db(code)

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
