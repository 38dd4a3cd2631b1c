import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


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


# closed-loop poles

SWEEP = np.logspace(3, 9, 241)


def pair(s, frequency, damping):
    return s * s + 2 * damping * frequency * s + frequency * frequency


def found(poles, expected):
    """Each expected pole matched by one found, in Hz and within 1e-6, and no other pole found."""
    assert len(poles) == len(expected)
    for pole in expected:
        assert min(abs(np.asarray(poles) - pole)) < 1e-6 * abs(pole)


def test_closed_loop_poles_of_a_rational_function():
    s = 1j * SWEEP
    zeros = (s + 1e5) * (s + 5e6) * (s + 3e7) * (s + 4e7) * (s + 1e8)
    response = zeros / ((s - 2e5) * pair(s, 2e6, 0.3) * (s + 2e7) * pair(s, 8e7, 0.6))
    poles = measure.closed_loop_poles(SWEEP, [response])
    expected = [2e5, -2e7] + [root for f, d in [(2e6, 0.3), (8e7, 0.6)] for root in np.roots([1, 2 * d * f, f * f])]
    found(poles, expected)
    assert poles[0] == pytest.approx(2e5, rel=1e-6)
    assert measure.damping(poles[0]) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("first, second, least", [(0.3, 0.6, 0.3), (0.6, 0.3, 0.3), (-0.2, 0.6, -0.2), (0.6, -0.2, -0.2)])
def test_closed_loop_poles_take_the_least_damped(first, second, least):
    s = 1j * SWEEP
    response = 1e7 * (s + 1e5) / (pair(s, 2e6, first) * pair(s, 2e7, second))
    poles = measure.closed_loop_poles(SWEEP, [response])
    assert len(poles) == 4
    assert measure.damping(poles[0]) == pytest.approx(least, abs=1e-6)


def test_closed_loop_poles_share_one_denominator():
    s = 1j * SWEEP
    denominator = pair(s, 3e6, 0.4) * (s + 2e7)
    responses = [1e7 * (s + 1e6) / denominator, 1e14 / denominator, 2e7 * (s - 4e7) * (s + 1e4) / denominator]
    poles = measure.closed_loop_poles(SWEEP, responses)
    found(poles, [-2e7] + list(np.roots([1, 0.8 * 3e6, 9e12])))


def test_closed_loop_poles_above_500_mhz_are_left_out():
    s = 1j * SWEEP
    response = 1e7 * (s + 1e5) / (pair(s, 2e6, 0.5) * pair(s, 700e6, 0.05))
    assert measure.damping(measure.closed_loop_poles(SWEEP, [response])[0]) == pytest.approx(0.5, abs=1e-6)
    assert measure.damping(measure.closed_loop_poles(SWEEP, [response], up_to=1e9)[0]) == pytest.approx(0.05, abs=1e-6)


def test_closed_loop_poles_judge_a_pair_near_350_mhz():
    # the second stage closed on itself through Rz rings near 300 to 350 MHz
    s = 1j * SWEEP
    response = 1e7 * (s + 1e5) / (pair(s, 2e6, 0.5) * pair(s, 350e6, 0.3))
    assert measure.damping(measure.closed_loop_poles(SWEEP, [response])[0]) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("share, least", [(1e-7, 0.5), (1e-3, -1.0)])
def test_closed_loop_poles_count_a_pole_that_the_response_needs(share, least):
    # a pole in the right half-plane at 100 kHz whose term is share of the response at 1 kHz
    s = 1j * SWEEP
    stable = 1e7 * (s + 1e5) / (pair(s, 2e6, 0.5) * (s + 3e7))
    response = stable + share * abs(stable[0]) * 1e5 / (s - 1e5)
    assert measure.damping(measure.closed_loop_poles(SWEEP, [response])[0]) == pytest.approx(least, abs=1e-6)


