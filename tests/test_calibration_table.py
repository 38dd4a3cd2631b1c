from pathlib import Path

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
