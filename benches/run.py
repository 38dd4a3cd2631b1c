"""Command benches: runs benches/NAME.sp on the cells that signoff hands over, and prints its figures.

The loop bench needs the core opened at cmc, and the headroom bench names nets inside the core,
which the extracted core holds flat (xota/tail becomes xota_tail). Both are written here for the
netlist that stands in the core, schematic or extracted. The headroom replicas take their sizes
and terminals from the schematic, so that they follow every change of it.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import measure, probe

ROOT = Path(__file__).resolve().parent.parent

# signal-path devices of each core, by group, for the headroom bench
GROUPS = {"tail": ("xota", ["xmt"]), "pair": ("xota", ["xm1", "xm2"]), "load": ("xota", ["xm3", "xm4"]),
          "driver": ("xota", ["xm6", "xm7"]), "sink": ("xota", ["xm8", "xm9"]),
          "dda_tail": ("xcmfb", ["xmta1", "xmta2", "xmtb1", "xmtb2"]),
          "dda_sense": ("xcmfb", ["xma1", "xmb1"]), "dda_ref": ("xcmfb", ["xma2", "xmb2"])}
BLOCKS = {"xota": "khafil_ota", "xcmfb": "khafil_cmfb"}


def handed_over():
    """The run folder, the corner's header and the netlist of cells that signoff hands over, with
    the netlist's text. The core must be among the cells, extracted or under --schematic as its
    schematic, so a netlist without it stops the bench: the schematic core never stands in for it.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; signoff runs this bench")
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"error: {path} does not exist")
    cells = netlist.read_text()
    if not probe.has_subcircuit(cells, "khafil_core"):
        raise SystemExit(f"error: {netlist} holds no khafil_core; signoff hands the core over as a cell")
    return folder, header, netlist, cells


def deck(name, header, netlist, cells=None):
    """benches/NAME.sp with the corner's header and cells, the fixture inline and the probe copy.

    The fixture's include of the schematic core is dropped, since the core comes with the cells
    (handed_over() has checked that), so cells is not read here.
    """
    fixture = []
    for line in (ROOT / "benches" / "fixture.sp").read_text().splitlines()[1:]:
        if line.strip() == ".include spice/khafil_core.sp":
            continue
        if line.lower().startswith(".include spice/"):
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
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def spice(name):
    return (ROOT / "spice" / f"{name}.sp").read_text()


def instance(body, name):
    """The nodes and the rest of one instance line of a subcircuit body."""
    for line in body:
        words = line.split()
        if words and words[0] == name:
            return probe.element(line)[1:]
    raise ValueError(f"no instance {name}")


def replicas(top, flat):
    """The headroom bench's replica instances and its control block, for the filter instance
    whose ports are the deck's nodes in top (a dict), both cores."""
    lpf_ports, lpf_body = probe.subcircuit(spice("khafil_lpf"), "khafil_lpf")
    core_ports, core_body = probe.subcircuit(spice("khafil_core"), "khafil_core")
    lines, margins = [], {group: [] for group in GROUPS}
    for core in ("xcore1", "xcore2"):
        core_nets = dict(zip(core_ports, instance(lpf_body, core)[0]))
        for group, (block, devices) in GROUPS.items():
            block_ports, block_body = probe.subcircuit(spice(BLOCKS[block]), BLOCKS[block])
            block_nets = dict(zip(block_ports, instance(core_body, block)[0]))
            for device in devices:
                terminals, (model, *sizes) = instance(block_body, device)
                nodes = []
                for net in terminals:
                    if net not in block_nets:
                        nodes.append(f"xdut.{core}.{block}{'_' if flat else '.'}{net}")
                    elif block_nets[net] not in core_nets:
                        nodes.append(f"xdut.{core}.{block_nets[net]}")
                    elif core_nets[block_nets[net]] in top:
                        nodes.append(top[core_nets[block_nets[net]]])
                    else:
                        nodes.append(f"xdut.{core_nets[block_nets[net]]}")
                kind = model.split("_")[-1]
                replica = f"x{device}_{core}"
                lines.append(f"{replica} {' '.join(nodes)} replica_{kind} {' '.join(sizes)}")
                margins[group].append(f"@n.{replica}.xm.n{model}")
    control = [".control", "save " + " ".join(f"{name}[vds] {name}[vdss]" for names in margins.values() for name in names),
               "tran 2.5n 7.5u"]
    for group, names in margins.items():
        for index, name in enumerate(names):
            margin = f"abs({name}[vds])-abs({name}[vdss])"
            control.append(f"let {group} = {margin}" if index == 0 else f"let {group} = ({group}+{margin}-abs({group}-({margin})))/2")
        control += [f"meas tran least_{group} min {group} from=5u to=7.5u", f"let {group}_mv = least_{group}*1000"]
    control.append("let least_mv = tail_mv")
    control += [f"let least_mv = (least_mv+{group}_mv-abs(least_mv-{group}_mv))/2" for group in GROUPS]
    control += ["print " + " ".join(f"{group}_mv" for group in GROUPS) + " least_mv", ".endc"]
    return lines + control


def write_probe(folder, cells, ota="khafil_ota"):
    """loop_probe.sp in folder: the filter opened at cmc, with the core of cells."""
    try:
        (Path(folder) / "loop_probe.sp").write_text(probe.generate(cells, ota))
    except ValueError as error:
        raise SystemExit(f"error: {error}")


def simulate(folder, name):
    """The log of ngspice on NAME.sp in folder; any error there stops the bench."""
    folder = Path(folder)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error") or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise SystemExit(f"error: ngspice failed on {name}.sp ({errors[0] if errors else done.returncode}); see {folder / name}.log")
    return text


def printed(log):
    """The name = number lines that a deck printed."""
    return [line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)]


def main(argv):
    if len(argv) != 1 or argv[0] not in ("loop", "headroom"):
        raise SystemExit("usage: python3 -m benches.run loop|headroom")
    name = argv[0]
    folder, header, netlist, cells = handed_over()
    if name == "headroom":
        deck_text = (ROOT / "benches" / "headroom.sp").read_text()
        words = next(line.split() for line in deck_text.splitlines() if line.startswith("xdut "))
        ports = probe.subcircuit(spice("khafil_lpf"), "khafil_lpf")[0]
        top = dict(zip(ports, words[1:-1]))
        (folder / "headroom_replicas.sp").write_text("\n".join(replicas(top, probe.is_flat(cells))) + "\n")
    if name == "loop":
        write_probe(folder, cells)
    (folder / f"{name}.sp").write_text(deck(name, header, netlist, cells))
    text = simulate(folder, name)
    try:
        lines = measure.loop_figures(folder) if name == "loop" else printed(text)
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}")
    if not lines:
        raise SystemExit(f"error: {name}.sp printed no figure")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
