"""Triangular-weighted bitstream mean of the mod_dc run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import weighted_mean  # noqa: E402
from spidr.records import bitstream, corner_dvdd, run_record  # noqa: E402

FIRST_COUNTED = 69
COUNT = 200
TARGET = 0.25


def main():
    t, v = run_record("bs.txt", 2)
    mean = weighted_mean(bitstream(t, v, FIRST_COUNTED, COUNT, corner_dvdd()), COUNT)

    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error_pct = {100 * abs(mean - TARGET):.4f}")


if __name__ == "__main__":
    main()
