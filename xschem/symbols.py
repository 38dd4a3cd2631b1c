"""Writes the xschem symbols of khafil_lpf_cal and khafil_lpf in this folder, their pins in the
subcircuits' port order (python3 xschem/symbols.py)."""
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def write(name, ports, places, half, title):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {type=subcircuit", "format=\"@name @pinlist @symname\"",
             "template=\"name=x1\"", "}", "V {}", "S {}", "E {}",
             f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 -100 {half} 100 {half} {{}}",
             f"L 4 -100 {-half} -100 {half} {{}}", f"L 4 100 {-half} 100 {half} {{}}"]
    for port in ports:
        side, y, direction = places[port]
        if side == "left":
            lines += [f"L 7 -120 {y} -100 {y} {{}}", f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            lines += [f"L 7 100 {y} 120 {y} {{}}", f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} 95 {y - 6} 0 1 0.2 0.2 {{}}"]
        elif side == "top":
            lines += [f"L 7 0 {-half - 20} 0 {-half} {{}}",
                      f"B 5 -2.5 {-half - 22.5} 2.5 {-half - 17.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} 5 {-half + 2} 0 0 0.2 0.2 {{}}"]
        else:
            lines += [f"L 7 0 {half} 0 {half + 20} {{}}",
                      f"B 5 -2.5 {half + 17.5} 2.5 {half + 22.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} 5 {half - 16} 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {-half - 30} 0 0 0.3 0.3 {{}}", f"T {{@name}} 105 {-half - 30} 0 0 0.2 0.2 {{}}",
              f"T {{{title}}} -60 {half + 25} 0 0 0.2 0.2 {{}}"]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


# inputs down the left side, outputs on the right, vdd on top and vss below
left = ["inp", "inn", "vcm", "ibias", "trim0", "trim1", "trim2", "trim3", "cal_en", "cal_start", "clk", "rst_n"]
places = {port: ("left", -110 + 20 * index, "in") for index, port in enumerate(left)}
places.update(outp=("right", -110, "out"), outn=("right", -90, "out"), cal_done=("right", 50, "out"),
              vdd=("top", 0, "inout"), vss=("bottom", 0, "inout"))
write("khafil_lpf_cal.sym", "inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 cal_en cal_start clk rst_n cal_done vdd vss".split(),
      places, 140, "2 MHz low-pass with corner calibration")

left = ["inp", "inn", "vcm", "ibias", "trim0", "trim1", "trim2", "trim3"]
places = {port: ("left", -70 + 20 * index, "in") for index, port in enumerate(left)}
places.update(outp=("right", -70, "out"), outn=("right", -50, "out"), vdd=("top", 0, "inout"), vss=("bottom", 0, "inout"))
write("khafil_lpf.sym", "inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd vss".split(), places, 100,
      "2 MHz low-pass, static trim")
