import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "benches" / "core.sp").read_text()
LPF = (ROOT / "spice" / "khafil_lpf.sp").read_text()


def length(text, name):
    return float(re.search(rf"(?m)^{name} .* l=([\d.]+)u", text)[1])


def test_core_bench_uses_the_filters_resistors():
    # the core bench types the second integrator's network out again, so it must follow the filter's
    assert length(CORE, "xrinp") == length(LPF, "xr2p")
    assert length(CORE, "xrlp") == length(LPF, "xrl2p")
    assert length(CORE, "xr3p") == length(LPF, "xr3p")
    parallel = re.search(r"\.param parallel = \{1 / \(2 / ([\d.]+) \+ 1 / ([\d.]+)\)\}", CORE)
    assert (float(parallel[1]), float(parallel[2])) == (length(LPF, "xrinp"), length(LPF, "xrqp"))
    assert float(re.search(r"parallel / \(parallel \+ ([\d.]+)\)", CORE)[1]) == length(LPF, "xrl1p")
