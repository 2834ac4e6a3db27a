"""SNDR of the mod_sine bitstream in the 8 kHz band, beside the ideal loop's."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.ideal import mod2  # noqa: E402
from spidr.measure import bits_to_levels, sndr  # noqa: E402
from spidr.records import bitstream, corner_dvdd, modulator_record, strobe_errors  # noqa: E402

FIRST_RUN = 4
FIRST_DECISION = 5
FIRST_COUNTED = 69
COUNT = 4096
TONE_BIN = 2
BAND_BIN = 16
AMPLITUDE = 0.5


def tone():
    """The tone (full scale) at the end of each sampling phase, from cycle FIRST_RUN to the last counted."""
    every = np.arange(FIRST_RUN, FIRST_COUNTED + COUNT)
    return AMPLITUDE * np.sin(2 * np.pi * TONE_BIN / COUNT * (every + 0.5))


def main():
    dvdd = corner_dvdd()
    t, bs, out2, pc = modulator_record()
    levels = bits_to_levels(bitstream(t, bs, FIRST_COUNTED, COUNT, dvdd))
    errors = strobe_errors(t, bs, out2, pc, FIRST_DECISION, FIRST_COUNTED + COUNT - FIRST_DECISION, dvdd)

    # the ideal loop sees the same tone
    ideal = mod2(tone())[FIRST_COUNTED - FIRST_RUN:]

    # for the datasheet's spectrum (doc/plots.py)
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "levels.txt", levels, fmt="%d")

    print(f"sndr_db = {sndr(levels, TONE_BIN, BAND_BIN):.2f}")
    print(f"ideal_sndr_db = {sndr(ideal, TONE_BIN, BAND_BIN):.2f}")
    print(f"bitstream_mean = {np.mean(levels):.5f}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
