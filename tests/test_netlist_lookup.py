import os

import pytest

from benches import run
from benches.miller import run as miller
from benches.model import __main__ as model

LEAVES = run.spice("khafil_bias") + run.spice("khafil_trim")
CORE = ".subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss\n.ends khafil_core\n"

# every command bench of signoff/khafil.toml
BENCHES = {"loop": lambda: run.main(["loop"]), "headroom": lambda: run.main(["headroom"]),
           "model": lambda: model.main([]), "miller": miller.main}


def hand_over(folder, monkeypatch, cells):
    (folder / "header.spice").write_text("* corner\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    for name, value in (("DIR", folder), ("HEADER", folder / "header.spice"), ("NETLIST", folder / "cells.spice"),
                        ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_stops_without_the_core(tmp_path, monkeypatch, bench):
    hand_over(tmp_path, monkeypatch, LEAVES)
    with pytest.raises(SystemExit) as stop:
        BENCHES[bench]()
    assert str(stop.value).startswith("error:") and "holds no khafil_core" in str(stop.value)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.spice", "header.spice"]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_stops_when_the_netlist_is_missing(tmp_path, monkeypatch, bench):
    hand_over(tmp_path, monkeypatch, None)
    with pytest.raises(SystemExit) as stop:
        BENCHES[bench]()
    assert str(stop.value) == f"error: {tmp_path / 'cells.spice'} does not exist"


def test_lookup_passes_the_core_on(tmp_path, monkeypatch):
    hand_over(tmp_path, monkeypatch, LEAVES + CORE)
    folder, header, netlist, cells = run.handed_over()
    assert (folder, netlist, cells) == (tmp_path, tmp_path / "cells.spice", LEAVES + CORE)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(SystemExit):
        run.handed_over()


def test_an_aborted_transient_fails_the_bench(tmp_path, monkeypatch):
    # ngspice goes on after a transient that stopped on its time step and exits 0
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\necho 'tran simulation(s) aborted'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(SystemExit):
        run.simulate(tmp_path, "deck")
