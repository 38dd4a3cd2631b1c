"""The calibration logic through the kit's stock OpenROAD flow, judged at its slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "khafil_cal_ctrl" / "config.mk"
SLACK_TCL = Path(__file__).with_name("slack.tcl")
WORK = ROOT / "build" / "flow"
BLOCK = Path("ihp-sg13g2") / "khafil_cal_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATE_PERCENT = 5

# any slack this large means that no path was timed
UNTIMED_NS = 1e3


class FlowError(Exception):
    pass


def route_violations(report, metrics):
    """Violations left by the detailed router: its final report and its metrics must agree."""
    listed = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif not line.strip():
            continue
        elif not (listed and line[0].isspace()):
            raise FlowError(f"unreadable line {number} of the router's report: {line!r}")

    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the router's metrics ({error})") from error
    if type(counted) is not int or counted < 0:
        raise FlowError(f"the router's metrics give {counted!r} violations")
    if counted != listed:
        raise FlowError(f"the router's metrics give {counted} violations and its report lists {listed}")
    return counted


def sdc_derate_percent(sdc):
    """Derate that the flow repaired against, from the SDC that it wrote last."""
    factors = {}
    for line in sdc.splitlines():
        found = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*", line)
        if found:
            if found[1] in factors:
                raise FlowError(f"the flow's SDC sets the {found[1]} derate twice")
            try:
                factors[found[1]] = float(found[2])
            except ValueError as error:
                raise FlowError(f"unreadable derate in the flow's SDC: {line!r}") from error
    if set(factors) != {"early", "late"}:
        raise FlowError("the flow's SDC lacks an early or a late set_timing_derate")
    early = (1.0 - factors["early"]) * 100
    late = (factors["late"] - 1.0) * 100
    if abs(early - late) > 1e-6:
        raise FlowError(f"the flow's SDC derates early by {early:g}% and late by {late:g}%")
    return late


def slack(log):
    """Worst setup and hold slack in ns from a run of slack.tcl."""
    values = {}
    checking = False
    for line in log.splitlines():
        if line == "check_setup begin":
            checking = True
        elif line == "check_setup end":
            checking = False
        elif checking and line.strip():
            raise FlowError(f"check_setup warns: {line}")
        found = re.fullmatch(r"(endpoints|setup_slack|hold_slack) (\S+)", line)
        if found:
            if found[1] in values:
                raise FlowError(f"{found[1]} printed twice")
            try:
                values[found[1]] = float(found[2])
            except ValueError as error:
                raise FlowError(f"unreadable {found[1]}: {found[2]!r}") from error

    if set(values) != {"endpoints", "setup_slack", "hold_slack"}:
        raise FlowError(f"the slack report gives only {sorted(values)}")
    if values["endpoints"] < 1:
        raise FlowError("the slack report times no endpoint")
    for name in ("setup_slack", "hold_slack"):
        if not math.isfinite(values[name]) or abs(values[name]) >= UNTIMED_NS:
            raise FlowError(f"{name} of {values[name]} ns: the path is not timed")
    return values["setup_slack"], values["hold_slack"]


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"missing {path}") from error


def run(command, log, environment=None):
    try:
        with open(log, "w") as output:
            finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise FlowError(f"{command[0]} did not start: {error}") from error
    if finished.returncode:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with {finished.returncode}, see {log}\n{tail}")


def liberty(make, corner):
    """The flow's own Liberty for one corner."""
    variable = f"{corner.upper()}_LIB_FILES"
    try:
        printed = subprocess.run([*make, "-s", "--no-print-directory", f"print-{variable}"],
                                 capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"make did not start: {error}") from error
    files = [line.split(":", 1)[1].split() for line in printed.stdout.splitlines()
             if line.startswith(f"{variable}:")]
    if printed.returncode or len(files) != 1 or len(files[0]) != 1 or not Path(files[0][0]).is_file():
        raise FlowError(f"no single Liberty file in the flow's {variable}: {printed.stdout}{printed.stderr}")
    return files[0][0]


def main(settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *settings]

    # Flow, from scratch
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    run(make, WORK / "flow.log")
    print(f"flow ran in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # Routing
    violations = route_violations(read(WORK / "reports" / BLOCK / "5_route_drc.rpt"),
                                  read(WORK / "logs" / BLOCK / "5_2_route.json"))

    # Slack, one corner a session
    results = WORK / "results" / BLOCK
    repaired = sdc_derate_percent(read(results / "6_final.sdc"))
    if abs(repaired - DERATE_PERCENT) > 1e-6:
        raise FlowError(f"the flow repaired against {repaired:g}% of derate, the report applies {DERATE_PERCENT}%")
    slacks = {}
    for corner in CORNERS:
        environment = dict(os.environ, FLOW_LIBERTY=liberty(make, corner), FLOW_RESULTS=str(results),
                           FLOW_DERATE_PERCENT=str(DERATE_PERCENT))
        log = WORK / f"slack_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_TCL)], log, environment)
        slacks[corner] = slack(read(log))

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"derate_percent = {DERATE_PERCENT}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
