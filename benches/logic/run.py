"""Calibration logic's self-checking bench and reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "khafil_cal_ctrl.sv"

# bench and the one figure it must print
BENCHES = [
    (ROOT / "benches" / "logic" / "khafil_cal_ctrl_tb.sv", "failures"),
    (ROOT / "benches" / "logic" / "khafil_cal_ctrl_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def command(arguments, what):
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def figure(output, name, what):
    """The bench's one line 'name = N'. Any other line that starts with the name is garbled."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(name)]
    values = [re.fullmatch(rf"{name} = (\d+)", line) for line in lines]
    if len(lines) != 1 or values[0] is None:
        raise BenchError(f"{what} printed {len(lines)} lines for {name}, not one 'name = N': {lines}")
    return int(values[0][1])


def run(bench, name, work):
    for path in (RTL, bench):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    binary = work / f"{bench.stem}.vvp"
    compiled = command(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(RTL), str(bench)],
                       f"iverilog on {bench.name}")
    sys.stderr.write(compiled.stderr)

    result = command(["vvp", "-n", str(binary)], f"vvp on {bench.name}")
    value = figure(result.stdout, name, bench.name)

    # the bench's messages, kept off stdout where only figures belong
    for line in result.stdout.splitlines():
        if not line.strip().startswith(name):
            sys.stderr.write(line + "\n")
    sys.stderr.write(result.stderr)
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(name, run(bench, name, work)) for bench, name in BENCHES]
    except BenchError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
