import math

import numpy as np
import pytest

import khafil_model as km
from benches.model import blocks, compare, fitting, netlist, predict, replica
from benches.model.netlist import BenchError


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, which would pass any noise density or capacitance."""
    return pytest.approx(expected, rel=rel, abs=abs)


R = 15.9e3
C = 5e-12


def flat(gain):
    return km.Rational(np.zeros(0, dtype=complex), np.zeros(0, dtype=complex), complex(gain))


def biquad(gain=1e9, rq=R / math.sqrt(2), rlift=1e30, k3=0j, noise=0.0):
    """Tow-Thomas with equal R and C: f0 = 1 / (2 pi R C) and Q = RQ / R."""
    passives = km.Passives(rin=R, r2=R, r3=R, rq=rq, rlift1=rlift, rlift2=rlift, c_ground1=0.0, c_ground2=0.0)
    trim = {7: km.Trim(C, 0.0, 0.0)}
    ota = km.Ota(flat(gain), 0.0, noise, 0.0, k3)
    return km.Filter(passives, trim, dict(trim), ota, ota)


# the biquad

def test_ideal_butterworth_corner_and_gain():
    model = biquad()
    f0 = 1 / (2 * math.pi * R * C)
    assert model.f3db(7) == approx(f0, rel=1e-6)
    assert abs(model.response(1.0, 7)[0]) == approx(1.0, rel=1e-6)
    at_f0 = model.response(f0, 7)[0]
    assert abs(at_f0) == approx(1 / math.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(at_f0)) == approx(-90, abs=1e-3)
    assert abs(model.response(10 * f0, 7)[0]) == approx(0.01, rel=0.01)


def test_q_follows_rq():
    model = biquad(rq=2 * R)
    f0 = 1 / (2 * math.pi * R * C)
    assert abs(model.response(f0, 7)[0]) == approx(2.0, rel=1e-6)


def test_finite_gain_at_dc():
    # vg = -o / A at both OTAs: H(0) = Gin / (G3 + GQ / A + (Gin + G3 + GQ) / A^2) with no lift
    gain = 100.0
    model = biquad(gain=gain)
    g, gq = 1 / R, math.sqrt(2) / R
    expected = g / (g + gq / gain + (2 * g + gq) / gain ** 2)
    assert model.response(1e-3, 7)[0].real == approx(expected, rel=1e-6)


def test_finite_gain_raises_the_corner_when_it_lags():
    # A nearly a negative real number at the corner (-40 dB/decade) acts as a negative conductance
    f0 = 1 / (2 * math.pi * R * C)

    class Steep:
        def __call__(self, frequency):
            return -55 * (f0 / np.asarray(frequency, dtype=float)) ** 2 + 0j
    model = biquad()
    model.ota1 = model.ota2 = km.Ota(Steep(), 0.0, 0.0, 0.0)
    assert model.f3db(7) > 1.02 * f0


def test_gain_term_of_a_lagging_gain():
    # Raised corner: positive term, the same as the f-3dB against the ideal filter's. Halving the
    # gain doubles a small term.
    f0 = 1 / (2 * math.pi * R * C)

    class Steep:
        def __init__(self, scale):
            self.scale = scale

        def __call__(self, frequency):
            return -self.scale * (f0 / np.asarray(frequency, dtype=float)) ** 2 + 0j
    model = biquad()
    model.ota1 = model.ota2 = km.Ota(Steep(500), 0.0, 0.0, 0.0)
    term = model.gain_term_pct(7)
    assert term == approx((model.f3db(7) / f0 - 1) * 100, rel=1e-4)
    assert 0.05 < term < 1
    model.ota1 = model.ota2 = km.Ota(Steep(250), 0.0, 0.0, 0.0)
    assert model.gain_term_pct(7) == approx(2 * term, rel=0.05)


def test_gain_term_vanishes_for_an_ideal_ota():
    assert abs(biquad(gain=1e9).gain_term_pct(7)) < 1e-5


# noise

def test_noise_gains_at_low_frequency():
    # resistors into vg1 reach the output with R3, those into vg2 with R2 R3 / RQ; OTA1's input
    # noise with R3 times the conductance at vg1, OTA2's with (1 + R2 / Rlift2) R3 / RQ
    rlift = 4 * R
    passives_model = biquad(rlift=rlift)
    p = passives_model.passives
    four_kt = 4 * km.BOLTZMANN * 300.15
    g1 = 1 / p.rin + 1 / p.r3 + 1 / p.rq + 1 / p.rlift1
    g2 = 1 / p.r2 + 1 / p.rlift2
    expected = 2 * four_kt * (g1 * p.r3 ** 2 + g2 * (p.r2 * p.r3 / p.rq) ** 2)
    assert passives_model.noise_density(1.0, 7)[0] == approx(expected, rel=1e-6)

    white = 1e-16
    model = biquad(rlift=rlift, noise=white)
    otas = model.noise_density(1.0, 7)[0] - expected
    gain1 = p.r3 * g1
    gain2 = (1 + p.r2 / p.rlift2) * p.r3 / p.rq
    assert otas == approx(white * (gain1 ** 2 + gain2 ** 2), rel=1e-6)


def test_noise_integral_of_a_white_density():
    model = biquad()
    model.noise_density = lambda frequency, code: np.full(np.shape(frequency), 4e-16)
    assert model.noise_rms(7, low=1e3, high=4e6) == approx(math.sqrt(4e-16 * (4e6 - 1e3)), rel=1e-9)


def test_record_noise_has_the_density_asked_for():
    model = biquad()
    density = 1e-15
    model.noise_density = lambda frequency, code: np.full(np.shape(frequency), density)
    time, signal, frequency = km.record(model, 0.0, 7)
    rate = 1 / (time[1] - time[0])
    # one-sided density to the Nyquist frequency
    assert np.var(signal) == approx(density * rate / 2, rel=0.03)
    assert km.sndr_db(signal + 0.1 * np.cos(2 * np.pi * frequency * time), rate, frequency) == approx(
        10 * math.log10(0.005 / (density * (4e6 - 1e3))), abs=0.2)


def test_fit_noise_recovers_white_and_corner():
    frequency = np.geomspace(1e3, 1e7, 50)
    white, corner = fitting.fit_noise(frequency, 6.8e-17 * (1 + 2.2e5 / frequency))
    assert white == approx(6.8e-17, rel=1e-9)
    assert corner == approx(2.2e5, rel=1e-9)
    with pytest.raises(BenchError):
        fitting.fit_noise(frequency, -np.ones_like(frequency))


# HD3

def test_third_order_term_from_a_pure_cubic():
    gain, k3, fundamental = 1000.0, -0.37 + 0.05j, 400e3
    time = np.arange(4 * 1000) * 2.5e-9 + 1.3e-6
    phasor, harmonic = 0.4 * np.exp(0.7j), 0.01 * np.exp(-0.4j)
    output = np.real(phasor * np.exp(2j * np.pi * fundamental * time) + harmonic * np.exp(6j * np.pi * fundamental * time))
    cube = np.real(k3 * phasor ** 3 / 4 * np.exp(6j * np.pi * fundamental * time)) + np.real(
        3 * k3 * abs(phasor) ** 2 * phasor / 4 * np.exp(2j * np.pi * fundamental * time))
    ground = -output / gain + cube
    outputs = fitting.harmonic_phasors(time, output, fundamental, periods=2, orders=(1, 3))
    grounds = fitting.harmonic_phasors(time, ground, fundamental, periods=2, orders=(3,))
    assert outputs[1] == approx(phasor, rel=1e-9)
    assert outputs[3] == approx(harmonic, rel=1e-9)
    assert fitting.third_order(outputs[1], outputs[3], grounds[3], gain) == approx(k3, rel=1e-9)


def test_hd3_rises_40_db_a_decade_of_amplitude():
    model = biquad(gain=1e4, k3=0.5)
    low = model.hd3_db(0.1, 400e3, 7)
    assert model.hd3_db(0.2, 400e3, 7) - low == approx(20 * math.log10(4), abs=1e-6)
    # with ideal OTAs the error voltage at each input reaches the output by its noise gain
    ideal = biquad(gain=1e9, k3=0.5)
    third, fundamental = ideal.harmonic3(0.4, 1e3, 7)
    assert abs(fundamental) == approx(0.4, rel=1e-4)
    # OTA2's noise gain at low frequency is R3 / RQ, with no lift
    assert abs(third) == approx(0.5 * 0.4 ** 3 / 4 * math.sqrt(2), rel=0.01)


def test_hd3_of_the_first_ota_alone():
    # at low frequency o1 = -j w R2 C2 out, and OTA1's input error reaches the output with R3 times
    # the conductance at vg1 (2 / R + 1 / RQ with no lift)
    model = biquad()
    model.ota1 = km.Ota(flat(1e9), 0.0, 0.0, 0.0, 0.5)
    frequency = 20e3
    third, fundamental = model.harmonic3(0.4, frequency, 7)
    first = 2 * math.pi * frequency * R * C * abs(fundamental)
    assert abs(third) == approx(0.5 * first ** 3 / 4 * (2 + math.sqrt(2)), rel=0.01)


# fits and readers

def test_rational_fit_of_a_two_pole_amplifier():
    frequency = np.geomspace(1e3, 1e9, 241)

    def amplifier(f):
        return 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 30e6))
    fitted = fitting.fit_rational(frequency, amplifier(frequency))
    between = np.geomspace(1.5e3, 0.9e9, 37)
    assert np.max(np.abs(fitted(between) / amplifier(between) - 1)) < 1e-4


def test_trim_from_admittance():
    frequency, capacitance, resistance, ground = 2e6, 5.3e-12, 70.0, 4.9e-14
    jwc = 2j * np.pi * frequency * capacitance
    through = jwc / (1 + jwc * resistance)
    trim = fitting.trim_from_admittance(frequency, through + 2j * np.pi * frequency * ground, through)
    assert trim.c_through == approx(capacitance, rel=1e-9)
    assert trim.r_switch == approx(resistance, rel=1e-6)
    assert trim.c_ground == approx(ground, rel=1e-6)
    with pytest.raises(BenchError):
        fitting.trim_from_admittance(frequency, -through, -through)


def test_crossing_of_a_one_pole_response():
    frequency = np.geomspace(1e3, 1e8, 501)
    magnitude = 1 / np.sqrt(1 + (frequency / 2e6) ** 2)
    assert compare.crossing(frequency, magnitude, 1 / math.sqrt(2)) == approx(2e6, rel=1e-4)
    with pytest.raises(BenchError):
        compare.crossing(frequency, magnitude, 1e-9)
    with pytest.raises(BenchError):
        compare.crossing(frequency, -magnitude, 0.5)


def test_sndr_needs_a_coherent_record():
    time = np.arange(2 ** 12) / 16.384e6
    with pytest.raises(km.ModelError):
        km.sndr_db(np.cos(2 * np.pi * 400.1e3 * time), 16.384e6, 400.1e3)


def test_description_round_trip():
    model = biquad(gain=1e4, k3=0.2 - 0.1j, noise=1e-16)
    again = km.from_description(km.describe(model, {}))
    assert again.f3db(7) == approx(model.f3db(7), rel=1e-12)
    with pytest.raises(km.ModelError):
        km.from_description({"passives": {}})


def test_worst_error_in_both_orders():
    assert compare.worst([-2.0, 1.0]) == -2.0
    assert compare.worst([1.0, -2.0]) == -2.0
    assert compare.worst([0.5, 2.5, -1.0]) == 2.5
    with pytest.raises(BenchError):
        compare.worst([])


def test_trim_file_must_be_whole(tmp_path):
    path = tmp_path / "trims.txt"
    with pytest.raises(BenchError):
        fitting.read_trims(path)
    lines = [f"trim {code} {number} {port} 1e-9 6.3e-05" for code in range(16) for number in (1, 2) for port in "go"]
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError):
        fitting.read_trims(path)
    path.write_text("\n".join(lines + ["trim 3 1 g 1e-9"]) + "\n")
    with pytest.raises(BenchError):
        fitting.read_trims(path)
    path.write_text("\n".join(lines) + "\n")
    trims = fitting.read_trims(path)
    assert sorted(trims[2]) == list(range(16))


def test_printed_values_each_once():
    assert netlist.printed_values("r_0 = 1.5e4\nother = 2\n", ["r_0"]) == {"r_0": 1.5e4}
    with pytest.raises(BenchError):
        netlist.printed_values("r_0 = 1.5e4\nr_0 = 1.6e4\n", ["r_0"])
    with pytest.raises(BenchError):
        netlist.printed_values("r_1 = 1.5e4\n", ["r_0"])


def test_values_with_scale():
    assert netlist.value("20f") == approx(20e-15)
    assert netlist.value("1.5meg") == approx(1.5e6)
    assert netlist.value("200") == 200.0
    with pytest.raises(BenchError):
        netlist.value("twenty")


def test_blocks_are_cut_from_the_filter(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss\n.ends khafil_core\n")
    written = {}
    monkeypatch.setattr(blocks, "spice_run", lambda folder, name, text: written.setdefault(name, text))
    run = blocks.Blocks(tmp_path, "header.spice", str(cells), 1.2)
    levels = {1: 0.62, 2: 0.62}
    run.block(2, levels, "ac")
    deck = written["ota2_ac"].splitlines()
    # the lossless integrator with its own core, trim arrays and loads, OTA1's output driven
    assert any(line.startswith("xcore2 vg2p_core vg2n_core outp outn") for line in deck)
    assert not any(line.startswith("xcore1") for line in deck)
    assert sum(line.startswith(("xc2p", "xc2n")) for line in deck) == 2
    assert any(line.startswith("vdrive_o1p o1p 0") and "ac 0.5 0" in line for line in deck)
    assert any(line.startswith("vdrive_o1n o1n 0") and "ac 0.5 180" in line for line in deck)
    assert any(line.startswith("vhold_vg1n vg1n 0 0.62") for line in deck)
    # the network whole, with the first integrator's nodes and the input held
    assert "xrnet inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd 0 khafil_rnet" in deck
    assert any(line.startswith("vhold_inp inp_source 0 0.54") for line in deck)
    assert any(line.startswith("radcp outp") for line in deck) and any(line.startswith("cadcp adcp") for line in deck)
    run.block(1, levels, "noise")
    deck = written["ota1_noise"].splitlines()
    assert any(line.startswith("rsourcep inp_source inp 200") for line in deck)
    assert any(line.startswith("vhold_p vg1p vg1p_hold") for line in deck)


def test_network_is_found_in_the_filter():
    name, ports = netlist.Netlist().network()
    assert name == "xrnet"
    assert ports["vg1n"] == "vg1n" and ports["o1p"] == "o1p" and ports["vss"] == "vss"


NETWORK_CELL = ".subckt khafil_rnet inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd vss\n.ends khafil_rnet\n"


def network_log(twin_rq=10.75e3):
    values = {"rin": 15.83e3, "r2": 15.83e3, "r3": 15.83e3, "rq": 10.75e3, "rlift1": 33.0e3, "rlift2": 114.6e3}
    lines = [f"r_{role} = {value:e}" for role, value in values.items()]
    lines += [f"t_{role} = {twin_rq if role == 'rq' else value:e}" for role, value in values.items()]
    lines += [f"c_{index} = {(index + 1) * 1e-14:e}" for index in range(4)]
    return "\n".join(lines) + "\n"


def test_passives_from_the_network_as_handed_over(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETWORK_CELL)
    written = {}

    def fake(folder, name, text):
        written[name] = text
        return network_log()

    monkeypatch.setattr(blocks, "spice_run", fake)
    passives = blocks.Blocks(tmp_path, "header.spice", str(cells), 1.2).passives()
    deck = written["passives"].splitlines()
    assert "xrnet inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd 0 khafil_rnet" in deck
    # each resistor from the current at its far port while its virtual ground alone is raised
    raised = deck.index("alter v_vg1n dc = 0.1")
    assert deck[raised + 1] == "op" and "let r_rin = 0.1/i(v_inp)" in deck[raised:deck.index("alter v_vg1n dc = 0")]
    assert "let t_rq = 0.1/i(v_o1n)" in deck[deck.index("alter v_vg1p dc = 0.1"):]
    assert "let r_r2 = 0.1/i(v_o1p)" in deck[deck.index("alter v_vg2n dc = 0.1"):deck.index("alter v_vg2n dc = 0")]
    # Rin with the 200 Ohm source, each virtual ground's capacitance with its estimated wire load
    assert passives.rin == approx(15.83e3 + 200) and passives.rq == approx(10.75e3) and passives.rlift2 == approx(114.6e3)
    assert passives.c_ground1 == approx(1e-14 + 20e-15) and passives.c_ground2 == approx(3e-14 + 20e-15)


def test_passives_refuse_twins_that_differ(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETWORK_CELL)
    monkeypatch.setattr(blocks, "spice_run", lambda folder, name, text: network_log(twin_rq=11.0e3))
    with pytest.raises(BenchError, match="rq"):
        blocks.Blocks(tmp_path, "header.spice", str(cells), 1.2).passives()


def test_passives_need_the_network_among_the_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss\n.ends khafil_core\n")
    with pytest.raises(BenchError, match="holds no khafil_rnet"):
        blocks.Blocks(tmp_path, "header.spice", str(cells), 1.2).passives()


# R*C scaling

def test_scaled_resistors_move_the_corner_as_one_over_r():
    model = biquad()
    f0 = 1 / (2 * math.pi * R * C)
    scales = np.array([0.8, 1.0, 1.25])
    assert model.f3db_scaled(7, scales) == approx(f0 / scales, rel=1e-7)
    assert model.f3db_scaled(7, [1.25])[0] != approx(f0 / 0.8, rel=1e-3)


def test_codes_between_fitted_ones_blend_the_gains():
    ota = {code: km.Ota(flat(gain), 1e-15, 0.0, 0.0) for code, gain in ((3, 100.0), (7, 200.0))}
    fitted = blocks.Fitted(biquad().passives, {1: {}, 2: {}}, {1: ota, 2: ota}, None, {})
    prediction = predict.Prediction(fitted, 27.0)
    assert prediction.ota(1, 4).gain(1e6) == approx(125.0)
    assert prediction.ota(2, 6).gain(1e6) == approx(175.0)
    assert prediction.ota(1, 7) is ota[7]
    with pytest.raises(km.ModelError):
        prediction.ota(1, 9)


# the replica's record

def write_charge(path, tau=600e-9, final=1.19, tap=0.77, release=20e-9, stop=1.3e-6, missing=False):
    time = np.linspace(0, stop, 2601)
    node = np.where(time > release, final * (1 - np.exp(-(time - release) / tau)), 0.0)
    dischg = np.clip(1.2 * (release - time) / 1e-9 + 0.6, 0, 1.2)
    columns = [time, node, time, np.full_like(time, tap)] + ([] if missing else [time, dischg])
    np.savetxt(path, np.column_stack(columns))


def test_replica_crossings_of_a_known_charge(tmp_path):
    path = tmp_path / "replica_c0.txt"
    write_charge(path)
    times, tap, tau, final = replica.crossings(path, 1.2)
    for offset, at in zip(replica.OFFSETS, times):
        assert at == approx(-600e-9 * math.log(1 - (0.77 + offset) / 1.19), rel=1e-4)
    assert tap == approx(0.77)
    assert tau == approx(600e-9, rel=1e-3)
    assert final == approx(1.19, rel=1e-3)


def test_replica_record_that_is_missing_or_short_fails(tmp_path):
    with pytest.raises(BenchError):
        replica.crossings(tmp_path / "replica_c0.txt", 1.2)
    write_charge(tmp_path / "replica_c0.txt", missing=True)
    with pytest.raises(BenchError):
        replica.crossings(tmp_path / "replica_c0.txt", 1.2)
    write_charge(tmp_path / "replica_c0.txt", stop=0.6e-6)
    with pytest.raises(BenchError):
        replica.crossings(tmp_path / "replica_c0.txt", 1.2)
    for code in range(31):
        write_charge(tmp_path / f"replica_c{code}.txt", tau=(500 + 5 * code) * 1e-9)
    with pytest.raises(BenchError):
        replica.read_replica(tmp_path, 1.2)


def write_strobe(path, delay, release=20e-9, stop=1.3e-6):
    """dischg falling at release, and hold rising delay after the strobe, 640 ns after release."""
    time = np.linspace(0, stop, 13001)
    dischg = np.clip(1.2 * (release - time) / 1e-9 + 0.6, 0, 1.2)
    hold = np.clip(1.2 * (time - (release + 640e-9 + delay)) / 0.2e-9 + 0.6, 0, 1.2)
    np.savetxt(path, np.column_stack([time, dischg, time, hold]))


@pytest.mark.parametrize("delay", [3e-9, 7e-9])
def test_replica_sampling_instant(tmp_path, delay):
    path = tmp_path / "replica_strobe.txt"
    write_strobe(path, delay)
    assert replica.sampling(path, 1.2) == approx(640e-9 + delay, rel=1e-4)


def test_replica_sampling_outside_the_strobe_fails(tmp_path):
    path = tmp_path / "replica_strobe.txt"
    with pytest.raises(BenchError):
        replica.sampling(path, 1.2)
    write_strobe(path, 45e-9)
    with pytest.raises(BenchError):
        replica.sampling(path, 1.2)
    write_strobe(path, 5e-9, stop=0.6e-6)
    with pytest.raises(BenchError):
        replica.sampling(path, 1.2)


def test_replica_deck_drives_every_port():
    ports = "en dischg strobe r0 r1 r2 r3 r4 comp vdd vss".split()
    deck = replica.deck(["* title"], ports).splitlines()
    assert "xcal en dischg strobe r0 r1 r2 r3 r4 comp vdd 0 khafil_cal" in deck
    assert any(line.startswith("rdischg dischg_source dischg 1k") for line in deck)
    assert any(line.startswith("vr3 r3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}") for line in deck)
    with pytest.raises(BenchError):
        replica.deck(["* title"], ports + ["hold"])
    with pytest.raises(BenchError):
        replica.deck(["* title"], [port for port in ports if port != "strobe"])


# the calibration

UNIT = 0.156e-12
FIXED = 3.73e-12
TAP = 0.649
VDD = 1.2


def ideal_corner(unit=UNIT, offsets=np.linspace(-10e-3, 10e-3, 41)):
    """A filter with ideal OTAs and trim C = FIXED + code * unit, and a replica of the same
    capacitors with a half-step unit, whose decision falls where the filter's continuous code is a
    whole or half code: every replica code's node reaches the tap after 640 ns when the filter at
    half its code lies exactly at 2 MHz."""
    trims = {code: km.Trim(FIXED + code * unit, 0.0, 0.0) for code in range(16)}
    model = biquad()
    model.trim1, model.trim2 = trims, dict(trims)
    needed = 1 / (2 * math.pi * R * 2e6)
    level = -np.log(1 - (TAP * VDD + offsets) / VDD)
    resistance = km.calibration.CHARGE_TIME / (-math.log(1 - TAP) * needed)
    times = np.array([resistance * (FIXED + replica_code * unit / 2) * level for replica_code in range(32)])
    return model, km.Replica(offsets, times, TAP * VDD)


def ideal_sweep(terms=km.Terms(), offset=None):
    """Every code's f-3dB and the replica's decisions, over die scales from a continuous code of
    14.4 down to 0.6."""
    model, decision = ideal_corner()
    needed = 1 / (2 * math.pi * R * 2e6)
    scales = np.linspace(needed / (FIXED + 14.4 * UNIT), needed / (FIXED + 0.6 * UNIT), 471)
    f3db = np.array([model.f3db_scaled(code, scales) for code in range(16)])
    if offset is None:
        low, high = km.calibration.decisions(decision, scales, terms)
    else:
        low = high = decision.search(scales, offset)
    return f3db, low, high


def test_search_keeps_the_largest_code_whose_node_reaches_the_tap():
    _, decision = ideal_corner()
    scales = np.array([0.8, 0.95, 1.0, 1.1, 1.24])
    codes = decision.search(scales)
    for scale, code in zip(scales, codes):
        reached = [replica_code for replica_code in range(32)
                   if scale * decision.time(replica_code) <= km.calibration.CHARGE_TIME]
        assert code == max(reached, default=0)
    # slow replicas keep low codes; an offset or a fast clock shortens what reaches the tap
    assert list(codes) == sorted(codes, reverse=True)
    assert np.all(decision.search(scales, 5e-3) <= codes) and np.any(decision.search(scales, 5e-3) < codes)
    assert np.all(decision.search(scales, -5e-3) >= codes) and np.any(decision.search(scales, -5e-3) > codes)
    assert np.all(decision.search(scales, clock=0.01) <= codes)
    with pytest.raises(km.ModelError):
        decision.time(3, 20e-3)


def test_ideal_otas_without_offset_err_by_half_the_largest_step():
    f3db, low, high = ideal_sweep()
    table = km.calibration.best_table([(f3db, low, high)])
    reached = range(low.min(), high.max() + 1)
    assert [table[replica_code] for replica_code in reached] == [(replica_code + 1) // 2 for replica_code in reached]
    errors, _ = km.calibration.worst_at_points(f3db, low, high, table)
    value, _ = km.calibration.worst(errors)
    lowest = table[low.min()]
    half_step = 50 * UNIT / (FIXED + lowest * UNIT)
    assert 0.95 * half_step < value <= half_step * (1 + 1e-6)


def test_offset_moves_the_error_its_own_way():
    f3db, low, high = ideal_sweep()
    table = km.calibration.best_table([(f3db, low, high)])
    centre, _ = km.calibration.worst_at_points(f3db, low, high, table)
    # a positive offset keeps lower codes, so smaller capacitors and a higher f-3dB
    raised, _ = km.calibration.worst_at_points(*ideal_sweep(offset=5e-3), table)
    lowered, _ = km.calibration.worst_at_points(*ideal_sweep(offset=-5e-3), table)
    assert np.all(raised >= centre - 1e-9) and raised.max() > centre.max() + 0.5
    assert np.all(lowered <= centre + 1e-9) and lowered.min() < centre.min() - 0.5


def test_offset_band_off_centre_moves_both_ends_its_way():
    _, nominal, _ = ideal_sweep()
    _, low, high = ideal_sweep(km.Terms(1e-3, offset_centre=3e-3))
    _, low_plain, high_plain = ideal_sweep(km.Terms(1e-3))
    # a band of positive offsets keeps lower codes at both of its ends
    assert np.all(high <= high_plain) and np.any(high < high_plain)
    assert np.all(low <= low_plain) and np.all(high <= nominal)


def test_terms_widen_the_decisions_both_ways():
    _, nominal, _ = ideal_sweep()
    _, low, high = ideal_sweep(km.Terms(2e-3, 0.003, 100e-6))
    assert np.all(low <= nominal) and np.all(high >= nominal)
    assert np.any(low < nominal) and np.any(high > nominal)
    f3db, _, _ = ideal_sweep()
    table = km.calibration.best_table([(f3db, nominal, nominal)])
    plain, _ = km.calibration.worst(km.calibration.worst_at_points(f3db, nominal, nominal, table)[0])
    wide, _ = km.calibration.worst(km.calibration.worst_at_points(f3db, low, high, table)[0])
    assert abs(wide) > abs(plain)


def test_worst_over_the_reached_codes_in_both_orders():
    f3db = np.full((16, 2), 2e6)
    f3db[3] = [2.06e6, 1.99e6]
    f3db[4] = [1.97e6, 2.05e6]
    table = [3] * 16 + [4] * 16
    values, codes = km.calibration.worst_at_points(f3db, np.array([15, 15]), np.array([16, 16]), table)
    assert values == approx([3.0, 2.5]) and list(codes) == [15, 16]
    with pytest.raises(km.ModelError):
        km.calibration.worst_at_points(f3db, np.array([16]), np.array([15]), table)
    assert km.calibration.worst([-2.0, 1.0]) == (-2.0, 0)
    assert km.calibration.worst([1.0, -2.0]) == (-2.0, 1)
    with pytest.raises(km.ModelError):
        km.calibration.worst([])
