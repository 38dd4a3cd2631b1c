"""Draws doc/bode.png and doc/sine.png from the ac and thd runs that 'make plots' leaves."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import read_wrdata  # noqa: E402

NOTE = {"Software": "doc/plots.py (make plots)", "Description": "signoff sim ac thd at tt, extracted core"}


def bode(run, folder):
    frequency, (response,) = read_wrdata(run / "spec" / "ac" / "tt" / "ac_response.txt", 1)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    magnitude.semilogx(frequency, 20 * np.log10(abs(response)))
    magnitude.axhline(-3, color="grey", linewidth=0.5)
    magnitude.axvline(2e6, color="grey", linewidth=0.5)
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    magnitude.set_title("Khafil at tt, code 7, extracted core")
    figure.tight_layout()
    figure.savefig(folder / "bode.png", dpi=90, metadata=NOTE)


def sine(run, folder):
    time, (signal,) = read_wrdata(run / "spec" / "thd" / "tt" / "thd_out.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, signal)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("0.82 Vppd out at 400 kHz, tt, code 7, extracted core")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sine.png", dpi=90, metadata=NOTE)


if __name__ == "__main__":
    run, folder = Path(sys.argv[1]), Path(sys.argv[2])
    bode(run, folder)
    sine(run, folder)
