import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import probe  # noqa: E402


def body(text, name):
    return [line for line in probe.subcircuit(text, name)[1] if line.strip()]


def test_committed_probe_netlist_is_current():
    assert probe.OUTPUT.read_text() == probe.generate()


def test_probed_filter_differs_only_at_the_cores():
    plain = (ROOT / "spice" / "khafil_lpf.sp").read_text()
    probed = probe.generate()
    before, after = body(plain, "khafil_lpf"), body(probed, "khafil_lpf_probe")
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["xcore1", "xcore2"]
    for old, new in changed:
        assert new.split()[:3] == old.split()[:3] and new.split()[5:10] == old.split()[5:10]
        assert new.split()[3:5] == [node + "_drive" for node in old.split()[3:5]]


def test_probed_core_opens_only_the_cmfb_output():
    plain = (ROOT / "spice" / "khafil_core.sp").read_text()
    before, after = body(plain, "khafil_core"), body(probe.generate(), "khafil_core_probe")
    assert [line.replace("cmc_ota", "cmc").replace("cmc_cmfb", "cmc") for line in after] == before


def test_probe_refuses_a_filter_wired_otherwise():
    text = (ROOT / "spice" / "khafil_lpf.sp").read_text()
    with pytest.raises(ValueError):
        probe.probed_filter(text.replace("xcore2 vg2p vg2n outp outn", "xcore2 vg2p vg2n outn outp"))
    with pytest.raises(ValueError):
        probe.probed_filter(text.replace("xcore1 ", "xfirst "))
    with pytest.raises(ValueError):
        probe.probed_core("* empty\n")
