import pytest

from doc import characteristics

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_both_orders(tmp_path, order):
    lines = ["ota_gain_2mhz,tt,40.4,dB,x", "ota_gain_2mhz,ss_hot,35.4,dB,x", "ota_gain_2mhz,ff_cold,45.6,dB,x",
             "ota_gain_2mhz,tt,40.6,dB,x", "ota_gain_2mhz,tt,40.5,dB,x"][::order]
    values = characteristics.read_values(write(tmp_path / "values.csv", lines))
    assert characteristics.summary(values["ota_gain_2mhz"]) == (35.4, 40.5, 45.6, "dB")


def test_samples_count_as_tt_and_hz_turn_to_mhz(tmp_path):
    lines = ['offset,"tt, 3sigma of 30 samples",-5.37,mV,x', 'offset,"tt, 3sigma of 30 samples",5.82,mV,x']
    values = characteristics.read_values(write(tmp_path / "values.csv", lines))
    assert characteristics.summary(values["offset"]) == (-5.37, None, 5.82, "mV")
    rows = [(row, *_) for row, *_ in characteristics.ROWS]
    values = {row: [("tt", 1.9956e6, "Hz"), ("ss_cold", 2.045e6, "Hz")] for row, *_ in rows}
    table = characteristics.table(values)
    assert "| f-3dB, code 7 | tt | 1.9956 | 1.9956 | 2.0450 | MHz |" in table


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "values.csv")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(write(tmp_path / "values.csv", ["thd,tt,minus sixty,dB,x"]))
    (tmp_path / "other.csv").write_text("name,figure\nthd,-60\n")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "other.csv")
    with pytest.raises(characteristics.TableError):
        characteristics.table({"thd": [("tt", -80.0, "dB")]})
