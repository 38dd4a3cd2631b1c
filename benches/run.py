"""Command benches: runs benches/NAME.sp on the cells that signoff hands over, and prints its figures.

The loop bench needs the core opened at cmc, and the headroom bench names nets inside the core,
which the extracted core holds flat (xota/tail becomes xota_tail). Both are written here for the
netlist that stands in the core, schematic or extracted.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import probe

ROOT = Path(__file__).resolve().parent.parent


def deck(name, header, netlist, cells):
    """benches/NAME.sp with the corner's header and cells, the fixture inline and the probe copy."""
    flat = probe.is_flat(cells)
    fixture = []
    for line in (ROOT / "benches" / "fixture.sp").read_text().splitlines()[1:]:
        if line.strip() == ".include spice/khafil_core.sp":
            line = "" if probe.has_subcircuit(cells, "khafil_core") else f".include {ROOT}/spice/khafil_core.sp"
        elif line.lower().startswith(".include spice/"):
            line = f".include {ROOT}/{line.split()[1]}"
        fixture.append(line)
    lines = []
    for number, line in enumerate((ROOT / "benches" / f"{name}.sp").read_text().splitlines()):
        if number == 0:
            lines += [line, f".include {header}", f".include {netlist}"]
        elif line.strip() == ".include benches/fixture.sp":
            lines += fixture
        elif line.strip() == ".include benches/loop_probe.sp":
            lines.append(".include loop_probe.sp")
        elif flat and not line.startswith("*"):
            lines.append(re.sub(r"\.(xota|xcmfb)\.", r".\1_", line))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def printed(log):
    """The name = number lines that a deck printed."""
    return [line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)]


def main(argv):
    if len(argv) != 1 or argv[0] not in ("loop", "headroom"):
        raise SystemExit("usage: run.py loop|headroom")
    name = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; signoff runs this bench")
    cells = Path(netlist).read_text()
    if name == "loop":
        core = cells if probe.has_subcircuit(cells, "khafil_core") else (ROOT / "spice" / "khafil_core.sp").read_text()
        try:
            (folder / "loop_probe.sp").write_text(probe.generate(core))
        except ValueError as error:
            raise SystemExit(f"error: {error}")
    (folder / f"{name}.sp").write_text(deck(name, header, netlist, cells))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise SystemExit(f"error: ngspice failed on {name}.sp ({errors[0] if errors else done.returncode}); see {name}.log")
    try:
        lines = measure.loop_figures(folder) if name == "loop" else printed(text)
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}")
    if not lines:
        raise SystemExit(f"error: {name}.sp printed no figure")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
