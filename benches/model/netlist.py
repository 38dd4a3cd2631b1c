"""The filter's netlist as the model bench reads it, and the bench's own ngspice runs."""
import re
from pathlib import Path

from benches import probe, run

INTEGRATORS = {1: {"core": "xcore1", "drive": ("inp", "inn")},
               2: {"core": "xcore2", "drive": ("o1p", "o1n")}}
NETWORK = "khafil_rnet"


class BenchError(Exception):
    pass


def elements(lines):
    return [probe.element(line) for line in lines if line.strip() and not line.lstrip().startswith(("*", "."))]


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise BenchError(f"can't read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


class Netlist:
    """The filter's elements, the fixture's, and the ports of the cores."""

    def __init__(self):
        self.ports, body = probe.subcircuit(run.spice("khafil_lpf"), "khafil_lpf")
        self.lpf = elements(body)
        self.fixture_text = (run.ROOT / "benches" / "fixture.sp").read_text().splitlines()[1:]
        self.fixture = elements(self.fixture_text)
        core_ports = probe.subcircuit(run.spice("khafil_core"), "khafil_core")[0]
        self.cores = {}
        for number, integrator in INTEGRATORS.items():
            name, nodes, _ = self.find(integrator["core"])
            self.cores[number] = dict(zip(core_ports, nodes))
        self.common_mode = value(self.fixture_source("vvcm"))

    def find(self, name):
        for item in self.lpf:
            if item[0] == name:
                return item
        raise BenchError(f"khafil_lpf has no {name}")

    def fixture_source(self, name):
        for item_name, _, rest in self.fixture:
            if item_name == name:
                return rest[-1]
        raise BenchError(f"the fixture has no {name}")

    def network(self):
        """The instance of the resistor network: its name and {port of khafil_rnet: node of the filter}."""
        ports = probe.subcircuit(run.spice(NETWORK), NETWORK)[0]
        for name, nodes, rest in self.lpf:
            if rest and rest[0] == NETWORK:
                return name, dict(zip(ports, nodes))
        raise BenchError(f"khafil_lpf has no {NETWORK}")


def spice_run(folder, name, text):
    """The log of ngspice on the deck text, written as NAME.sp in folder."""
    (Path(folder) / f"{name}.sp").write_text(text)
    return run.simulate(folder, name)


def printed_values(output, names):
    """Values of 'name = number' lines of an ngspice log, each name exactly once."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"can't read {line!r}") from None
    missing = set(names) - set(found)
    if missing:
        raise BenchError(f"the run printed no {', '.join(sorted(missing))}")
    return found
