import re

import pytest

from benches import probe, run


def symbol_pins(name):
    text = (run.ROOT / "xschem" / f"{name}.sym").read_text()
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=\w+\}", text, re.M)


@pytest.mark.parametrize("name", ["khafil_lpf_cal", "khafil_lpf"])
def test_symbol_pins_in_the_subcircuits_order(name):
    ports, _ = probe.subcircuit(run.spice(name), name)
    assert symbol_pins(name) == ports
