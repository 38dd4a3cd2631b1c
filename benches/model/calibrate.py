"""The calibrated f-3dB over the whole R*C range at this corner: the replica's decision, the
logic's table and the filter's own f-3dB at the chosen code, with every term at its worst."""
import numpy as np

from benches import run
from benches.model import CLOCK_ERROR, COMPARATOR_OFFSET_BAND, NOMINAL_RC, RC_POINTS, RC_RANGE, REPLICA_MISMATCH
from khafil_model import Terms, read_table
from khafil_model.calibration import CHARGE_TIME, TARGET_HZ, decisions, worst, worst_at_points

TERMS = Terms((COMPARATOR_OFFSET_BAND[1] - COMPARATOR_OFFSET_BAND[0]) / 2, REPLICA_MISMATCH, CLOCK_ERROR,
              (COMPARATOR_OFFSET_BAND[1] + COMPARATOR_OFFSET_BAND[0]) / 2)
RTL = run.ROOT / "rtl" / "khafil_cal_ctrl.sv"


class Calibration:
    """The sweep of a die's R*C, relative to nominal, with this corner's OTAs, trim arrays and
    replica. The filter's resistors and the replica's time scale together, so the OTAs keep the
    gain fitted at the corner."""

    def __init__(self, prediction, corner, table_path=RTL):
        fitted = prediction.fitted
        self.corner, self.replica, self.record = corner, fitted.replica, fitted.replica_record
        self.rc_corner = fitted.passives.r2 * fitted.trims[1][7].c_through / NOMINAL_RC
        self.rc = np.linspace(*RC_RANGE, RC_POINTS)
        scales = self.rc / self.rc_corner
        self.f3db = prediction.f3db_scaled(scales)
        self.ideal = prediction.f3db_scaled(scales, ideal=True)
        self.low, self.high = decisions(self.replica, scales, TERMS)
        self.nominal = self.replica.search(scales)
        self.own = int(self.replica.search(1.0, TERMS.offset_centre)[0])
        self.table = read_table(table_path)
        self.own_f3db = float(prediction.f3db_scaled([1.0])[self.table[self.own], 0])
        self.errors, self.chosen = worst_at_points(self.f3db, self.low, self.high, self.table)
        self.worst, self.at = worst(self.errors)

    def lines(self):
        at, record = self.at, self.record
        replica_code = int(self.chosen[at])
        code = self.table[replica_code]
        ideal = (self.ideal[code, at] / TARGET_HZ - 1) * 100
        term = (self.f3db[code, at] / self.ideal[code, at] - 1) * 100
        return [f"* replica: tap {record['tap_of_vdd']:.4f} of vdd, 8RC {record['tau_s'][14] * 1e9:.1f} ns at code 14,"
                f" this corner's R*C {self.rc_corner:.4f} of nominal, replica code {self.own} there",
                f"* this corner's die: code {self.table[self.own]}, f-3dB {self.own_f3db:.1f} Hz"
                f" ({(self.own_f3db / TARGET_HZ - 1) * 100:+.3f}%) at the offset band's centre, with no mismatch or clock error",
                f"* calibrated error: {self.errors.min():+.3f}% to {self.errors.max():+.3f}% over R*C"
                f" {self.rc[0]:.2f} to {self.rc[-1]:.2f} ({len(self.rc)} points), offset"
                f" {COMPARATOR_OFFSET_BAND[0] * 1e3:.2f} to {COMPARATOR_OFFSET_BAND[1] * 1e3:.2f} mV,"
                f" replica {TERMS.mismatch * 100:.1f}%, clock {TERMS.clock * 1e6:.0f} ppm,"
                f" sampled {(self.replica.charge - CHARGE_TIME) * 1e9:.2f} ns after the strobe",
                f"* worst at R*C {self.rc[at]:.4f}: code {code} from replica code {replica_code}"
                f" ({self.low[at]} to {self.high[at]} with the terms, {self.nominal[at]} without),"
                f" ideal OTAs {ideal:+.3f}%, OTA term {term:+.3f}%",
                f"cal_error_worst_pct = {self.worst:.3f}"]

    def description(self):
        """The sweep for model.json, with every code's f-3dB, so that a table can be chosen from it."""
        return {"corner": self.corner, "rc_corner": self.rc_corner, "rc": self.rc.tolist(),
                "f3db_hz": self.f3db.tolist(), "low": self.low.tolist(), "high": self.high.tolist(),
                "nominal": self.nominal.tolist(), "table": list(self.table), "worst_pct": self.worst,
                "terms": vars(TERMS),
                "replica": {"offsets_v": self.replica.offsets.tolist(), "times_s": self.replica.times.tolist(),
                            "charge_s": self.replica.charge, **self.record}}
