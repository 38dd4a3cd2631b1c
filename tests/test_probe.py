import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import probe  # noqa: E402
import run  # noqa: E402

SCHEMATIC = (ROOT / "spice" / "khafil_core.sp").read_text()
FLAT = (ROOT / "tests" / "cases" / "flat_core.sp").read_text()


def body(text, name):
    return [line for line in probe.subcircuit(text, name)[1] if line.strip()]


def test_probed_filter_differs_only_at_the_cores():
    plain = (ROOT / "spice" / "khafil_lpf.sp").read_text()
    before, after = body(plain, "khafil_lpf"), body(probe.generate(SCHEMATIC), "khafil_lpf_probe")
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["xcore1", "xcore2"]
    for old, new in changed:
        assert new.split()[:3] == old.split()[:3] and new.split()[5:10] == old.split()[5:10]
        assert new.split()[3:5] == [node + "_drive" for node in old.split()[3:5]]


def test_schematic_core_opens_only_the_cmfb_output():
    after = body(probe.generate(SCHEMATIC), "khafil_core_probe")
    assert [line.split()[0] for line in after if "cmc_ota" in line.split()] == ["xota"]
    assert [line.split()[0] for line in after if "cmc_cmfb" in line.split()] == ["xcmfb"]
    assert [line.replace("cmc_ota", "cmc").replace("cmc_cmfb", "cmc") for line in after] == body(SCHEMATIC, "khafil_core")


def test_flat_core_moves_only_the_load_gates():
    after = {line.split()[0]: line.split() for line in body(probe.generate(FLAT), "khafil_core_probe")}
    assert [name for name, words in after.items() if "cmc_ota" in words] == ["X0", "X1", "X2", "X7"]
    assert all(after[name][2] == "cmc_ota" for name in ("X0", "X1", "X2", "X7"))
    assert after["X3"][1:3] == ["cmc_cmfb", "cmc_cmfb"] and after["X6"][2:4] == ["cmc_cmfb", "cmc_cmfb"]
    assert after["X4"][1] == "cmc_cmfb" and after["C0"][1] == "cmc_cmfb" and after["C1"][1] == "cmc_cmfb"
    assert after["X5"] == "X5 outp xota_x1p vdd vdd sg13_lv_pmos w=11u l=0.5u".split()


def test_flat_core_found_by_its_devices_under_another_name():
    renamed = re.sub(r"(?<= )cmc(?=[ \n])", "a_12_34#", FLAT)
    assert "cmc" not in renamed.split("\n", 1)[1]
    after = body(probe.generate(renamed), "khafil_core_probe")
    assert after == body(probe.generate(FLAT), "khafil_core_probe")


def test_flat_core_needs_both_loads():
    with pytest.raises(ValueError):
        probe.probed_core(FLAT.replace("X1 xota_x1p cmc", "X1 xota_x1p xota_x1p").replace("X2 xota_x1n cmc", "X2 xota_x1n vdd")
                          .replace("X7 vdd cmc", "X7 vdd vdd"))
    with pytest.raises(ValueError):
        probe.probed_core(FLAT.replace("X3 cmc cmc", "X3 nr nr").replace("X4 cmc", "X4 nr").replace("C0 cmc", "C0 nr").replace("C1 cmc", "C1 nr")
                          .replace("X6 vdd cmc cmc", "X6 vdd nr nr"))


def test_probe_refuses_a_filter_wired_otherwise():
    text = (ROOT / "spice" / "khafil_lpf.sp").read_text()
    with pytest.raises(ValueError):
        probe.probed_filter(text.replace("xcore2 vg2p vg2n outp outn", "xcore2 vg2p vg2n outn outp"))
    with pytest.raises(ValueError):
        probe.probed_filter(text.replace("xcore1 ", "xfirst "))
    with pytest.raises(ValueError):
        probe.probed_core("* empty\n")


