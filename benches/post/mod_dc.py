"""Triangular-weighted bitstream mean of the mod_dc run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import sample_logic, weighted_mean  # noqa: E402

PERIOD = 1 / 2.048e6
FIRST_COUNTED = 69
COUNT = 200
TARGET = 0.25


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    data = np.loadtxt(run / "bs.txt", ndmin=2)
    if data.shape[1] != 2:
        raise SystemExit("bs.txt: expected time and v(bs) columns")

    # the decision of cycle k holds through its P2
    cycles = np.arange(FIRST_COUNTED, FIRST_COUNTED + COUNT)
    bits = sample_logic(data[:, 0], data[:, 1], (cycles + 0.75) * PERIOD, high=dvdd)
    mean = weighted_mean(bits, COUNT)

    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error_pct = {100 * abs(mean - TARGET):.4f}")


if __name__ == "__main__":
    main()
