import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cal_block.sp"
STANDIN = ROOT / "tests" / "cases" / "cal_block_standin.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(folder, **parameters):
    """The cal_block bench on the stand-in block, as signoff would run it at 1.2 V. Returns the log
    and the figures that it printed."""
    text = BENCH.read_text()
    text = text.replace(".include spice/khafil_cal.sp", f".include {STANDIN}")
    text = text.replace(".include spice/khafil_cal_ctrl.sp", "")
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    text, count = re.subn(r"(?m)^(xdut .* khafil_cal)$", rf"\1 {settings}", text)
    assert count == 1
    title, body = text.split("\n", 1)
    deck = folder / "cal_block.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(offset_mv|replica_ua|decision_ns)\s*=\s*(\S+)", log):
        figures.setdefault(name, []).append(float(value))
    return log, figures


@pytest.mark.parametrize("offset_mv", [1.3, -2.7])
def test_offset_of_a_known_comparator(tmp_path, offset_mv):
    log, figures = run_bench(tmp_path, offset=f"{offset_mv}m")
    assert not re.search(r"(?m)^error:", log), log
    assert len(figures["offset_mv"]) == 1
    assert figures["offset_mv"][0] == pytest.approx(offset_mv, abs=0.05)


def test_decision_time_is_the_stand_ins_hold(tmp_path):
    # The stand-in's hold crosses vdd/2 2.3 ns after the strobe's 1 ns edge starts, behind the source's
    # 1 kOhm into 0.5 pF and 1 kOhm into 1 pF, and its latch answers at once. The bench keeps the
    # latest of its trials, which ngspice's steps put up to about 0.5 ns late.
    _, figures = run_bench(tmp_path, offset="0.5m")
    assert len(figures["decision_ns"]) == 1
    assert 1.8 < figures["decision_ns"][0] < 3.5


def test_idle_current_is_the_divider_alone(tmp_path):
    _, figures = run_bench(tmp_path, offset="0.5m")
    assert figures["replica_ua"] == [pytest.approx(1.2 / 148e3 * 1e6, rel=0.01)]


def test_offset_beyond_the_reach_fails(tmp_path):
    log, figures = run_bench(tmp_path, offset="9m")
    assert re.search(r"(?m)^error: the search found no change of decision", log)
    assert "offset_mv" not in figures


def test_comp_that_disagrees_with_the_latch_fails(tmp_path):
    log, _ = run_bench(tmp_path, offset="0.5m", comp_stuck=1)
    assert re.search(r"(?m)^error: the latch and comp disagree", log)
