"""Miller bench: the OTA gain at 2 MHz of Khafil against a Miller-compensated OTA in the same filter."""
import math
import re
from pathlib import Path

from benches import measure, probe, run

HERE = Path(__file__).resolve().parent

CODES = (0, 15)
OTAS = (1, 2)
MILLER_OTA = "khafil_ota_miller"

# subcircuits of the core that the Miller core replaces in the cells, schematic or extracted
CORE_CELLS = ("khafil_core", "khafil_ota", "khafil_cmfb")


def differential_only(text):
    """The loop deck without its common-mode runs, which this bench does not judge.

    Each common-mode block of the control section runs from a comment that names the common mode
    up to the next comment, blank line or end of the loop.
    """
    lines, control, skipping = [], False, False
    for line in text.splitlines():
        stripped = line.strip()
        control = (control or stripped.lower() == ".control") and stripped.lower() != ".endc"
        if control and stripped.startswith("*") and "common mode" in stripped.lower():
            skipping = True
            continue
        if skipping and (not stripped or stripped.startswith("*") or stripped == "end"):
            skipping = False
        if not skipping:
            lines.append(line)
    kept = "\n".join(lines) + "\n"

    written = re.findall(r"(?m)^\s*wrdata (\S+)", kept)
    wanted = [f"loop_c{{$code}}_ota{ota}_dm_{run}.txt" for ota in OTAS for run in "vi"]
    sweeps = re.findall(r"(?m)^\s*ac ", kept)
    if written != wanted or len(sweeps) != len(wanted) or re.search(r"probe\dc acmag", kept):
        raise ValueError("the loop deck's runs are not the differential and common-mode blocks expected")
    return kept


def subcircuit_text(text, name):
    """The whole .subckt block of name, from its first line to its .ends line."""
    match = re.search(rf"(?msi)^\.subckt {name} .*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match[0]


def miller_cells(cells):
    """The cells that signoff hands over, with the Miller core standing in khafil_core."""
    for name in CORE_CELLS:
        if probe.has_subcircuit(cells, name):
            cells = cells.replace(subcircuit_text(cells, name), "")
    core = subcircuit_text((HERE / "khafil_core_miller.sp").read_text(), "khafil_core_miller")
    if probe.subcircuit(core, "khafil_core_miller")[0] != probe.subcircuit(run.spice("khafil_core"), "khafil_core")[0]:
        raise ValueError("khafil_core_miller has other ports than khafil_core")
    core = re.sub(r"(?mi)^(\.subckt|\.ends) khafil_core_miller\b", r"\1 khafil_core", core)
    ota = subcircuit_text((HERE / f"{MILLER_OTA}.sp").read_text(), MILLER_OTA)
    cmfb = subcircuit_text(run.spice("khafil_cmfb"), "khafil_cmfb")
    return "\n".join([cells.rstrip("\n"), "", "* Miller core, schematic", core, ota, cmfb])


def differential(folder, header, netlist, ota="khafil_ota"):
    """{(code, OTA): (gain at 2 MHz in dB, differential phase margin in deg)} of the filter
    closed around the core in netlist, from the loop bench's differential runs."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(netlist).read_text()
    run.write_probe(folder, cells, ota)
    (folder / "loop.sp").write_text(differential_only(run.deck("loop", header, netlist)))
    run.simulate(folder, "loop")
    return {(code, number): measure.differential_figures(folder / f"loop_c{code}_ota{number}")
            for code in CODES for number in OTAS}


def comparison(khafil, miller):
    """The bench's lines from both sets of differential figures.

    Each gain is the least over the OTAs and codes run, as the locked row on the OTA gain takes it,
    and the advantage is the difference of the two least gains. Each margin is the least as well.
    """
    keys = [(code, number) for code in CODES for number in OTAS]
    for side, figures in (("Khafil", khafil), ("Miller", miller)):
        if sorted(figures) != keys:
            raise ValueError(f"the {side} figures are for {sorted(figures)}, not {keys}")
        if not all(math.isfinite(value) for pair in figures.values() for value in pair):
            raise ValueError(f"the {side} figures are not all finite")
    lines = []
    for code, number in keys:
        lines.append(f"* ota{number} code {code}: Khafil {khafil[code, number][0]:.3f} dB {khafil[code, number][1]:.2f} deg,"
                     f" Miller {miller[code, number][0]:.3f} dB {miller[code, number][1]:.2f} deg")
    khafil_gain = min(gain for gain, _ in khafil.values())
    miller_gain = min(gain for gain, _ in miller.values())
    lines += [f"khafil_gain_db = {khafil_gain:.4f}", f"miller_gain_db = {miller_gain:.4f}",
              f"advantage_db = {khafil_gain - miller_gain:.4f}",
              f"khafil_pm_dm_deg = {min(margin for _, margin in khafil.values()):.3f}",
              f"miller_pm_dm_deg = {min(margin for _, margin in miller.values()):.3f}"]
    return lines


def main():
    folder, header, netlist, cells = run.handed_over()
    folder, header, netlist = folder.resolve(), str(header.resolve()), netlist.resolve()

    # Khafil's side is the core that signoff hands over, extracted in a signoff run; the Miller
    # side is a schematic with estimated wire loads
    try:
        miller_netlist = folder / "cells_miller.spice"
        miller_netlist.write_text(miller_cells(cells))
        khafil = differential(folder / "khafil", header, str(netlist))
        miller = differential(folder / "miller", header, str(miller_netlist), MILLER_OTA)
        lines = comparison(khafil, miller) + measure.slope_figures(folder, CODES, OTAS)
    except (OSError, ValueError, measure.MeasureError) as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
