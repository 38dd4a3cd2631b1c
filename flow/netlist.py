"""Writes the calibration logic as placed and routed by the flow (its 6_final.v) as a SPICE subcircuit
of the kit's standard cells, with the ports of spice/khafil_cal_ctrl.sp, for the top level's LVS.

    python3 flow/netlist.py FINAL_V OUT_SPICE
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
BUSES = {"replica": "r"}   # the simulation view's short names


class NetlistError(Exception):
    pass


def cell_ports(text):
    """{cell: [port]} of the .subckt lines of a SPICE library."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def spice_name(net):
    """A Verilog net as a SPICE node: code[3] becomes code3, an escaped name loses its backslash."""
    net = net.strip().lstrip("\\").strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    return f"{BUSES.get(match[1], match[1])}{match[2]}" if match else net


def instances(verilog):
    """[(cell, name, {pin: net})] of a structural netlist; a line that is neither a declaration nor
    an instance fails."""
    body = re.sub(r"//.*", "", verilog)
    start, end = body.find(");"), body.rfind("endmodule")
    if start < 0 or end < 0:
        raise NetlistError("no module in the netlist")
    found = []
    for statement in body[start + 2:end].split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.fullmatch(r"(\w+) (\\\S+|\w+) \((.*)\)", statement)
        if not match:
            raise NetlistError(f"can't read the statement {statement[:80]!r}")
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", match[3]))
        if not pins:
            raise NetlistError(f"instance {match[2]} connects no pin")
        found.append((match[1], match[2], {pin: spice_name(net) for pin, net in pins.items()}))
    return found


def subcircuit(verilog, library, ports):
    """The logic as one .subckt with the given ports, every instance in the library's port order."""
    lines = [f".subckt khafil_cal_ctrl {' '.join(ports)}"]
    for index, (cell, name, pins) in enumerate(instances(verilog)):
        if cell not in library:
            raise NetlistError(f"{name} is a {cell}, which the kit's library lacks")
        nodes = []
        for port in library[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins:
                nodes.append(pins[port])
            elif cell.startswith("sg13g2_inv") and port == "Y":
                # the clock tree's dummy loads leave their outputs open
                nodes.append(f"open{index}")
            else:
                raise NetlistError(f"{name} ({cell}) leaves its pin {port} open")
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
    used = {node for line in lines[1:] for node in line.split()[1:-1]}
    missing = [port for port in ports if port not in used]
    if missing:
        raise NetlistError(f"the netlist never reaches the ports {' '.join(missing)}")
    return "\n".join(lines + [".ends khafil_cal_ctrl"]) + "\n"


def simulation_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "khafil_cal_ctrl.sp").read_text())
    match = re.search(r"(?mi)^\.subckt khafil_cal_ctrl (.*)$", text)
    return match[1].split()


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 flow/netlist.py FINAL_V OUT_SPICE")
    final, out = map(Path, argv)
    for path in (final, CELLS):
        if not path.is_file():
            raise SystemExit(f"error: {path} does not exist")
    try:
        text = subcircuit(final.read_text(), cell_ports(CELLS.read_text()), simulation_ports())
    except NetlistError as error:
        raise SystemExit(f"error: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* khafil_cal_ctrl from {final.name}, written by flow/netlist.py\n" + text)


if __name__ == "__main__":
    main(sys.argv[1:])