def test_closed_loop_poles_catch_the_unstable_positive_loop():
    # the loop of the listed miss above: its closed loop has a real pole in the right half-plane
    frequency = np.logspace(2, 9, 1401)
    loop = -two_pole(frequency, 1e4, 1e3, 1e4) / (1 + 1j * frequency / 1e5)
    poles = measure.closed_loop_poles(frequency, [1 / (1 + loop)])
    unstable = [root.real for root in np.roots(np.poly([-1e3, -1e4, -1e5]) - [0, 0, 0, 1e16]) if root.real > 0]
    assert len(unstable) == 1
    assert poles[0] == pytest.approx(unstable[0], rel=1e-6)
    assert measure.damping(poles[0]) == pytest.approx(-1.0, abs=1e-9)


def garbled(case):
    s = 1j * SWEEP
    response = 1e7 * (s + 1e5) / (pair(s, 2e6, 0.5) * (s + 3e7))
    if case == "short":
        return SWEEP[::8], [response[::8]]
    if case == "noisy":
        return SWEEP, [response * (1 + 0.01 * np.random.default_rng(1).standard_normal(len(SWEEP)))]
    if case == "nan":
        return SWEEP, [np.where(SWEEP > 1e6, np.nan, response)]
    if case == "falling":
        return SWEEP[::-1], [response]
    if case == "unequal":
        return SWEEP, [response, response[1:]]
    if case == "zero":
        return SWEEP, [np.where(SWEEP > 1e6, 0, response)]
    return SWEEP, []


@pytest.mark.parametrize("case", ["short", "noisy", "nan", "falling", "unequal", "zero", "none"])
def test_closed_loop_poles_refuse_a_garbled_response(case):
    frequency, responses = garbled(case)
    with pytest.raises(MeasureError):
        measure.closed_loop_poles(frequency, responses)


def test_closed_loop_damping_needs_both_files(tmp_path):
    s = 1j * SWEEP
    response = 1e7 * (s + 1e5) / (pair(s, 2e6, 0.5) * (s + 3e7))
    np.savetxt(tmp_path / "loop_c0_ota1_cm_i.txt", np.column_stack([SWEEP, response.real, response.imag] * 3))
    with pytest.raises(MeasureError):
        measure.closed_loop_damping(tmp_path / "loop_c0_ota1")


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


def write_sweep(folder, levels):
    for index, level in enumerate(levels):
        time, signal = record({3: 1e-3})
        np.savetxt(folder / f"thd_sweep_{index}.txt", np.column_stack([time, level * (signal - 0.54)]))


def test_thd_sweep_in_order_of_the_runs(tmp_path):
    levels = [0.25 * (index + 1) for index in range(12)]
    write_sweep(tmp_path, levels)
    rows = measure.thd_sweep(tmp_path)
    assert len(rows) == 12
    for (swing, value), level in zip(rows, levels):
        assert swing == pytest.approx(0.8 * level, rel=2e-3)
        assert value == pytest.approx(-60.0, abs=0.01)


def test_thd_sweep_figures_print_and_write_each_run(tmp_path):
    write_sweep(tmp_path, [0.5, 1.0])
    lines = [line.split(" = ") for line in measure.thd_sweep_figures(tmp_path)]
    assert [name for name, _ in lines] == ["swing_vppd", "thd_db"] * 2
    assert [float(value) for _, value in lines] == pytest.approx([0.4, -60.0, 0.8, -60.0], abs=2e-3)
    table = np.loadtxt(tmp_path / "thd_sweep.txt", ndmin=2)
    assert table[:, 0] == pytest.approx([0.4, 0.8], rel=2e-3)
    assert table[:, 1] == pytest.approx([-60.0, -60.0], abs=0.01)


@pytest.mark.parametrize("case", ["none", "gap", "garbled", "unnumbered"])
def test_thd_sweep_refuses_a_missing_or_garbled_run(tmp_path, case):
    if case != "none":
        write_sweep(tmp_path, [0.5, 1.0, 1.5])
    if case == "gap":
        (tmp_path / "thd_sweep_1.txt").unlink()
    if case == "garbled":
        (tmp_path / "thd_sweep_2.txt").write_text("0 0.1\n1e-9 x\n")
    if case == "unnumbered":
        (tmp_path / "thd_sweep_last.txt").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasureError):
        measure.thd_sweep(tmp_path)


# running noise

