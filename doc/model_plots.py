"""Draws the model's curves for the datasheet from the model bench runs that 'make plots' leaves."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import khafil_model as km  # noqa: E402
from benches.measure import read_wrdata  # noqa: E402
from doc.plots import Runs, save  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FULL_SCALE = 0.8
SOFTWARE = "doc/model_plots.py (make plots)"


def load(runs, corner):
    folder = runs.bench("model", "model", corner)
    path = folder / "model.json"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run make plots")
    return folder, json.loads(path.read_text())


def against_transistors(runs, target):
    figure, (response, error) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        folder, description = load(runs, corner)
        model = km.from_description(description)
        frequency, (measured,) = read_wrdata(folder / "filter_c7.txt", 1)
        predicted = model.response(frequency, 7)
        line, = response.semilogx(frequency, 20 * np.log10(abs(measured)), label=f"{corner}, transistors")
        response.semilogx(frequency, 20 * np.log10(abs(predicted)), "--", color=line.get_color(), label=f"{corner}, model")
        error.semilogx(frequency, 20 * np.log10(abs(predicted) / abs(measured)), color=line.get_color())
    response.set_ylim(-40, 5)
    response.set_ylabel("gain (dB)")
    response.legend(fontsize=6, ncol=2)
    response.grid(True, which="both", linewidth=0.3)
    response.set_title("Model against transistors, code 7, extracted core")
    error.set_ylabel("model less transistors (dB)")
    error.set_xlabel("frequency (Hz)")
    error.grid(True, which="both", linewidth=0.3)
    save(figure, runs, target, "model_vs_transistors.png", "Model against transistors", "model", software=SOFTWARE)


def spectrum(runs, target):
    _, description = load(runs, "tt")
    model = km.from_description(description)
    amplitude = FULL_SCALE / 2 / abs(model.response(400e3, 7)[0])
    time, signal, frequency = km.record(model, amplitude, 7)
    rate = 1 / (time[1] - time[0])
    points = len(signal)
    bins = np.fft.rfftfreq(points, 1 / rate)
    power = np.abs(np.fft.rfft(signal)) ** 2 * 2 / points ** 2
    sndr = km.sndr_db(signal, rate, frequency)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(bins[1:], 10 * np.log10(power[1:] / (FULL_SCALE ** 2 / 8)), linewidth=0.4)
    axis.set_xlim(1e3, rate / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"Model, 0.8 Vppd at {frequency / 1e3:.2f} kHz, tt, 2^16 points: SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, runs, target, "model_spectrum.png", "Model spectrum at full scale", "model", software=SOFTWARE)


def sndr_curve(runs, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    levels = np.arange(-60, 1, 3)
    for corner in ("tt", "ss_hot"):
        _, description = load(runs, corner)
        model = km.from_description(description)
        gain = abs(model.response(400e3, 7)[0])
        values = []
        for level in levels:
            amplitude = FULL_SCALE / 2 * 10 ** (level / 20) / gain
            time, signal, frequency = km.record(model, amplitude, 7)
            values.append(km.sndr_db(signal, 1 / (time[1] - time[0]), frequency))
        dynamic = km.dynamic_range_db(model, 7)
        axis.plot(levels, values, marker=".", label=f"{corner}, dynamic range {dynamic:.1f} dB")
    axis.set_xlabel("output level (dBFS, 0 dBFS = 0.8 Vppd)")
    axis.set_ylabel("SNDR, 1 kHz to 4 MHz (dB)")
    axis.set_title("Model, 400 kHz, code 7, 2^16-point records", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    save(figure, runs, target, "model_sndr.png", "Model SNDR against output level", "model", software=SOFTWARE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m doc.model_plots RUNS FOLDER")
    runs, target = Runs(sys.argv[1]), Path(sys.argv[2])
    for draw in (against_transistors, spectrum, sndr_curve):
        draw(runs, target)
