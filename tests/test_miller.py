import math
import re
import shutil
from pathlib import Path

import pytest

from benches import probe, run
from benches.miller import run as miller

ROOT = Path(__file__).resolve().parent.parent

FLAT = (ROOT / "tests" / "cases" / "flat_core.sp").read_text()
LEAVES = run.spice("khafil_bias") + run.spice("khafil_trim")
LOOP = run.deck("loop", "/run/header.spice", "/run/cells.spice", "")


def elements(text, name):
    return {line.split()[0]: line.split()[1:] for line in probe.subcircuit(text, name)[1] if line.strip() and not line.startswith("*")}


# the loop deck cut to its differential runs

def test_differential_deck_keeps_the_differential_runs_only():
    cut = miller.differential_only(LOOP)
    assert re.findall(r"(?m)^\s*wrdata (\S+)", cut) == [f"loop_c{{$code}}_ota{ota}_dm_{kind}.txt" for ota in (1, 2) for kind in "vi"]
    assert len(re.findall(r"(?m)^\s*ac ", cut)) == 4
    assert not re.search(r"(?m)^\s*alter [vi]probe\dc ", cut)
    assert "foreach code 0 15" in cut
    head = LOOP[:LOOP.index(".control")]
    assert cut.startswith(head)


@pytest.mark.parametrize("change", [("common mode", "cm loop"), ("ota2_dm_i", "ota2_dm_x"), (".control", "* control")])
def test_differential_deck_refuses_another_loop_deck(change):
    with pytest.raises(ValueError):
        miller.differential_only(LOOP.replace(*change))


def test_differential_deck_refuses_an_empty_deck():
    with pytest.raises(ValueError):
        miller.differential_only("* empty\n")


# the Miller core in place of khafil_core

def test_miller_ota_keeps_khafil_devices_and_replaces_the_compensation():
    khafil = elements(run.spice("khafil_ota"), "khafil_ota")
    ota = elements((ROOT / "benches" / "miller" / "khafil_ota_miller.sp").read_text(), "khafil_ota_miller")
    devices = [name for name in khafil if name.startswith("xm")]
    assert len(devices) == 11 and all(ota[name] == khafil[name] for name in devices)
    assert not any(name in ota for name in ("xcap", "xcbp", "xcan", "xcbn", "xrxp", "xrxn", "xrc"))
    assert ota["xrzp"][:2] == ["x1p", "zp"] and ota["xccp"][:2] == ["zp", "outp"]
    assert ota["xrzn"][:2] == ["x1n", "zn"] and ota["xccn"][:2] == ["zn", "outn"]
    assert ota["xrzp"][3:] == ota["xrzn"][3:] and ota["xccp"][2:] == ota["xccn"][2:]
    assert ota["xrzp"][3] == "rppd" and ota["xccp"][2] == "cap_cmim"


@pytest.mark.parametrize("core", ["flat", "listed"])
def test_miller_core_stands_in_khafil_core(core):
    given = FLAT if core == "flat" else run.spice("khafil_core") + run.spice("khafil_ota") + run.spice("khafil_cmfb")
    cells = miller.miller_cells(given + LEAVES)
    for name in ("khafil_core", "khafil_ota_miller", "khafil_cmfb", "khafil_bias", "khafil_trim"):
        assert len(re.findall(rf"(?mi)^\.subckt {name} ", cells)) == 1
    assert not probe.has_subcircuit(cells, "khafil_ota") and not probe.has_subcircuit(cells, "khafil_core_miller")
    body = elements(cells, "khafil_core")
    assert probe.instance_of(["xota"] + body["xota"]) == "khafil_ota_miller"
    assert probe.instance_of(["xcmfb"] + body["xcmfb"]) == "khafil_cmfb"
    assert not any("sg13_lv" in " ".join(words) for words in body.values())
    assert probe.subcircuit(cells, "khafil_core")[0] == probe.subcircuit(run.spice("khafil_core"), "khafil_core")[0]


def test_miller_core_opens_at_cmc():
    opened = elements(probe.generate(miller.miller_cells(FLAT + LEAVES), miller.MILLER_OTA), "khafil_core_probe")
    assert [name for name, words in opened.items() if "cmc_ota" in words] == ["xota"]
    assert sorted(name for name, words in opened.items() if "cmc_cmfb" in words) == ["cw_cmc", "xcmfb"]
    with pytest.raises(ValueError):
        probe.generate(miller.miller_cells(FLAT + LEAVES))


def test_miller_core_needs_its_files(tmp_path, monkeypatch):
    monkeypatch.setattr(miller, "HERE", tmp_path)
    with pytest.raises(OSError):
        miller.miller_cells(FLAT + LEAVES)
    (tmp_path / "khafil_ota_miller.sp").write_text((ROOT / "benches" / "miller" / "khafil_ota_miller.sp").read_text())
    (tmp_path / "khafil_core_miller.sp").write_text(".subckt khafil_core_miller inp inn outp outn vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        miller.miller_cells(FLAT + LEAVES)


# the figures

KEYS = [(0, 1), (0, 2), (15, 1), (15, 2)]


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


@pytest.mark.parametrize("order", [1, -1])
def test_comparison_takes_the_least_of_each_side(order):
    khafil = dict(zip(KEYS[::order], [(40.5, 65.7), (40.4, 57.6), (40.6, 62.3), (40.45, 54.4)]))
    miller_side = dict(zip(KEYS[::order], [(37.3, 80.7), (37.35, 64.4), (37.2, 63.5), (37.4, 54.3)]))
    result = figures(miller.comparison(khafil, miller_side))
    assert result == pytest.approx({"khafil_gain_db": 40.4, "miller_gain_db": 37.2, "advantage_db": 3.2,
                                    "khafil_pm_dm_deg": 54.4, "miller_pm_dm_deg": 54.3})


def test_comparison_advantage_is_khafil_less_miller():
    khafil = {key: (30.0, 50.0) for key in KEYS}
    miller_side = {key: (36.0, 60.0) for key in KEYS}
    assert figures(miller.comparison(khafil, miller_side))["advantage_db"] == pytest.approx(-6.0)


@pytest.mark.parametrize("case", ["missing", "extra", "nan"])
def test_comparison_refuses_incomplete_figures(case):
    khafil = {key: (40.0, 55.0) for key in KEYS}
    miller_side = dict(khafil)
    if case == "missing":
        del miller_side[(15, 2)]
    elif case == "extra":
        miller_side[(7, 1)] = (40.0, 55.0)
    else:
        khafil[(0, 2)] = (math.nan, 55.0)
    with pytest.raises(ValueError):
        miller.comparison(khafil, miller_side)


def test_bench_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        miller.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit) as stop:
        miller.main()
    assert str(stop.value).startswith("error:")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_fails_when_a_simulation_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(miller.miller_cells(FLAT + LEAVES))
    with pytest.raises(SystemExit) as stop:
        miller.differential(tmp_path / "miller", str(tmp_path / "no_header.spice"), str(netlist), miller.MILLER_OTA)
    assert "ngspice failed" in str(stop.value)