def test_running_noise_of_a_white_density():
    frequency = np.logspace(3, np.log10(4e6), 73)
    running = measure.running_noise(frequency, np.full(73, 50e-9))
    assert running[0] == 0
    assert running == pytest.approx(50e-9 * np.sqrt(frequency - 1e3), rel=1e-9)


def test_running_noise_of_flicker_and_rising_densities():
    frequency = np.logspace(3, 6, 61)
    flicker = measure.running_noise(frequency, 1e-6 * np.sqrt(1e3 / frequency))
    assert flicker[-1] == pytest.approx(1e-6 * np.sqrt(1e3 * np.log(1e3)), rel=1e-9)
    rising = measure.running_noise(frequency, 1e-12 * frequency)
    assert rising[-1] == pytest.approx(1e-12 * np.sqrt((1e18 - 1e9) / 3), rel=1e-9)


def test_running_noise_grows_with_frequency_not_backwards():
    frequency = np.logspace(3, 6, 61)
    density = np.where(frequency < 1e5, 100e-9, 10e-9)
    running = measure.running_noise(frequency, density)
    assert np.all(np.diff(running) > 0)
    assert running[30] == pytest.approx(100e-9 * np.sqrt(frequency[30] - 1e3), rel=1e-9)


@pytest.mark.parametrize("case", ["short", "falling", "nan", "zero", "negative", "unequal"])
def test_running_noise_refuses_a_garbled_spectrum(case):
    frequency, density = np.logspace(3, 6, 61), np.full(61, 50e-9)
    if case == "short":
        frequency, density = frequency[:1], density[:1]
    if case == "falling":
        frequency = frequency[::-1]
    if case == "nan":
        density[5] = np.nan
    if case == "zero":
        density[5] = 0
    if case == "negative":
        density[5] = -50e-9
    if case == "unequal":
        density = density[1:]
    with pytest.raises(MeasureError):
        measure.running_noise(frequency, density)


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
    run_deck("loop_macromodel.sp", tmp_path)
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

    # closed loop: the roots of (Go + GL) P1 P2 + Go A0 beta, with Pn = 1 + s / wn in Hz, and of
    # 2 P1 P2 + 300, which are real
    differential = (1 / 2e3 + 1 / 10e3) * np.poly([-1e4, -3e6]) / 3e10 + [0, 0, 500 / 2e3]
    assert float(figures["zeta_dm"]) == pytest.approx(least_damping([differential]), abs=1e-3)
    assert float(figures["zeta_cm"]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_differential_figures_need_only_the_differential_runs(tmp_path):
    run_deck("loop_macromodel.sp", tmp_path)
    for name in ("loop_c0_ota1_cm_v.txt", "loop_c0_ota1_cm_i.txt"):
        (tmp_path / name).unlink()
    gain_db, margin = measure.differential_figures(tmp_path / "loop_c0_ota1")

    first, second = 1 / (2 * math.pi * 1e3 * 15.9155e-9), 1 / (2 * math.pi * 1e3 * 53.0516e-12)
    ota = -two_pole(2e6, 1000, first, second) - 2e3 / (0.5 * 10e3)
    assert gain_db == pytest.approx(20 * math.log10(abs(ota)), abs=0.02)
    assert margin == pytest.approx(two_pole_margin(1000 * 0.5 * 10 / 12, first, second)[1], abs=0.2)

    (tmp_path / "loop_c0_ota1_dm_i.txt").unlink()
    with pytest.raises(MeasureError):
        measure.differential_figures(tmp_path / "loop_c0_ota1")


def least_damping(polynomials):
    return min(measure.damping(root) for polynomial in polynomials for root in np.roots(polynomial))


def run_deck(name, folder):
    deck = ROOT / "tests" / "cases" / name
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def held_loop(second):
    """The closed-loop characteristic polynomial, in Hz, of the differential loop of stability_held
    (second = 30 MHz) and stability_unheld (1.5 MHz): (Go + GL + Gf + s Cb) P1 P2 P3 + Go A0 beta P3
    - Gf k P1 P2, with Pn = 1 + s / wn."""
    P = np.polynomial.polynomial
    go, gl, gf, cb, k, gain = 1 / 2e3, 1 / 10e3, 1 / 2e3, 10e-12 * 2 * math.pi, 4, 1000 * 0.5
    p1, p2, p3 = [1, 1 / 10e3], [1, 1 / second], [1, 1 / 1e6]
    characteristic = P.polymul([go + gl + gf, cb], P.polymul(P.polymul(p1, p2), p3))
    characteristic = P.polyadd(characteristic, P.polymul([go * gain], p3))
    return P.polysub(characteristic, P.polymul([gf * k], P.polymul(p1, p2)))[::-1]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_closed_loop_damping_of_a_loop_held_against_its_load(tmp_path):
    run_deck("stability_held.sp", tmp_path)
    figures = dict(line.split(" = ") for line in measure.loop_figures(tmp_path, codes=(0,), otas=(1,)) if " = " in line)
    frequency, voltage = measure.read_wrdata(tmp_path / "loop_c0_ota1_dm_v.txt", 8)
    _, current = measure.read_wrdata(tmp_path / "loop_c0_ota1_dm_i.txt", 8)
    loop = measure.loop_gain(voltage[0] - voltage[1], voltage[2] - voltage[3], current[4] - current[5], 1.0)
    assert loop[0].real < -100  # as at OTA1 in the filter: the open loop has a pole in the right half-plane

    expected = least_damping([held_loop(30e6)])
    assert 0.4 < expected < 0.5
    assert float(figures["zeta_dm"]) == pytest.approx(expected, abs=1e-3)
    expected_cm = least_damping([2 * np.poly([-1e3, -1e5]) / 1e8 + [0, 0, 300]])
    assert 0.4 < expected_cm < 0.5
    assert float(figures["zeta_cm"]) == pytest.approx(expected_cm, abs=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_closed_loop_damping_of_unstable_loops(tmp_path):
    run_deck("stability_unheld.sp", tmp_path)
    zeta_dm, zeta_cm = measure.closed_loop_damping(tmp_path / "loop_c0_ota1")
    expected = least_damping([held_loop(1.5e6)])
    assert -0.3 < expected < -0.1
    assert zeta_dm == pytest.approx(expected, abs=1e-3)
    assert zeta_cm == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_core_figure_of_a_macromodel_integrator(tmp_path):
    deck = ROOT / "tests" / "cases" / "core_macromodel.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (line,) = measure.core_figure(tmp_path)
    name, value = line.split(" = ")
    assert name == "ota_gain_db"
    expected = 20 * math.log10(abs(two_pole(2e6, 1e5, 2e3, 20e6)))
    assert float(value) == pytest.approx(expected, abs=0.02)


# the OTA's slope from 1 to 10 MHz, from the miller bench's differential runs

LOOP_SWEEP = np.geomspace(1e3, 1e9, 241)


def write_dm_v(stem, gain):
    """A differential voltage run whose output drive over the OTA's inputs' difference is gain."""
    drive, inputs = gain(LOOP_SWEEP) / 2, np.full(len(LOOP_SWEEP), 0.5 + 0j)
    vectors = [drive, -drive, 0.9 * drive, -0.9 * drive, inputs, -inputs, inputs, -inputs]
    np.savetxt(f"{stem}_dm_v.txt", np.column_stack([column for vector in vectors
                                                    for column in (LOOP_SWEEP, vector.real, vector.imag)]))


def power_law(order, level=1e4):
    return lambda frequency: level * (1e3 / (1j * frequency)) ** order


@pytest.mark.parametrize("order, expected", [(2, -40.0), (1, -20.0)])
def test_slope_of_a_power_law(tmp_path, order, expected):
    write_dm_v(tmp_path / "loop_c0_ota1", power_law(order))
    assert measure.slope(*measure.ota_gain(tmp_path / "loop_c0_ota1")) == pytest.approx(expected, abs=1e-6)


def test_slope_takes_the_two_ends():
    # one pole at 1 MHz and one at 10 MHz: 20 log10(|A(10M)| / |A(1M)|) over one decade
    def gain(frequency):
        return 1e4 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7))
    expected = 20 * math.log10(abs(gain(1e7)) / abs(gain(1e6)))
    assert measure.slope(LOOP_SWEEP, gain(LOOP_SWEEP)) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(-22.92, abs=0.01)
    with pytest.raises(MeasureError):
        measure.slope(LOOP_SWEEP[LOOP_SWEEP < 5e6], gain(LOOP_SWEEP[LOOP_SWEEP < 5e6]))


