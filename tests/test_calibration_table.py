import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import khafil_model as km

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "khafil_cal_ctrl.sv"


def table_text(entries):
    rows = "\n".join(f"      5'd{replica}: mapped = 4'd{code};" for replica, code in entries)
    return f"module m;\n  always_comb begin\n    case (kept)\n{rows}\n    endcase\n  end\nendmodule\n"


def test_reads_the_rtl_table():
    table = km.read_table(RTL)
    assert len(table) == 32
    assert all(0 <= code <= 15 for code in table)
    assert list(table) == sorted(table)


def test_reads_entries_in_any_order(tmp_path):
    entries = [(replica, 15 - replica // 2) for replica in range(32)]
    path = tmp_path / "table.sv"
    path.write_text(table_text(reversed(entries)))
    table = km.read_table(path)
    assert table[0] == 15 and table[31] == 0 and table[6] == 12


@pytest.mark.parametrize("entries", [
    [(replica, replica // 2) for replica in range(31)],
    [(replica, replica // 2) for replica in range(32)] + [(4, 2)],
    [(replica, replica // 2) for replica in range(31)] + [(31, 16)],
])
def test_an_incomplete_or_wrong_table_fails(tmp_path, entries):
    path = tmp_path / "table.sv"
    path.write_text(table_text(entries))
    with pytest.raises(km.ModelError):
        km.read_table(path)


def test_a_garbled_line_or_missing_file_fails(tmp_path):
    path = tmp_path / "table.sv"
    text = table_text([(replica, replica // 2) for replica in range(32)])
    path.write_text(text.replace("5'd9: mapped = 4'd4;", "5'd9: mapped = code_low;"))
    with pytest.raises(km.ModelError):
        km.read_table(path)
    with pytest.raises(km.ModelError):
        km.read_table(tmp_path / "absent.sv")


def test_case_lines_read_back(tmp_path):
    table = tuple(min(replica // 2 + 1, 15) for replica in range(32))
    path = tmp_path / "table.sv"
    path.write_text(f"    case (kept)\n" + "\n".join(km.calibration.case_lines(table)) + "\n    endcase\n")
    assert km.read_table(path) == table


# choosing the table

def corner(errors_by_code, low, high):
    """f-3dB [code, point] with each code's error in percent at each point."""
    f3db = np.full((16, len(low)), 2.5e6)
    for code, errors in errors_by_code.items():
        f3db[code] = 2e6 * (1 + np.asarray(errors) / 100)
    return f3db, np.asarray(low), np.asarray(high)


def test_best_table_is_the_least_worst_over_every_corner_in_both_orders():
    # replica code 4 reaches codes 2 and 3 at both corners: code 2 is worse at the first
    first = corner({2: [-3.0, 1.0], 3: [2.5, 0.5]}, [4, 4], [4, 5])
    second = corner({2: [1.0, -0.5], 3: [-2.0, 1.5], 4: [-4.0, -4.0]}, [4, 3], [4, 4])
    for runs in ([first, second], [second, first]):
        table = km.calibration.best_table(runs)
        assert table[4] == 3
        assert table[5] == 3
    # codes that no point reaches continue their neighbours at half a code each
    table = km.calibration.best_table([first, second])
    assert table[3] == 2 and table[2] == 1 and table[1] == 1 and table[0] == 0
    assert table[6] == 4 and table[7] == 4 and table[31] == 15


def test_best_table_needs_a_reached_code():
    with pytest.raises(km.ModelError):
        km.calibration.best_table([])
    f3db = np.full((16, 2), 2e6)
    with pytest.raises(km.ModelError):
        km.calibration.best_table([(f3db, np.array([40, 40]), np.array([40, 40]))])


# the table script

def model_json(path, rc_points=41, corner_name="tt"):
    rc = np.linspace(0.9, 1.1, rc_points)
    f3db = np.array([2e6 * (1 + 0.04 * (7 - code)) / rc for code in range(16)])
    codes = np.clip(np.round(14 + (1 - rc) * 50).astype(int), 0, 31)
    data = {"passives": {}, "calibration": {"corner": corner_name, "rc": rc.tolist(), "f3db_hz": f3db.tolist(),
                                            "low": codes.tolist(), "high": codes.tolist()}}
    path.mkdir(parents=True, exist_ok=True)
    (path / "model.json").write_text(json.dumps(data))
    return data


def run_table(*folders):
    return subprocess.run([sys.executable, "-m", "benches.model.table", *map(str, folders)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_table_script_prints_the_case_lines(tmp_path):
    model_json(tmp_path / "model_tt" / "spec" / "model" / "tt")
    model_json(tmp_path / "model_ss_hot", corner_name="ss_hot")
    result = run_table(tmp_path / "model_tt", tmp_path / "model_ss_hot")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 32 and lines[14] == "      5'd14: mapped = 4'd7;"
    assert "tt: worst" in result.stderr and "ss_hot: worst" in result.stderr


def test_table_script_fails_on_a_missing_or_garbled_run(tmp_path):
    assert run_table().returncode != 0
    assert run_table(tmp_path / "absent").returncode != 0
    data = model_json(tmp_path / "garbled")
    del data["calibration"]["low"]
    (tmp_path / "garbled" / "model.json").write_text(json.dumps(data))
    assert run_table(tmp_path / "garbled").returncode != 0
    data = model_json(tmp_path / "short")
    data["calibration"]["f3db_hz"] = data["calibration"]["f3db_hz"][:15]
    (tmp_path / "short" / "model.json").write_text(json.dumps(data))
    assert run_table(tmp_path / "short").returncode != 0
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "model.json").write_text("{\"calibration\": ")
    result = run_table(tmp_path / "broken")
    assert result.returncode != 0 and result.stdout == ""
