"""Settling time of the first integrator to 0.1% of a full-scale step.

The final value is taken from the copy whose P2 lasts 2 us. The normal-clock
waveform is read up to the end of its P2, and the stretched one after it, so a
circuit that has not settled by the end of the phase reads longer than the phase.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import crossings, settling_time  # noqa: E402
from spidr.records import PERIOD, corner_dvdd, run_record  # noqa: E402

STEP_CYCLE = 8


def main():
    dvdd = corner_dvdd()
    t, p2, normal, stretched = run_record("step.txt", 4)

    # the integrating phase after the first sampling phase
    # The phase ends where P2 starts to fall, because the P2 switches kick the outputs
    # through their overlap capacitance before the gate reaches mid-rail.
    rises = crossings(t, p2, dvdd / 2, True)
    falls = crossings(t, p2, 0.9 * dvdd, False)
    rises = rises[rises > STEP_CYCLE * PERIOD]
    if rises.size == 0:
        raise SystemExit("no P2 edge after the first sampling phase")
    t_step = rises[0]
    falls = falls[falls > t_step]
    if falls.size == 0:
        raise SystemExit("the normal-clock P2 never ends")
    t_end = falls[0]

    before = np.interp(t_step, t, normal)
    final = stretched[-1]
    step = final - before
    if t[-1] < t_step + 1.9e-6:
        raise SystemExit("stretched record shorter than its 2 us phase")
    record = np.where(t <= t_end, normal, stretched)
    settle = settling_time(t, record, t_step, final, step)

    print(f"step_mv = {1e3 * step:.2f}")
    print(f"phase_ns = {1e9 * (t_end - t_step):.1f}")
    print(f"settle_ns = {1e9 * settle:.1f}")


if __name__ == "__main__":
    main()