def write_sides(folder, khafil, miller):
    """The miller bench's run folder, with a gain for each (code, OTA) on each side."""
    for side, gains in (("khafil", khafil), ("miller", miller)):
        (folder / side).mkdir()
        for (code, ota), gain in gains.items():
            write_dm_v(folder / side / f"loop_c{code}_ota{ota}", gain)


KEYS = [(0, 1), (0, 2), (15, 1), (15, 2)]


@pytest.mark.parametrize("order", [1, -1])
def test_slope_figures_take_the_least_steep(tmp_path, order):
    steep = [power_law(2), power_law(1.8), power_law(1.9), power_law(2.1)]
    gentle = [power_law(1.1), power_law(1), power_law(0.9), power_law(1.2)]
    write_sides(tmp_path, dict(zip(KEYS[::order], steep)), dict(zip(KEYS[::order], gentle)))
    lines = measure.slope_figures(tmp_path)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("*"))
    assert figures.keys() == {"khafil_slope_db_dec", "miller_slope_db_dec"}
    assert float(figures["khafil_slope_db_dec"]) == pytest.approx(-36.0, abs=1e-3)
    assert float(figures["miller_slope_db_dec"]) == pytest.approx(-18.0, abs=1e-3)
    assert sum(line.startswith("*") for line in lines) == 8


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_slope_figures_refuse_a_missing_or_garbled_run(tmp_path, case):
    write_sides(tmp_path, {key: power_law(2) for key in KEYS}, {key: power_law(1) for key in KEYS})
    path = tmp_path / "miller" / "loop_c15_ota2_dm_v.txt"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        path.write_text(path.read_text().replace("e", "x", 5))
    else:
        path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(MeasureError):
        measure.slope_figures(tmp_path)


