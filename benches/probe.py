"""Writes the filter with its loops opened for injection probes, for the loop bench.

The copy differs from the filter only in that each core's outputs and each CMFB output reach
their loads through new ports, where the loop bench places its probe sources. The core is opened
at cmc as a schematic, where the OTA and the CMFB are instances, or as an extracted flat netlist,
where the gates of the OTA's PMOS loads are the only PMOS gates on cmc whose drain and source
are both elsewhere. An extraction may write either end of a finger first.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORES = {"xcore1": ("o1p", "o1n"), "xcore2": ("outp", "outn")}


def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?msi)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match[1].split(), match[2].strip("\n").split("\n")


def has_subcircuit(text, name):
    return re.search(rf"(?mi)^\.subckt {name} ", text) is not None


def is_flat(text, ota="khafil_ota"):
    """Whether the text holds khafil_core as one flat netlist, as extracted, rather than as instances."""
    if not has_subcircuit(text, "khafil_core"):
        return False
    return not any(instance_of(line.split()) == ota for line in subcircuit(text, "khafil_core")[1])


def element(line):
    """(name, nodes, rest) of an element line: for an instance the rest is its subcircuit or model
    and its parameters, for a two-terminal element its value."""
    words = line.split()
    if words[0][0].lower() == "x":
        names = [word for word in words[1:] if "=" not in word]
        return words[0], names[:-1], words[len(names):]
    return words[0], words[1:3], words[3:]


def instance_of(words):
    """The subcircuit or model that an element line names, or '' for a plain element."""
    if not words or words[0][0].lower() != "x":
        return ""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def cmc_net(body):
    """The net of the CMFB output in a flat core: the one PMOS diode net that also drives PMOS gates
    whose drain and source are both elsewhere (the OTA's loads). It is found by the devices, since
    a layout that fails LVS keeps only the names of its labelled ports."""
    pmos = [line.split()[1:5] for line in body if instance_of(line.split()) == "sg13_lv_pmos"]
    diodes = {gate for drain, gate, source, _ in pmos if gate in (drain, source)}
    loads = {gate for drain, gate, source, _ in pmos if gate not in (drain, source)}
    found = diodes & loads
    if len(found) != 1:
        raise ValueError(f"khafil_core has {len(found)} PMOS diode nets that also drive loads, not one cmc")
    return found.pop()


def probed_core(text, ota="khafil_ota"):
    ports, body = subcircuit(text, "khafil_core")
    hierarchical = not is_flat(text, ota)
    cmc = "cmc" if hierarchical else cmc_net(body)
    lines, loads, rest = [], 0, 0
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        kind = instance_of(words)
        if kind == ota:
            side = "cmc_ota"
        elif kind == "sg13_lv_pmos" and words[2] == cmc and cmc not in (words[1], words[3]):
            words[2] = "cmc_ota"
            side = "cmc_cmfb"
            loads += 1
        else:
            side = "cmc_cmfb"
        if cmc in words:
            rest += side == "cmc_cmfb"
        words = [side if word == cmc else word for word in words]
        lines.append(" ".join(words))
    if not hierarchical and loads < 2:
        raise ValueError(f"khafil_core has {loads} PMOS gates on cmc with both ends elsewhere, not the OTA's two loads")
    if rest == 0:
        raise ValueError("khafil_core has nothing left on the CMFB side of cmc")
    return [f".subckt khafil_core_probe {' '.join(ports + ['cmc_ota', 'cmc_cmfb'])}", *lines, ".ends khafil_core_probe"]


def probed_filter(text):
    ports, body = subcircuit(text, "khafil_lpf")
    extra, lines, seen = [], [], set()
    for line in body:
        words = line.split()
        if words and words[0] in CORES:
            index = words[0][-1]
            outputs = CORES[words[0]]
            if words[3:5] != list(outputs) or words[-1] != "khafil_core":
                raise ValueError(f"{words[0]} is not wired as expected: {line}")
            words[3:5] = [f"{node}_drive" for node in outputs]
            words[-1:] = [f"cmc_ota{index}", f"cmc_cmfb{index}", "khafil_core_probe"]
            extra += [f"{node}_drive" for node in outputs] + [node for node in outputs if node not in ports]
            extra += [f"cmc_ota{index}", f"cmc_cmfb{index}"]
            seen.add(words[0])
            line = " ".join(words)
        lines.append(line)
    if seen != set(CORES):
        raise ValueError(f"cores missing from khafil_lpf: {sorted(set(CORES) - seen)}")
    return [f".subckt khafil_lpf_probe {' '.join(ports + extra)}", *lines, ".ends khafil_lpf_probe"]


def generate(core_text, ota="khafil_ota"):
    """The probed core and filter, from the text that holds khafil_core, whose OTA instance is of
    the subcircuit ota where the core is a schematic."""
    top = (ROOT / "spice" / "khafil_lpf.sp").read_text()
    head = ["* loop_probe: written by benches/probe.py from khafil_core and khafil_lpf", ""]
    return "\n".join(head + probed_core(core_text, ota) + [""] + probed_filter(top)) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m benches.probe NETLIST OUTPUT")
    try:
        Path(sys.argv[2]).write_text(generate(Path(sys.argv[1]).read_text()))
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: {error}")
