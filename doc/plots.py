"""Draws the plots in doc/ from the runs that 'make plots' leaves in build/plots."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.measure import loop_gains, ota_gain, read_wrdata, running_noise, slope  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_cold": "tab:green"}
WIDTH = 6.6


class Runs:
    """The folders of one 'make plots', each with the command that filled it, and the commit."""

    def __init__(self, root):
        self.root = Path(root)
        self.commit = self.read(self.root / "commit")

    @staticmethod
    def read(path):
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run make plots")
        return path.read_text().strip()

    def bench(self, run, bench, corner):
        return self.root / run / "spec" / bench / corner

    def source(self, *runs):
        return "; ".join(f"{self.read(self.root / run / 'command')} at commit {self.commit}" for run in runs)


def save(figure, runs, folder, name, title, *sources, software="doc/plots.py (make plots)"):
    figure.tight_layout()
    note = {"Title": title, "Software": software, "Source": runs.source(*sources)}
    figure.savefig(folder / name, dpi=90, metadata=note)
    plt.close(figure)


def limit(axis, value, x, label, style="--", **placement):
    """A horizontal line of the specification (dashed) or its stretch goal (dotted), labelled at x."""
    axis.axhline(value, color="black", linestyle=style, linewidth=0.8)
    if label:
        axis.text(x, value, label, va="bottom", fontsize=8, **placement)


def printed(log, name):
    """A figure that a deck printed as 'name = number'."""
    match = re.search(rf"^{name}\s*=\s*(\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"error: {log} prints no {name}")
    return float(match[1])


def decibels(values):
    return 20 * np.log10(np.abs(values))


def phase(values):
    """Unwrapped phase in degrees, moved by whole turns to start between -270 and 90."""
    degrees = np.degrees(np.unwrap(np.angle(values)))
    return degrees - 360 * np.ceil((degrees[0] - 90) / 360)


def bode(runs, folder):
    frequency, (response,) = read_wrdata(runs.bench("tt", "ac", "tt") / "ac_response.txt", 1)
    figure, (magnitude, angle) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 4.5))
    magnitude.semilogx(frequency, decibels(response))
    magnitude.axhline(-3, color="grey", linewidth=0.5)
    magnitude.axvline(2e6, color="grey", linewidth=0.5)
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", linewidth=0.3)
    angle.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    angle.grid(True, which="both", linewidth=0.3)
    title = "Khafil at tt, code 7, extracted core"
    magnitude.set_title(title)
    save(figure, runs, folder, "bode.png", title, "tt")


def sine(runs, folder):
    time, (signal,) = read_wrdata(runs.bench("tt", "thd", "tt") / "thd_out.txt", 1)
    figure, axis = plt.subplots(figsize=(WIDTH, 3))
    axis.plot(time * 1e6, signal)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    title = "0.82 Vppd out at 400 kHz, tt, code 7, extracted core"
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    save(figure, runs, folder, "sine.png", title, "tt")


def corners(runs, folder):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(WIDTH, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        run = runs.bench("trim", "trim", corner)
        frequency, (response,) = read_wrdata(run / "trim_response.txt", 1)
        code, f3db = printed(run / "run.log", "best_code"), printed(run / "run.log", "f3db_hz")
        label = f"{corner}, code {code:.0f}, {f3db / 1e6:.3f} MHz"
        for axis in (whole, band):
            axis.semilogx(frequency, decibels(response), color=COLOURS[corner], label=label)
    for axis in (whole, band):
        axis.axhline(-3, color="grey", linewidth=0.5)
        axis.axvspan(1.9e6, 2.1e6, color="grey", alpha=0.2, linewidth=0)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    whole.set_ylim(-60, 5)
    whole.set_ylabel("gain (dB)")
    whole.legend(fontsize=7, loc="lower left")
    # the corner, with the specification's 1.9 to 2.1 MHz shaded
    band.set_xlim(1e6, 4e6)
    band.set_ylim(-6, 1)
    band.set_xticks([1e6, 2e6, 3e6, 4e6], ["1M", "2M", "3M", "4M"])
    band.set_xticks([], minor=True)
    title = "Magnitude at each corner with its best trim code, extracted core"
    figure.suptitle(title, fontsize=10)
    save(figure, runs, folder, "corners.png", title, "trim")


def trim(runs, folder):
    figure, axis = plt.subplots(figsize=(WIDTH, 3.8))
    for corner in CORNERS:
        code, (f3db,) = read_wrdata(runs.bench("trim", "trim", corner) / "trim_codes.txt", 1)
        axis.plot(code, f3db / 1e6, "o-", markersize=3, color=COLOURS[corner], label=corner)
    limit(axis, 1.9, 15, "")
    limit(axis, 2.1, 15, "specification's limits, 1.9 and 2.1 MHz", ha="right")
    axis.set_xticks(range(16))
    axis.set_xlabel("trim code")
    axis.set_ylabel("f-3dB (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    title = "f-3dB against trim code at each corner, extracted core"
    axis.set_title(title, fontsize=10)
    save(figure, runs, folder, "trim.png", title, "trim")


def loops(runs, folder, corners=("tt", "ff_cold"), code=15):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(WIDTH, 5))
    for corner in corners:
        for ota, style in ((1, "-"), (2, "--")):
            stem = runs.bench("loop", "loop", corner) / f"loop_c{code}_ota{ota}"
            frequency, gain, _, frequency_cm, gain_cm = loop_gains(stem)
            label = f"{corner}, OTA{ota}"
            for column, (scale, values) in enumerate(((frequency, gain), (frequency_cm, gain_cm))):
                axes[0, column].semilogx(scale, decibels(values), style, color=COLOURS[corner], label=label)
                axes[1, column].semilogx(scale, phase(values), style, color=COLOURS[corner], label=label)
    for column, name in enumerate(("differential loop", "common-mode loop (CMFB)")):
        axes[0, column].set_title(name, fontsize=9)
        axes[0, column].axhline(0, color="grey", linewidth=0.5)
        axes[0, column].set_ylim(-40, 100)
        axes[1, column].axhline(-180, color="grey", linewidth=0.5)
        axes[1, column].set_ylim(-300, 90)
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in range(2):
            axes[row, column].grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(fontsize=7)
    title = f"Loop gain by injection in the closed filter, code {code}, extracted core"
    figure.suptitle(title, fontsize=10)
    save(figure, runs, folder, "loops.png", title, "loop")


def ota_gains(runs, folder, corners=("tt", "ss_hot"), code=15):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(WIDTH, 3.8))
    for axis, ota in zip(axes, (1, 2)):
        for corner in corners:
            for side, style, name in (("khafil", "-", "Khafil"), ("miller", "--", "Miller")):
                frequency, gain = ota_gain(runs.bench("miller", "miller", corner) / side / f"loop_c{code}_ota{ota}")
                shown = (frequency >= 1e5) & (frequency <= 1e8)
                label = f"{name}, {corner}, {slope(frequency, gain):.1f} dB/dec"
                axis.semilogx(frequency[shown], decibels(gain[shown]), style, color=COLOURS[corner], label=label)
        # the decade whose slope the legend gives
        axis.axvspan(1e6, 1e7, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(f"OTA{ota}", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("OTA gain (dB)")
    title = f"OTA gain by injection in the closed filter, code {code}, slope from 1 to 10 MHz"
    figure.suptitle(title, fontsize=10)
    save(figure, runs, folder, "ota_gain.png", title, "miller")


def distortion(runs, folder, corners=("tt", "ss_hot")):
    figure, axis = plt.subplots(figsize=(WIDTH, 3.8))
    for corner in corners:
        swing, value = np.loadtxt(runs.bench("thd_sweep", "thd_sweep", corner) / "thd_sweep.txt", unpack=True, ndmin=2)
        axis.plot(swing, value, "o-", markersize=3, color=COLOURS[corner], label=corner)
    limit(axis, -60, 0.1, "specification's limit")
    limit(axis, -70, 0.1, "stretch", ":")
    axis.axvline(0.8, color="grey", linewidth=0.5)
    axis.set_xlabel("output swing (Vppd)")
    axis.set_ylabel("THD (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    title = "THD at 400 kHz against output swing, code 7, extracted core"
    axis.set_title(title, fontsize=10)
    save(figure, runs, folder, "thd.png", title, "thd_sweep")


def noise(runs, folder):
    frequency, (density,) = read_wrdata(runs.bench("tt", "noise", "tt") / "noise_spectrum.txt", 1)
    total = running_noise(frequency, density)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 4.5))
    upper.loglog(frequency, density * 1e9)
    upper.set_yticks([20, 50, 100, 200, 500], ["20", "50", "100", "200", "500"])
    upper.set_yticks([], minor=True)
    upper.set_ylabel("density (nV/rtHz)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequency, total * 1e6, label=f"{total[-1] * 1e6:.1f} uVrms at {frequency[-1] / 1e6:.2f} MHz")
    limit(lower, 180, frequency[0], "specification's limit")
    limit(lower, 120, frequency[0], "stretch", ":")
    lower.set_ylim(0, 200)
    lower.set_ylabel("integrated (uVrms)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)
    lower.legend(fontsize=8, loc="center left")
    title = "Differential output noise at tt, code 7, extracted core"
    upper.set_title(title, fontsize=10)
    save(figure, runs, folder, "noise.png", title, "tt")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m doc.plots RUNS FOLDER")
    runs, folder = Runs(sys.argv[1]), Path(sys.argv[2])
    for draw in (bode, sine, corners, trim, loops, ota_gains, distortion, noise):
        draw(runs, folder)