# the cal bench's tones

def lowpass_gain(frequency, level, f0, q):
    x = frequency / f0
    return level / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


@pytest.mark.parametrize("q, corner", [(1 / math.sqrt(2), 2e6), (1.0, 2e6 * math.sqrt((1 + math.sqrt(5)) / 2))])
def test_lowpass_from_three_gains(q, corner):
    tones = measure.CAL_TONES
    gains = [lowpass_gain(f, 0.98, 2e6, q) for f in tones]
    level, f0, fitted_q, f3db = measure.lowpass_from_gains(tones, gains)
    assert level == pytest.approx(0.98, rel=1e-9)
    assert f0 == pytest.approx(2e6, rel=1e-9)
    assert fitted_q == pytest.approx(q, rel=1e-9)
    assert f3db == pytest.approx(corner, rel=1e-9)


def test_lowpass_fit_refuses_garbled_gains():
    with pytest.raises(measure.MeasureError):
        measure.lowpass_from_gains((1e6, 2e6), (1.0, 0.7))
    with pytest.raises(measure.MeasureError):
        measure.lowpass_from_gains((1e6, 2e6, 3e6), (1.0, -0.7, 0.3))
    with pytest.raises(measure.MeasureError):
        # rising gains: no low-pass
        measure.lowpass_from_gains((1e6, 2e6, 3e6), (0.3, 0.7, 1.0))


