"""Loop bench: opens the cells under test for the probes, runs benches/loop.sp, prints the figures."""
import os
import subprocess
import sys
from pathlib import Path

import measure
import probe

ROOT = Path(__file__).resolve().parent.parent


def deck(header, netlist):
    """benches/loop.sp with the corner's header and cells, the fixture inline and the probe copy."""
    fixture = (ROOT / "benches" / "fixture.sp").read_text().splitlines()[1:]
    fixture = [line for line in fixture if not line.lower().startswith(".include spice/")]
    lines = []
    for number, line in enumerate((ROOT / "benches" / "loop.sp").read_text().splitlines()):
        if number == 0:
            lines += [line, f".include {header}", f".include {netlist}"]
        elif line.strip() == ".include benches/fixture.sp":
            lines += fixture
        elif line.strip() == ".include benches/loop_probe.sp":
            lines.append(".include loop_probe.sp")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; signoff runs this bench")
    cells = Path(netlist).read_text()
    if not probe.has_subcircuit(cells, "khafil_core"):
        cells = (ROOT / "spice" / "khafil_core.sp").read_text()
    try:
        (folder / "loop_probe.sp").write_text(probe.generate(cells))
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    (folder / "loop.sp").write_text(deck(header, netlist))
    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "loop.log").read_text().splitlines() if line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise SystemExit(f"error: ngspice failed on loop.sp ({errors[0] if errors else done.returncode}); see loop.log")
    try:
        print("\n".join(measure.loop_figures(folder)))
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
