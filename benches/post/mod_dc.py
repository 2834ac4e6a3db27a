"""Triangular-weighted bitstream mean of a modulator run at +0.25 FS (mod_dc, overload).

usage: python3 benches/post/mod_dc.py [FIRST_COUNTED]

FIRST_COUNTED is the first of the 200 counted cycles, 20 for mod_dc.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.measure import weighted_mean  # noqa: E402
from spidr.records import bitstream, corner_dvdd, modulator_record, strobe_errors  # noqa: E402

FIRST_DECISION = 5
FIRST_COUNTED = 20
COUNT = 200
TARGET = 0.25


def first_counted(argv):
    if len(argv) == 1:
        return FIRST_COUNTED
    if len(argv) != 2 or not argv[1].isdigit() or int(argv[1]) <= FIRST_DECISION:
        raise SystemExit(__doc__)
    return int(argv[1])


def main(argv=sys.argv):
    first = first_counted(argv)
    dvdd = corner_dvdd()
    t, bs, out2, pc = modulator_record()
    mean = weighted_mean(bitstream(t, bs, first, COUNT, dvdd), COUNT)
    errors = strobe_errors(t, bs, out2, pc, FIRST_DECISION, first + COUNT - FIRST_DECISION, dvdd)

    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error_pct = {100 * abs(mean - TARGET):.4f}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
