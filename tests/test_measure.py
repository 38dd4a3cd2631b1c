import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


# Middlebrook's loop gain

def thevenin_runs(loop, source, load):
    """Driver and load voltages of the voltage run and probe current of the current run, for a driver
    e = -loop * v_load behind a source impedance, feeding a load impedance."""
    load_v = 1 / (1 + loop + source / load) * -1
    driver_v = load_v + 1
    current_node = 1 / (1 / load + (1 + loop) / source)
    probe_current = (-loop * current_node - current_node) / source
    return driver_v, load_v, probe_current


@pytest.mark.parametrize("loop, source, load", [(100.0, 10.0, 1e4), (3.0 - 4.0j, 2e3, 1e3), (0.5j, 50.0, 5e4)])
def test_loop_gain_recovers_a_loaded_loop(loop, source, load):
    driver, load_v, current = thevenin_runs(loop, source, load)
    expected = loop * load / (load + source)
    assert measure.loop_gain(driver, load_v, current, 1.0) == pytest.approx(expected, rel=1e-9)


def test_loop_gain_sign_of_the_injected_current_matters():
    driver, load_v, current = thevenin_runs(100.0, 1e3, 1e3)
    assert abs(measure.loop_gain(driver, load_v, current, -1.0) - 50.0) > 10


# phase margin

def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 1401)
    gain, first, second = 400.0, 1e4, 3e6
    _, expected = two_pole_margin(gain, first, second)
    assert measure.phase_margin(frequency, two_pole(frequency, gain, first, second)) == pytest.approx(expected, abs=0.1)


def test_phase_margin_of_a_loop_held_against_a_positive_one():
    # K / (s/p1 - 1) / (1 + s/p2): the open loop has a pole in the right half-plane, the closed loop
    # is stable, and the phase starts at 180 degrees.
    frequency = np.logspace(2, 9, 1401)
    gain, first, second = 50.0, 1e3, 1e5
    loop = gain / (1j * frequency / first - 1) / (1 + 1j * frequency / second)
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = math.degrees(math.atan(crossing / first) - math.atan(crossing / second))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_of_an_unstable_loop_is_negative():
    frequency = np.logspace(2, 9, 1401)
    loop = two_pole(frequency, 1e4, 1e3, 1e4) / (1 + 1j * frequency / 1e5)
    assert measure.phase_margin(frequency, loop) < 0


@pytest.mark.xfail(strict=True, reason="listed miss: the margin at the crossing can't tell positive feedback "
                   "from a loop with an open-loop pole in the right half-plane")
def test_phase_margin_of_an_unstable_positive_loop_is_negative():
    frequency = np.logspace(2, 9, 1401)
    loop = -two_pole(frequency, 1e4, 1e3, 1e4) / (1 + 1j * frequency / 1e5)
    assert measure.phase_margin(frequency, loop) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_crossing(order):
    frequency = np.logspace(2, 9, 1401)
    gain = np.ones_like(frequency, dtype=complex) * 2
    first = np.argmin(abs(frequency - 1e4))
    second = np.argmin(abs(frequency - 1e7))
    phases = [-130.0, -110.0][::order]
    gain[first:] = 0.5 * np.exp(1j * np.radians(phases[0]))
    gain[first + 1:second] = 2 * np.exp(1j * np.radians(phases[0]))
    gain[second:] = 0.5 * np.exp(1j * np.radians(phases[1]))
    gain[:first] *= np.exp(1j * np.radians(phases[0]))
    gain[second - 1] = 2 * np.exp(1j * np.radians(phases[1]))
    assert measure.phase_margin(frequency, gain) == pytest.approx(50.0, abs=1e-6)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 9, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(100, 3.0 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(100, 0.3 + 0j))


# a response between sweep points

def test_at_frequency_interpolates_between_points():
    frequency = np.logspace(3, 8, 51)
    response = two_pole(frequency, 1000.0, 1e4, 1e7)
    value = measure.at_frequency(frequency, response, 2e6)
    assert value == pytest.approx(two_pole(2e6, 1000.0, 1e4, 1e7), rel=2e-3)
    with pytest.raises(MeasureError):
        measure.at_frequency(frequency, response, 2e9)


# THD

def record(harmonics, periods=6, per_period=500, fundamental=400e3):
    time = np.arange(periods * per_period) / (per_period * fundamental)
    signal = 0.4 * np.sin(2 * np.pi * fundamental * time) + 0.54
    for order, level in harmonics.items():
        signal += 0.4 * level * np.sin(2 * np.pi * order * fundamental * time + 0.3)
    return time, signal


