"""SNDR of the mod_sine bitstream in the 8 kHz band, beside the ideal loop's."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from spidr.ideal import mod2  # noqa: E402
from spidr.measure import bits_to_levels, sample_logic, sndr  # noqa: E402

PERIOD = 1 / 2.048e6
FIRST_RUN = 4
FIRST_COUNTED = 69
COUNT = 4096
TONE_BIN = 2
BAND_BIN = 16
AMPLITUDE = 0.5


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    data = np.loadtxt(run / "bs.txt", ndmin=2)
    if data.shape[1] != 2:
        raise SystemExit("bs.txt: expected time and v(bs) columns")

    cycles = np.arange(FIRST_COUNTED, FIRST_COUNTED + COUNT)
    bits = sample_logic(data[:, 0], data[:, 1], (cycles + 0.75) * PERIOD, high=dvdd)
    measured = sndr(bits_to_levels(bits), TONE_BIN, BAND_BIN)

    # the ideal loop sees the same tone at the end of each sampling phase
    every = np.arange(FIRST_RUN, FIRST_COUNTED + COUNT)
    tone = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN / COUNT * (every + 0.5))
    ideal = mod2(tone)[FIRST_COUNTED - FIRST_RUN:]

    print(f"sndr_db = {measured:.2f}")
    print(f"ideal_sndr_db = {sndr(ideal, TONE_BIN, BAND_BIN):.2f}")
    print(f"bitstream_mean = {np.mean(bits_to_levels(bits)):.5f}")


if __name__ == "__main__":
    main()
