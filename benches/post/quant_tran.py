"""Strobe delay, decision time, Y lead over P2D and wrong decisions of the quantizer."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import crossings  # noqa: E402
from spidr.records import PERIOD, corner_dvdd, run_record  # noqa: E402

FIRST, LAST = 2, 9


def first_in(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise SystemExit(f"no edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return inside[0]


def main():
    dvdd = corner_dvdd()
    t, p1, pc, p2d, y, q = run_record("quant.txt", 6)
    half, high, low = dvdd / 2, 0.9 * dvdd, 0.1 * dvdd

    strobe, decision, lead, errors = [], [], [], 0
    for k in range(FIRST, LAST + 1):
        start, stop = k * PERIOD, (k + 1) * PERIOD
        t_p1 = first_in(crossings(t, p1, half, True), start, stop)
        t_pc = first_in(crossings(t, pc, half, True), start, stop)
        t_p2d = first_in(crossings(t, p2d, half, True), start, stop)

        # input is positive in even cycles
        want = k % 2 == 0
        t_q = first_in(crossings(t, q, high if want else low, want), t_pc, stop)
        t_y = first_in(crossings(t, y, high if want else low, want), t_pc, stop)
        got = np.interp(stop - 0.05 * PERIOD, t, y) > half
        errors += got != want

        strobe.append(t_pc - t_p1)
        decision.append(t_q - t_pc)
        lead.append(t_p2d - t_y)

    print(f"strobe_ns = {1e9 * min(strobe):.2f}")
    print(f"strobe_max_ns = {1e9 * max(strobe):.2f}")
    print(f"decision_ns = {1e9 * max(decision):.3f}")
    print(f"y_ahead_ns = {1e9 * min(lead):.1f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
