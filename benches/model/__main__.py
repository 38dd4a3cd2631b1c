"""Runs the model bench at the corner that signoff sets."""
import os

# small matrices, beside the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import json  # noqa: E402
import sys  # noqa: E402

from benches import run  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.model.blocks import Blocks  # noqa: E402
from benches.model.calibrate import Calibration  # noqa: E402
from benches.model.compare import Comparison  # noqa: E402
from benches.model.netlist import BenchError  # noqa: E402
from benches.model.predict import Prediction  # noqa: E402
from khafil_model import ModelError, describe  # noqa: E402


def figures(folder, header, cells, vdd, temperature, corner):
    fitted = Blocks(folder, header, cells, vdd).fit()
    comparison = Comparison(folder, header, cells)
    transistors = comparison.transistors()
    prediction = Prediction(fitted, temperature)
    lines, table = comparison.lines(prediction, transistors)
    lines += prediction.lines()
    calibration = Calibration(prediction, corner)
    lines += calibration.lines()
    description = describe(prediction.model(7), table)
    description["calibration"] = calibration.description()
    (folder / "model.json").write_text(json.dumps(description, indent=1) + "\n")
    return lines


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m benches.model (run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)")
    folder, header, netlist, _ = run.handed_over()
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; signoff runs this bench")
    try:
        lines = figures(folder, header, netlist, vdd, temperature, corner)
    except (MeasureError, ModelError, BenchError) as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
