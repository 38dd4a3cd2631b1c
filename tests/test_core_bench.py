import re
from pathlib import Path

from pytest import approx

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "benches" / "core.sp").read_text()
NETWORK = (ROOT / "spice" / "khafil_rnet.sp").read_text()

# two heads' contact resistance (35 Ohm) as length of a 2 um rppd body at 260 Ohm/sq
HEADS = 35 / 260 * 2.006


def length(text, name):
    return float(re.search(rf"(?m)^{name} .* l=([\d.]+)u", text)[1])


def chain(prefix):
    """A lift resistor's series units as the length of one resistor with a single pair of heads."""
    lengths = [float(value) for value in re.findall(rf"(?m)^{prefix}\d+ .* l=([\d.]+)u", NETWORK)]
    assert len(lengths) > 1
    return sum(lengths) + (len(lengths) - 1) * HEADS


def test_core_bench_uses_the_filters_resistors():
    # the core bench types the second integrator's network out again, so it must follow the filter's
    assert length(CORE, "xrinp") == length(NETWORK, "xr2p")
    assert length(CORE, "xrlp") == approx(chain("xrl2p"), abs=0.01)
    assert length(CORE, "xr3p") == length(NETWORK, "xr3p")
    parallel = re.search(r"\.param parallel = \{1 / \(2 / ([\d.]+) \+ 1 / ([\d.]+)\)\}", CORE)
    assert (float(parallel[1]), float(parallel[2])) == (length(NETWORK, "xrinp"), length(NETWORK, "xrqp"))
    assert float(re.search(r"parallel / \(parallel \+ ([\d.]+)\)", CORE)[1]) == approx(chain("xrl1p"), abs=0.01)
