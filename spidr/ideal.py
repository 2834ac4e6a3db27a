"""Ideal second-order 1-bit loop with Boser-Wooley scaling."""

import numpy as np


def mod2(u, gain1=0.5, gain2=0.5):
    """Bitstream (+1/-1) of the ideal loop for input u in units of full scale.

    Both integrators delay, the quantizer decides on the second integrator's state
    and the same decision feeds both DACs.
    """
    u = np.asarray(u, dtype=float)
    x1 = 0.0
    x2 = 0.0
    y = np.empty(u.size)
    for n, value in enumerate(u):
        decision = 1.0 if x2 > 0.0 else -1.0
        y[n] = decision
        x2 += gain2 * (x1 - decision)
        x1 += gain1 * (value - decision)
    return y


def coherent_sine(count, cycles, amplitude, phase=0.0, offset=0):
    """Samples of amplitude*sin(2 pi cycles (n + offset)/count + phase)."""
    n = np.arange(count) + offset
    return amplitude * np.sin(2.0 * np.pi * cycles * n / count + phase)
