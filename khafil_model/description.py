"""The fitted model as plain numbers (model.json of a model bench run), and back."""
import numpy as np

from .filter import Filter
from .parts import ModelError, Ota, Passives, Rational, Trim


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
