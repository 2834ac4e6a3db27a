"""Fraction of a common-mode error that each switched cmfb removes per cycle, from cmfb_step's record."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.records import PERIOD, run_record  # noqa: E402

# ratios are taken while the error stands well above the four-cycle pattern of the settled loop
FLOOR_MV = 2.0


def main():
    t, cm1, cm2 = run_record("step.txt", 3)
    last = int(np.floor(t[-1] / PERIOD))
    ends = np.arange(2, last + 1) * PERIOD - 2e-9
    for name, cm in (("cm1", cm1), ("cm2", cm2)):
        at_ends = np.interp(ends, t, cm)
        error = at_ends - at_ends[-8:].mean()
        steps = np.flatnonzero(np.abs(error[1:]) > FLOOR_MV)
        ratio = np.exp(np.mean(np.log(error[steps + 1] / error[steps])))
        print(f"{name}_first_error_mv = {error[0]:.3f}")
        print(f"{name}_correction = {1 - ratio:.4f}")
        print(f"{name}_cycles_counted = {steps.size}")
        print(f"{name} error at the ends of P2 (mV): " + " ".join(f"{e:.2f}" for e in error[:12]))


if __name__ == "__main__":
    main()
