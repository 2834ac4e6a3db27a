"""Settled output common mode of both integrators, from the ends of P2 that cm_mismatch wrote."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.records import PERIOD, run_record  # noqa: E402

# At zero input the loop repeats a four-cycle pattern that moves each common mode by a few
# tenths of a millivolt, so two whole patterns are read and the farthest end of P2 is the figure.
WINDOW = 8


def main():
    t, cm1, cm2, dc1, dc2 = run_record("cm.txt", 5)
    if not np.all(np.isfinite([t, cm1, cm2, dc1, dc2])):
        raise SystemExit("cm.txt: a value is not finite")
    last = int(np.floor(t[-1] / PERIOD))
    if last < 2 * WINDOW:
        raise SystemExit(f"cm.txt: {last} cycles, fewer than {2 * WINDOW}")
    ends = (np.arange(last - 2 * WINDOW + 1, last + 1)) * PERIOD - 2e-9
    for name, cm, dc in (("cm1", cm1, dc1[0]), ("cm2", cm2, dc2[0])):
        at_ends = np.interp(ends, t, cm)
        early, late = at_ends[:WINDOW], at_ends[WINDOW:]
        settled = late[np.argmax(np.abs(late))]
        print(f"{name}_dc_mv = {dc:.3f}")
        print(f"{name}_settled_mv = {settled:.3f}")
        print(f"{name}_mean_mv = {late.mean():.3f}")
        print(f"{name}_drift_mv = {late.mean() - early.mean():.3f}")
        print(f"{name}_switching_mv = {late.mean() - dc:.3f}")


if __name__ == "__main__":
    main()
