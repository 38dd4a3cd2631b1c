import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path("benches") / "logic" / "khafil_cal_ctrl_tb.sv"
RESET_BENCH = Path("benches") / "logic" / "khafil_cal_ctrl_reset_tb.sv"
RTL = Path("rtl") / "khafil_cal_ctrl.sv"


@pytest.fixture
def copy(tmp_path):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(root):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(root / "benches" / "logic" / "run.py")],
                          capture_output=True, text=True, env=environment, timeout=600)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_logic_passes(copy):
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"


def test_planted_sense_fault_fails(copy):
    patch = ROOT / "tests" / "faults" / "cal_logic_sense.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = run(copy)
    assert result.returncode == 0, result.stderr
    failures = int(result.stdout.splitlines()[0].removeprefix("failures = "))
    assert failures > 0


@pytest.mark.parametrize("missing", [RTL, BENCH, RESET_BENCH])
def test_missing_file_fails(copy, missing):
    (copy / missing).unlink()
    result = run(copy)
    assert result.returncode != 0
    assert result.stdout == ""


def test_rtl_that_does_not_compile_fails(copy):
    edit(copy / RTL, "endmodule", "endmodule\nnot verilog")
    assert run(copy).returncode != 0


@pytest.mark.parametrize("line", [
    '$display("failures = none");',
    '$display("failures = %0d.5", failures);',
    '$display("failures = %0d", failures);\n    $display("failures = 0");',
    "",
])
def test_garbled_or_missing_figure_fails(copy, line):
    edit(copy / BENCH, '$display("failures = %0d", failures);', line)
    result = run(copy)
    assert result.returncode != 0
    assert result.stdout == ""


def test_reset_figure_missing_fails(copy):
    edit(copy / RESET_BENCH, '$display("unknown_outputs = %0d", unknown_outputs);', "")
    assert run(copy).returncode != 0


def test_bench_that_stops_after_its_figure_fails(copy):
    edit(copy / RESET_BENCH, "    $finish;", '    $fatal(1, "stopped");')
    assert run(copy).returncode != 0