def test_tone_phasors_of_a_known_sum():
    time = np.arange(0, 9e-6, 2e-9)
    signal = 0.3 * np.sin(2 * np.pi * 500e3 * time) + 0.1 * np.cos(2 * np.pi * 1.5e6 * time) - 0.05 * np.sin(2 * np.pi * 2.5e6 * time)
    slow, middle, fast = measure.tone_phasors(time, signal, measure.CAL_TONES, 7e-6)
    assert abs(slow) == pytest.approx(0.3, rel=1e-6) and np.angle(slow) == pytest.approx(-np.pi / 2, abs=1e-6)
    assert abs(middle) == pytest.approx(0.1, rel=1e-6) and np.angle(middle) == pytest.approx(0, abs=1e-6)
    assert abs(fast) == pytest.approx(0.05, rel=1e-6) and np.angle(fast) == pytest.approx(np.pi / 2, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(time, signal, (333e3,), 7e-6)


# the cal bench's output recovery

def tones(time, gain=lambda frequency: 1.0, delay=0.0):
    return sum(0.025 * gain(f) * np.sin(2 * np.pi * f * (time - delay) + 0.4 * n) for n, f in enumerate(measure.CAL_TONES))


@pytest.mark.parametrize("height, constant", [(0.05, 100e-9), (-0.05, 100e-9), (0.1, 200e-9), (0.004, 50e-9)])
def test_recovery_of_a_decaying_step_on_three_tones(height, constant):
    time = np.arange(0, 9.0005e-6, 2e-9)
    edge = 5e-6
    signal = 0.54 + tones(time) + np.where(time >= edge, height * np.exp(-(time - edge) / constant), 0)
    kick, settle = measure.recovery(time, signal, measure.CAL_TONES, edge, 7e-6)
    assert kick == pytest.approx(abs(height), rel=1e-4)
    assert settle == pytest.approx(constant * math.log(abs(height) / 1e-3), abs=1.5e-9)


def test_recovery_with_no_departure_and_with_none_settled():
    time = np.arange(0, 9.0005e-6, 2e-9)
    signal = 0.54 + tones(time) + np.where(time >= 5e-6, 0.5e-3, 0)
    kick, settle = measure.recovery(time, signal, measure.CAL_TONES, 5e-6, 7e-6)
    assert kick == pytest.approx(0, abs=1e-9) and settle == 0
    # a slow tail still 2 mV out when the fit window begins
    signal = 0.54 + tones(time) + np.where(time >= 5e-6, 0.05 * np.exp(-(time - 5e-6) / 1e-6), 0)
    kick, settle = measure.recovery(time, signal, measure.CAL_TONES, 5e-6, 7e-6)
    assert settle is None
    with pytest.raises(MeasureError):
        measure.recovery(time, signal, measure.CAL_TONES, 8e-6, 7e-6)


# the cal bench's records

LOGIC_STEP = 1e-9
CLOCK = 40e-9


@pytest.fixture(autouse=True)
def rounding_table(tmp_path_factory, monkeypatch):
    """A table of the cal bench's own for these records, (replica + 1) / 2 capped at 15, so that the
    figures do not follow the table that the model sets in the RTL."""
    rows = "\n".join(f"      5'd{replica}: mapped = 4'd{min((replica + 1) // 2, 15)};" for replica in range(32))
    path = tmp_path_factory.mktemp("table") / "table.sv"
    path.write_text(f"module m;\n  always_comb begin\n    case (kept)\n{rows}\n    endcase\n  end\nendmodule\n")
    monkeypatch.setattr(measure, "CAL_TABLE", path)


def logic_record(trials=5, missing=None, done=True, enable=5e-6, replica=14, codes=(7, 7), before=0, high=1.2,
                 stop=9e-6, step_pins=None):
    """The cal bench's logic record: the search from 300 ns, trial n releasing dischg at 540 ns + 860 ns n
    and striking 640 ns later, cal_done one cycle after the last strobe, and the arrays' gates."""
    time = np.arange(0, stop + LOGIC_STEP / 2, LOGIC_STEP)

    def level(moments, rising_first=True):
        """A logic level with 1 ns edges at the given moments, low before the first if rising_first."""
        value = np.zeros_like(time) if rising_first else np.full_like(time, high)
        for index, moment in enumerate(moments):
            rising = (index % 2 == 0) == rising_first
            ramp = np.clip((time - moment) / 1e-9, 0, 1)
            value = value + (ramp if rising else -ramp) * high
        return value

    releases = [540e-9 + 860e-9 * n for n in range(trials)]
    strobes = [moment + 640e-9 for moment in releases]
    if missing == "strobe":
        strobes.pop(2)
    if missing == "trial":
        releases.pop(2)
        strobes.pop(2)
    dischg = level(sorted([moment for moment in releases] + [moment + 680e-9 for moment in releases]), rising_first=False)
    strobe = level(sorted(strobes + [moment + CLOCK for moment in strobes]))
    finish = releases[-1] + 680e-9 if trials else 0
    columns = {"vdd": np.full_like(time, high), "cal_start": level([300e-9, 380e-9]),
               "cal_done": level([finish] if done else []), "cal_en": level([enable] if enable else []),
               "pin3": level([step_pins] if step_pins else []), "dischg": dischg, "strobe": strobe}
    for bit in range(5):
        columns[f"r{bit}"] = np.full_like(time, high * ((replica >> bit) & 1))
    switch = enable or step_pins or stop
    for array, code in zip(("first", "last"), codes):
        for bit in range(4):
            on_before, on_after = (before >> bit) & 1, (code >> bit) & 1
            columns[f"{array}{bit}"] = np.where(time < switch + 2e-9, high * (1 - on_before), high * (1 - on_after))
    return time, columns


def write_cal(folder, logic=None, height=0.05, constant=100e-9, edge=5e-6, stop=9e-6):
    """The records of a run whose logic is logic_record's, and whose outputs depart at the first sample
    after the edge (5.002 us, 1.5 ns after cal_en crosses half the supply) by height, decaying with
    constant, on outp and by a third of it on outn."""
    time, columns = logic or logic_record(stop=stop)
    np.savetxt(folder / "cal_logic.txt", np.column_stack([part for name in measure.CAL_LOGIC for part in (time, columns[name])]))
    uniform = np.arange(0, stop + 1e-9, 2e-9)
    source = 2 * tones(uniform)
    response = lambda frequency: lowpass_gain(frequency, 0.98, 2.1e6, 0.6)
    output = 2 * tones(uniform, response, delay=30e-9)
    departs = edge + 2e-9
    departure = np.where(uniform >= departs - 1e-12, height * np.exp(-(uniform - departs) / constant), 0)
    outp, outn = 0.54 + output / 2 + departure, 0.54 - output / 2 + departure / 3
    header = np.where(uniform > 4.6e-6, -0.7e-9, -40e-6)
    np.savetxt(folder / "cal_tones.txt", np.column_stack([part for vector in (source, outp, outn, header) for part in (uniform, vector)]))


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("*"))}


