import json
import tomllib
from pathlib import Path

import pytest

from benches.flow import run
from benches.flow.run import FlowError

ROOT = Path(__file__).resolve().parent.parent

# three entries of a report that the detailed router wrote on this block after its first iteration
ROUTER_REPORT = """violation type: Metal Spacing
\tsrcs: net:net9
\tbbox = (30.1350, 42.9400) - (30.3400, 43.1150) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_023_ net:clknet_0_clk
\tbbox = (49.0600, 50.1250) - (49.3400, 50.3000) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_083_
\tbbox = (49.3400, 74.4400) - (49.5450, 74.6150) on Layer Metal2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 71, "detailedroute__route__drc_errors": count})


SLACK_LOG = """OpenROAD 26Q2
check_setup begin
check_setup end
Startpoint: cal_en (input port clocked by clk)
worst slack max 23.3191
worst slack min 0.2928
endpoints 50
setup_slack 23.3191
hold_slack 0.2928
"""

SDC = """create_clock -name clk -period 40.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# Route violations

def test_router_report_gives_its_count():
    assert run.route_violations(ROUTER_REPORT, metrics(3)) == 3


def test_clean_router_report_is_empty():
    assert run.route_violations("", metrics(0)) == 0


@pytest.mark.parametrize("count", [0, 2, 71])
def test_router_report_and_metrics_must_agree(count):
    with pytest.raises(FlowError):
        run.route_violations(ROUTER_REPORT, metrics(count))


@pytest.mark.parametrize("text", ["", "{}", "{\"detailedroute__route__drc_errors\": \"none\"}", "drc_errors 0",
                                  "{\"detailedroute__route__drc_errors\": -1}"])
def test_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        run.route_violations("", text)


@pytest.mark.parametrize("text", ["\tsrcs: net:net9\n", "Number of violations = 0\n", ROUTER_REPORT + "truncated"])
def test_garbled_router_report_fails(text):
    with pytest.raises(FlowError):
        run.route_violations(text, metrics(text.count("violation type:")))


# Derate of the flow's SDC

def test_sdc_derate():
    assert run.sdc_derate_percent(SDC) == pytest.approx(5)
    assert run.sdc_derate_percent(SDC.replace("0.95", "0.90").replace("1.05", "1.10")) == pytest.approx(10)


@pytest.mark.parametrize("text", [SDC.replace("set_timing_derate -late 1.0500\n", ""), SDC.replace("0.9500", "0.9000"),
                                  SDC + "set_timing_derate -late 1.0500\n", "", SDC.replace("1.0500", "late")])
def test_wrong_sdc_derate_fails(text):
    with pytest.raises(FlowError):
        run.sdc_derate_percent(text)


# Slack

def test_slack_log_gives_setup_then_hold():
    assert run.slack(SLACK_LOG) == (23.3191, 0.2928)
    swapped = SLACK_LOG.replace("setup_slack 23.3191", "setup_slack -0.2928").replace("hold_slack 0.2928", "hold_slack 23.3191")
    assert run.slack(swapped) == (-0.2928, 23.3191)


@pytest.mark.parametrize("change", [
    ("hold_slack 0.2928\n", ""),
    ("setup_slack 23.3191", "setup_slack 23.3l91"),
    ("hold_slack 0.2928", "hold_slack 1000000000000000019884624838656.0000"),
    ("setup_slack 23.3191", "setup_slack nan"),
    ("endpoints 50", "endpoints 0"),
    ("check_setup end", "Warning: There are 13 unconstrained endpoints.\ncheck_setup end"),
    ("hold_slack 0.2928", "hold_slack 0.2928\nhold_slack 0.1000"),
])
def test_garbled_slack_log_fails(change):
    with pytest.raises(FlowError):
        run.slack(SLACK_LOG.replace(*change))


def test_missing_slack_log_fails():
    with pytest.raises(FlowError):
        run.slack("")


# The whole script on a flow that is stood in for

def fake_flow(work, violations=0, derate="0.9500"):
    def fake_run(command, log, environment=None):
        if command[0] == "make":
            for folder, name, text in [("reports", "5_route_drc.rpt", ROUTER_REPORT if violations else ""),
                                       ("logs", "5_2_route.json", metrics(violations)),
                                       ("results", "6_final.sdc", SDC.replace("0.9500", derate))]:
                (work / folder / run.BLOCK).mkdir(parents=True, exist_ok=True)
                (work / folder / run.BLOCK / name).write_text(text)
            Path(log).write_text("")
        else:
            fast = environment["FLOW_LIBERTY"] == "fast.lib"
            Path(log).write_text(SLACK_LOG.replace("0.2928", "0.1238") if fast else SLACK_LOG)
    return fake_run


@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(run, "WORK", tmp_path / "flow")
    monkeypatch.setattr(run, "liberty", lambda make, corner: f"{corner}.lib")
    return tmp_path / "flow"


def test_script_prints_the_locked_figures(stood_in, monkeypatch, capsys):
    monkeypatch.setattr(run, "run", fake_flow(stood_in))
    run.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"route_violations": "0", "setup_slack_slow_ns": "23.3191", "hold_slack_slow_ns": "0.2928",
                       "setup_slack_fast_ns": "23.3191", "hold_slack_fast_ns": "0.1238", "derate_percent": "5"}

    limits = tomllib.loads((ROOT / "signoff" / "khafil.limits.toml").read_text())
    locked = {row["figure"] for row in limits["spec"] if row["name"].startswith("cal_flow_")}
    assert locked == {f"flow.{name}" for name in printed}


def test_script_refuses_a_flow_repaired_against_another_derate(stood_in, monkeypatch, capsys):
    monkeypatch.setattr(run, "run", fake_flow(stood_in, derate="0.9000"))
    with pytest.raises(FlowError):
        run.main([])
    assert capsys.readouterr().out == ""


def test_script_fails_when_a_report_is_missing(stood_in, monkeypatch, capsys):
    def no_reports(command, log, environment=None):
        Path(log).write_text("")
    monkeypatch.setattr(run, "run", no_reports)
    with pytest.raises(FlowError):
        run.main([])
    assert capsys.readouterr().out == ""


def test_script_fails_without_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        run.main([])


def test_failing_command_fails(tmp_path):
    with pytest.raises(FlowError):
        run.run(["false"], tmp_path / "false.log")


def test_missing_program_fails(tmp_path):
    with pytest.raises(FlowError):
        run.run([str(tmp_path / "missing")], tmp_path / "missing.log")
