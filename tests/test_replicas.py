import re

from benches import probe, run

DECK = (run.ROOT / "benches" / "bias.sp").read_text()


def replicas():
    """{instance: (drain, gate, source)} of the bias bench's cascode replicas, as nets of khafil_bias."""
    found = {}
    for line in DECK.splitlines():
        words = line.split()
        if words and words[-1] == "replica_pmos" and words[0].startswith("x"):
            found[words[0]] = tuple(words[1:4])
    return found


def test_replicas_copy_the_output_cascodes_in_size_and_nets():
    ports, body = probe.subcircuit(run.spice("khafil_bias"), "khafil_bias")
    cascodes = {}
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        name, nodes, rest = probe.element(line)
        if name.startswith("xmpc") and name != "xmpc0":
            cascodes[nodes[0]] = (nodes[1], nodes[2], rest[1:])
    size = re.search(r"^xm dr gr sr br sg13_lv_pmos (.*)$", DECK, re.M)[1].split()
    _, lpf_body = probe.subcircuit(run.spice("khafil_lpf"), "khafil_lpf")
    bias_nets = dict(zip(ports, run.instance(lpf_body, "xbias")[0]))
    outputs = {f"xdut.{bias_nets[port]}": port for port in ports if port.startswith("ib_")}
    found = replicas()
    assert len(found) == 4 == len(cascodes)
    for drain, gate, source in found.values():
        port = outputs[drain]
        assert f"xdut.xbias.{cascodes[port][0]}" == gate
        assert f"xdut.xbias.{cascodes[port][1]}" == source
        assert cascodes[port][2] == size


def test_header_replica_copies_xmh_of_the_replica():
    deck = (run.ROOT / "benches" / "cal.sp").read_text()
    _, body = probe.subcircuit(run.spice("khafil_cal"), "khafil_cal")
    header = next(line for line in body if line.startswith("xmh "))
    _, (drain, gate, source, bulk), rest = probe.element(header)
    size = re.search(r"^xm dr gr sr br sg13_lv_pmos (.*)$", deck.split(".subckt replica_header")[1], re.M)[1].split()
    assert size == rest[1:]
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xheader "))
    assert instance[1:5] == [f"xdut.xcal.{drain}", f"xdut.xcal.{gate}", source, bulk]
    assert "@n.xheader.xm.nsg13_lv_pmos[ids]" in deck and "xdut.xcal.xmh" not in deck