def test_loop_deck_holds_the_corner_and_the_probe_copy():
    text = run.deck("loop", "/run/header.spice", "/run/cells.spice", "").splitlines()
    assert text[0].startswith("* khafil loop")
    assert text[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include loop_probe.sp" in text
    assert f".include {ROOT}/spice/khafil_core.sp" in text and f".include {ROOT}/spice/khafil_lpf.sp" in text
    assert not any(line.startswith(".include spice/") or line.startswith(".include benches/") for line in text)
    assert any(line.startswith("vsup vdd 0") for line in text)


TOP = dict(zip(probe.subcircuit(run.spice("khafil_lpf"), "khafil_lpf")[0],
               "inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0".split()))


def test_headroom_replicas_name_the_inner_nets_of_either_core():
    schematic, flat = "\n".join(run.replicas(TOP, False)), "\n".join(run.replicas(TOP, True))
    assert "xxmt_xcore1 xdut.xcore1.xota.tail xdut.ibt1 0 0 replica_nmos " in schematic
    assert "xxmt_xcore1 xdut.xcore1.xota_tail xdut.ibt1 0 0 replica_nmos " in flat
    assert "xxma1_xcore2 xdut.xcore2.cmc xdut.xcore2.xcmfb.sp xdut.xcore2.xcmfb.ta1 0 replica_nmos " in schematic
    assert "xxma1_xcore2 xdut.xcore2.cmc xdut.xcore2.xcmfb_sp xdut.xcore2.xcmfb_ta1 0 replica_nmos " in flat
    assert "xxm6_xcore2 outp xdut.xcore2.xota.x1p vdd vdd replica_pmos " in schematic
    assert "xxm6_xcore1 xdut.o1p xdut.xcore1.xota.x1p vdd vdd replica_pmos " in schematic
    assert not any(".xota." in line or ".xcmfb." in line for line in flat.splitlines())


def test_headroom_replicas_take_their_sizes_from_the_schematic():
    lines = {line.split()[0]: line.split() for line in run.replicas(TOP, False) if line.startswith("x")}
    assert len(lines) == 2 * sum(len(devices) for _, devices in run.GROUPS.values())
    for name, (block, devices) in run.GROUPS.items():
        body = probe.subcircuit(run.spice(run.BLOCKS[block]), run.BLOCKS[block])[1]
        for device in devices:
            sizes = run.instance(body, device)[1][1:]
            assert lines[f"x{device}_xcore1"][-len(sizes):] == sizes == lines[f"x{device}_xcore2"][-len(sizes):]


def test_headroom_control_prints_every_group():
    control = run.replicas(TOP, False)
    printed = next(line for line in control if line.startswith("print ")).split()[1:]
    assert printed == [f"{group}_mv" for group in run.GROUPS] + ["least_mv"]
    assert sum(line.startswith("meas tran least_") for line in control) == len(run.GROUPS)
    saved = next(line for line in control if line.startswith("save ")).split()[1:]
    assert len(saved) == 4 * sum(len(devices) for _, devices in run.GROUPS.values())


def test_flat_only_for_an_extracted_core():
    listed = SCHEMATIC + run.spice("khafil_ota") + run.spice("khafil_cmfb")
    assert probe.is_flat(FLAT) and not probe.is_flat(listed) and not probe.is_flat("")
    assert "spice/khafil_core.sp" not in run.deck("headroom", "h", "c", listed)


def test_printed_figures_only():
    log = "tail_mv = 8.5e+01\nleast_tail          =  8.5e-02 at=  6.1e-06\nError: none\npair_mv = 6.2e+01\n"
    assert run.printed(log) == ["tail_mv = 8.5e+01", "pair_mv = 6.2e+01"]


def test_element_splits_instances_and_two_terminal_lines():
    assert probe.element("xrqp o1p vg1n vss rppd w=2u l=82.9u") == (
        "xrqp", ["o1p", "vg1n", "vss"], ["rppd", "w=2u", "l=82.9u"])
    assert probe.element("xcore1 vg1p vg1n o1p o1n vcm ibt1 ibs1 vdd vss khafil_core") == (
        "xcore1", ["vg1p", "vg1n", "o1p", "o1n", "vcm", "ibt1", "ibs1", "vdd", "vss"], ["khafil_core"])
    assert probe.element("cw_vg1p vg1p vss 20f") == ("cw_vg1p", ["vg1p", "vss"], ["20f"])
