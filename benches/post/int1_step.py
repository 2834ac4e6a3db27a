"""Settling time of the first integrator to 0.1% of a full-scale step.

The step's P2 is stretched to 2 us, and the final value is read at its end.
Up to the normal end of that phase the circuit runs as on the normal clock;
the phase length is read from the P2 before the step, and the settling on the
stretched record, so a circuit that has not settled by the end of the phase
reads longer than the phase.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import settling_time, stretched_phase  # noqa: E402
from spidr.records import PERIOD, corner_dvdd, run_record  # noqa: E402

STEP_CYCLE = 8


def main():
    dvdd = corner_dvdd()
    t, p2, record = run_record("step.txt", 3)

    # the integrating phase after the first sampling phase
    # A phase ends where P2 starts to fall, because the P2 switches kick the outputs
    # through their overlap capacitance before the gate reaches mid-rail.
    try:
        t_step, phase = stretched_phase(t, p2, STEP_CYCLE * PERIOD, dvdd / 2, 0.9 * dvdd)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if t[-1] < t_step + 1.9e-6:
        raise SystemExit("stretched record shorter than its 2 us phase")

    before = np.interp(t_step, t, record)
    final = record[-1]
    step = final - before
    settle = settling_time(t, record, t_step, final, step)

    print(f"step_mv = {1e3 * step:.2f}")
    print(f"phase_ns = {1e9 * phase:.1f}")
    print(f"settle_ns = {1e9 * settle:.1f}")


if __name__ == "__main__":
    main()
