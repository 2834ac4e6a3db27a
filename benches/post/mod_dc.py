"""Triangular-weighted bitstream mean of the mod_dc run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import weighted_mean  # noqa: E402
from spidr.records import bitstream, corner_dvdd, modulator_record, strobe_errors  # noqa: E402

FIRST_DECISION = 5
FIRST_COUNTED = 20
COUNT = 200
TARGET = 0.25


def main():
    dvdd = corner_dvdd()
    t, bs, out2, pc = modulator_record()
    mean = weighted_mean(bitstream(t, bs, FIRST_COUNTED, COUNT, dvdd), COUNT)
    errors = strobe_errors(t, bs, out2, pc, FIRST_DECISION, FIRST_COUNTED + COUNT - FIRST_DECISION, dvdd)

    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error_pct = {100 * abs(mean - TARGET):.4f}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