def test_cal_figures_from_a_synthetic_record(tmp_path):
    write_cal(tmp_path)
    found = figures(measure.cal_figures(tmp_path))
    assert found["trials"] == 5 and found["done"] == 1
    assert found["charge_ns_min"] == pytest.approx(640, abs=0.01)
    assert found["charge_ns_max"] == pytest.approx(640, abs=0.01)
    assert found["cal_time_us"] == pytest.approx((540e-9 + 860e-9 * 4 + 680e-9 - 300e-9) * 1e6, abs=1e-3)
    assert found["replica_code"] == 14 and found["code_first"] == 7 and found["code_last"] == 7
    assert found["code_agrees"] == 1
    assert found["f0_hz"] == pytest.approx(2.1e6, rel=1e-4) and found["q"] == pytest.approx(0.6, rel=1e-4)
    assert found["passband_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert found["replica_ua"] == pytest.approx(0.0007, rel=1e-6)
    assert found["kick_mv"] == pytest.approx(50, rel=1e-4)
    assert found["settle_us"] == pytest.approx(0.0015 + 0.1 * math.log(50), abs=1e-3)


def test_cal_figures_take_the_worse_pin(tmp_path):
    write_cal(tmp_path, height=-0.03, constant=150e-9)
    found = figures(measure.cal_figures(tmp_path))
    assert found["kick_mv"] == pytest.approx(30, rel=1e-4)
    assert found["settle_us"] == pytest.approx(0.0015 + 0.15 * math.log(30), abs=1e-3)


def test_charges_of_unequal_trials_in_both_orders(tmp_path):
    for shift in (3e-9, -3e-9):
        time, columns = logic_record()
        late = (time > 1.4e-6 + 640e-9 - 5e-9) & (time < 1.4e-6 + 640e-9 + CLOCK + 5e-9)
        # the second trial's strobe moved by shift
        columns["strobe"][late] = np.interp(time[late] - shift, time, columns["strobe"])
        write_cal(tmp_path, logic=(time, columns))
        found = figures(measure.cal_figures(tmp_path))
        assert found["trials"] == 5
        assert found["charge_ns_min"] == pytest.approx(640 + min(shift, 0) * 1e9, abs=0.01)
        assert found["charge_ns_max"] == pytest.approx(640 + max(shift, 0) * 1e9, abs=0.01)


@pytest.mark.parametrize("missing", ["strobe", "trial"])
def test_a_missing_trial_fails_the_trial_row(tmp_path, missing):
    write_cal(tmp_path, logic=logic_record(missing=missing))
    found = figures(measure.cal_figures(tmp_path))
    assert found["trials"] == 4


def test_a_search_that_never_ends(tmp_path):
    write_cal(tmp_path, logic=logic_record(done=False))
    found = figures(measure.cal_figures(tmp_path))
    assert found["done"] == 0 and "cal_time_us" not in found
    assert found["trials"] == 5


def test_no_trial_gives_no_charge(tmp_path):
    write_cal(tmp_path, logic=logic_record(trials=0, done=False))
    found = figures(measure.cal_figures(tmp_path))
    assert found["trials"] == 0 and found["done"] == 0
    assert "charge_ns_min" not in found and "charge_ns_max" not in found


@pytest.mark.parametrize("codes", [(8, 7), (7, 8), (8, 8)])
def test_code_against_the_table(tmp_path, codes):
    write_cal(tmp_path, logic=logic_record(codes=codes))
    found = figures(measure.cal_figures(tmp_path))
    assert (found["code_first"], found["code_last"]) == codes
    assert found["code_agrees"] == 0


def test_code_at_another_replica_code(tmp_path):
    write_cal(tmp_path, logic=logic_record(replica=5, codes=(3, 3)))
    found = figures(measure.cal_figures(tmp_path))
    assert found["replica_code"] == 5 and found["code_agrees"] == 1


@pytest.mark.parametrize("case", ["missing_logic", "missing_tones", "garbled", "short", "enable_early", "no_enable",
                                  "code_before", "between_levels"])
def test_a_missing_or_garbled_cal_record_fails(tmp_path, case):
    if case == "enable_early":
        write_cal(tmp_path, logic=logic_record(enable=4e-6), edge=4e-6)
    elif case == "no_enable":
        write_cal(tmp_path, logic=logic_record(enable=None, step_pins=None))
    elif case == "code_before":
        write_cal(tmp_path, logic=logic_record(before=7))
    elif case == "between_levels":
        time, columns = logic_record()
        columns["r2"][:] = 0.6
        write_cal(tmp_path, logic=(time, columns))
    else:
        write_cal(tmp_path)
    if case == "missing_logic":
        (tmp_path / "cal_logic.txt").unlink()
    if case == "missing_tones":
        (tmp_path / "cal_tones.txt").unlink()
    if case == "garbled":
        (tmp_path / "cal_logic.txt").write_text("0 1.2 0 x\n")
    if case == "short":
        lines = (tmp_path / "cal_tones.txt").read_text().splitlines()
        (tmp_path / "cal_tones.txt").write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(MeasureError):
        measure.cal_figures(tmp_path)


def test_code_step_figures(tmp_path):
    logic = logic_record(trials=0, done=False, enable=None, step_pins=5e-6, codes=(15, 15))
    write_cal(tmp_path, logic=logic, height=0.2, constant=250e-9)
    found = figures(measure.code_step_figures(tmp_path))
    assert found["kick_mv"] == pytest.approx(200, rel=1e-3)
    assert found["settle_us"] == pytest.approx(0.0015 + 0.25 * math.log(200), abs=1e-3)
    with pytest.raises(MeasureError):
        measure.cal_figures(tmp_path)
    write_cal(tmp_path)
    with pytest.raises(MeasureError):
        measure.code_step_figures(tmp_path)


def test_a_missing_table_fails(tmp_path, monkeypatch):
    write_cal(tmp_path)
    monkeypatch.setattr(measure, "CAL_TABLE", tmp_path / "absent.sv")
    with pytest.raises(MeasureError):
        measure.cal_figures(tmp_path)
