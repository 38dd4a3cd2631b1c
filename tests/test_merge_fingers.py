import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = "* khafil_core, extracted by Magic\n.subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss\n"
TAIL = ".ends khafil_core\n"


def netlist(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def values(words):
    return {key: merge_fingers.number(value) for key, _, value in (word.partition("=") for word in words[6:])}


def test_parallel_fingers_become_one_device_with_m():
    text = netlist(
        "X1 x1p inp tail vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u pre_layout=0",
        "X2 tail inp x1p vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2u pre_layout=0",
        "X3 x1p inp tail vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0",
        "Cw0 x1p vss 1.5e-15",
        "X4 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0.6n ps=2.7m w=8u l=2u pre_layout=0")
    merged = merge_fingers.merge(text)
    found = devices(merged)
    assert list(found) == ["X1"]
    words = found["X1"]
    assert words[1:6] == ["x1p", "inp", "tail", "vss", "sg13_lv_nmos"]
    sizes = values(words)
    assert sizes["m"] == 3 and sizes["w"] == pytest.approx(8e-6) and sizes["l"] == pytest.approx(2e-6)
    # drain side of X1: 2.72 + 1.52 (X2 turned round) + 1.52 pF, over three fingers
    assert sizes["ad"] == pytest.approx((2.72e-12 + 1.52e-12 + 1.52e-12) / 3)
    assert sizes["as"] == pytest.approx((1.52e-12 + 1.52e-12 + 2.72e-12) / 3)
    assert sizes["pd"] == pytest.approx((16.68e-6 + 8.38e-6 + 8.38e-6) / 3)
    assert sizes["ps"] == pytest.approx((8.38e-6 + 8.38e-6 + 16.68e-6) / 3)
    assert "Cw0 x1p vss 1.5e-15" in merged.splitlines()
    assert merged.startswith(HEAD) and merged.endswith(TAIL)


@pytest.mark.parametrize("other", [
    "X2 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=4u l=2u",
    "X2 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=1u",
    "X2 x1p inn tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
    "X2 x1n inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
    "X2 x1p inp tail vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
    "X2 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u ng=2",
])
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_devices_stay_apart(other, order):
    first = "X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u"
    lines = [first, other][::order]
    found = devices(merge_fingers.merge(netlist(*lines)))
    assert sorted(found) == ["X1", "X2"]
    assert all("m" not in values(words) for words in found.values())


def test_a_finger_left_to_the_kit_is_kept_as_it_is():
    lines = ["X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
             "X2 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=0 ps=0 w=8u l=2u"]
    merged = merge_fingers.merge(netlist(*lines))
    assert lines[1] in merged.splitlines()
    assert sorted(devices(merged)) == ["X1", "X2"]


def test_resistors_and_capacitors_pass_through():
    lines = ["X1 a b vss rhigh l=34.9u w=1u b=0", "X2 a b vss rhigh l=34.9u w=1u b=0",
             "X3 outp sp cap_cmim l=18u w=18u", "Rfloat0 n1 0 1e15"]
    assert merge_fingers.merge(netlist(*lines)) == netlist(*lines)


@pytest.mark.parametrize("text", [
    "",
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u")[:-len(TAIL)],
    netlist("X1 x1p inp tail sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u"),
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u l=2u"),
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8x l=2u"),
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w= l=2u"),
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u", "+ as=1p ps=8u w=8u l=2u"),
    netlist("X1 x1p inp tail vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u m=0.5"),
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_the_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "absent.spice"),
                           str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "error" in done.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_the_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(netlist("X1 a g s vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u",
                              "X2 a g s vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=2u m=2"))
    subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(tmp_path / "merged.spice")],
                   check=True)
    (words,) = devices((tmp_path / "merged.spice").read_text()).values()
    assert values(words)["m"] == 3
