"""The row's stimulus: a -6 dBFS coherent tone over 2^16 counted cycles, and its SNDR in 8 kHz."""

import numpy as np

from model.loop import OSR, trace
from spidr.ideal import coherent_sine
from spidr.measure import sndr

COUNT = 2 ** 16          # counted cycles, 16 Hz bins at 2.048 MHz
SETTLE = 256             # cycles run from reset and left out
TONE_BIN = 31            # 968.75 Hz, coherent in the counted record
LEVEL_DB = -6.0


def tone(level_db=LEVEL_DB, count=COUNT):
    """The tone (full scale) of each cycle, from reset, for count counted cycles."""
    total = count + SETTLE
    return coherent_sine(total, TONE_BIN * total / COUNT, 10 ** (level_db / 20))


def tone_run(params, level_db=LEVEL_DB):
    """SNDR (dB) of the tone, and both integrators' differential outputs (V) over the whole run."""
    bits, state1, state2 = trace(tone(level_db), params)
    return sndr(bits[SETTLE:], TONE_BIN, COUNT // (2 * OSR)), state1 * params.vref, state2 * params.vref
