"""Bit-exact model of rtl/sinc3.sv, the sinc3 decimate-by-128 filter."""

import numpy as np

RATIO = 128
WIDTH = 23
SHIFT = 6
CODE_MAX = 32767
CODE_MIN = -32768


def wrap(value):
    """value as a WIDTH-bit two's-complement number."""
    half = 1 << (WIDTH - 1)
    return (value + half) % (1 << WIDTH) - half


def decimate(bits):
    """Codes of the decimator for a bitstream of 0 and 1, in order.

    Bit m is the sample that the filter takes at clock edge m after reset. A
    trailing part of a decimation period gives no code.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < RATIO:
        raise ValueError(f"need a 1-D bitstream of at least {RATIO} bits, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("the bitstream holds values other than 0 and 1")

    integ1 = integ2 = integ3 = 0
    delay1 = delay2 = delay3 = 0
    codes = []
    for m, bit in enumerate(bits):
        x = 1 if bit else -1

        # combs at the output rate, on the integrator values ahead of this edge
        if m % RATIO == RATIO - 1:
            comb1 = wrap(integ3 - delay1)
            comb2 = wrap(comb1 - delay2)
            comb3 = wrap(comb2 - delay3)
            delay1, delay2, delay3 = integ3, comb1, comb2
            codes.append(min(max(comb3 >> SHIFT, CODE_MIN), CODE_MAX))

        integ1, integ2, integ3 = wrap(integ1 + x), wrap(integ2 + integ1), wrap(integ3 + integ2)

    return np.array(codes, dtype=np.int64)