@pytest.mark.parametrize("harmonics, expected", [({3: 1e-3}, -60.0), ({2: 2e-3}, -53.98), ({2: 1e-3, 5: 1e-3}, -56.99)])
def test_thd_of_known_harmonics(harmonics, expected):
    time, signal = record(harmonics)
    assert measure.thd(time, signal, 400e3, 4) == pytest.approx(expected, abs=0.01)


def test_thd_rejects_a_broken_record():
    time, signal = record({3: 1e-3})
    with pytest.raises(MeasureError):
        measure.thd(time ** 1.01, signal, 400e3, 4)
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 410e3, 4)
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 400e3, 40)


# files

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1 2 3 1 4 5\n2 6 7 2 8 9\n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(scale) == [1, 2]
    assert list(first) == [2 + 3j, 6 + 7j]
    assert list(second) == [4 + 5j, 8 + 9j]


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 1 4\n2 6 7 2 8\n", "1 2 x 1 4 5\n2 6 7 2 8 9\n", "2 6 7 2 8 9\n1 2 3 1 4 5\n"])
def test_read_wrdata_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_needs_the_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# noise summary

SUMMARY = """onoise_total = 5.0000000000e-05
onoise_total_n.xdut.xr1.nr1 = 9.9000000000e-05
onoise_total_n.xdut.xr1.nr1_body thermal noise = 3.0000000000e-05
onoise_total_n.xdut.xr1.nr1_end 1 resistance thermal noise = 0.0000000000e+00
onoise_total_n.xdut.xm1.nsg13_lv_nmos = 7.0000000000e-05
onoise_total_n.xdut.xm1.nsg13_lv_nmos_idid = 4.0000000000e-05
onoise_total_rsourcep = 0.0000000000e+00
onoise_total_rsourcep_thermal = 0.0000000000e+00
"""


def test_noise_of_resistors_only(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text(SUMMARY)
    values = measure.noise_sources(path)
    assert measure.noise_of(values, measure.RESISTORS) == pytest.approx(3e-5)
    assert measure.noise_of(values, r"nsg13") == pytest.approx(4e-5)


def test_noise_sources_must_add_up(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text(SUMMARY.replace("onoise_total = 5.0", "onoise_total = 6.0"))
    with pytest.raises(MeasureError):
        measure.noise_of(measure.noise_sources(path), measure.RESISTORS)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-5\n", SUMMARY.replace("3.0000000000e-05", "three")])
def test_noise_sources_refuse_a_garbled_summary(tmp_path, text):
    path = tmp_path / "noise_sources.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.noise_of(measure.noise_sources(path), measure.RESISTORS)


# the loop bench's own probing, on macromodels in ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_loop_figures_of_macromodel_loops(tmp_path):
    deck = ROOT / "tests" / "cases" / "loop_macromodel.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = measure.loop_figures(tmp_path, codes=(0,), otas=(1,))
    figures = dict(line.split(" = ") for line in lines if " = " in line)

    first, second = 1 / (2 * math.pi * 1e3 * 15.9155e-9), 1 / (2 * math.pi * 1e3 * 53.0516e-12)
    _, dm_margin = two_pole_margin(1000 * 0.5 * 10 / 12, first, second)
    assert float(figures["pm_dm_deg"]) == pytest.approx(dm_margin, abs=0.2)

    first, second = 1 / (2 * math.pi * 1e3 * 159.155e-9), 1 / (2 * math.pi * 1e3 * 159.155e-12)
    _, cm_margin = two_pole_margin(300 * 0.5, first, second)
    assert float(figures["pm_cm_deg"]) == pytest.approx(cm_margin, abs=0.2)

    forward = two_pole(2e6, 1000, 1 / (2 * math.pi * 1e3 * 15.9155e-9), 1 / (2 * math.pi * 1e3 * 53.0516e-12))
    ota = -forward - 2e3 / (0.5 * 10e3)
    assert float(figures["ota_gain_db"]) == pytest.approx(20 * math.log10(abs(ota)), abs=0.02)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_core_figure_of_a_macromodel_integrator(tmp_path):
    deck = ROOT / "tests" / "cases" / "core_macromodel.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (line,) = measure.core_figure(tmp_path)
    name, value = line.split(" = ")
    assert name == "ota_gain_db"
    expected = 20 * math.log10(abs(two_pole(2e6, 1e5, 2e3, 20e6)))
    assert float(value) == pytest.approx(expected, abs=0.02)
