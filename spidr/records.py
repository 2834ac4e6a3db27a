"""Records that the benches write in their run folders."""

import os
from pathlib import Path

import numpy as np

from spidr.measure import crossings, decision_errors, sample_logic

PERIOD = 1 / 2.048e6


def read_columns(path, columns):
    """The columns of a wrdata file, which must hold exactly that many."""
    path = Path(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise ValueError(f"{path.name}: expected {columns} columns, found {data.shape[1]}")
    return data.T


def run_record(name, columns):
    """A file that the deck wrote in its signoff run folder."""
    return read_columns(Path(os.environ["SIGNOFF_DIR"]) / name, columns)


def corner_dvdd():
    return float(os.environ["SIGNOFF_DVDD"])


def bitstream(t, v, first_cycle, count, high):
    """Decisions of count cycles from first_cycle, as 0/1.

    The decision of cycle k holds through its P2, so it is read at (k + 0.75) periods.
    """
    cycles = np.arange(first_cycle, first_cycle + count)
    return sample_logic(t, v, (cycles + 0.75) * PERIOD, high=high)


def modulator_record(name="mod.txt"):
    """Time, bitstream, comparator input and strobe that a modulator deck wrote."""
    return run_record(name, 4)


def strobe_errors(t, bs, out2, pc, first_cycle, count, high):
    """Decisions of count cycles that disagree with the sign of OUT2 at their strobe.

    The strobe of cycle k rises early in its P1, and its decision shows on BS in the same cycle.
    """
    rises = crossings(t, pc, high / 2, True)
    cycles = np.arange(first_cycle, first_cycle + count)
    index = np.searchsorted(rises, cycles * PERIOD)
    if index.size and index[-1] >= rises.size:
        raise ValueError("the record has fewer strobes than cycles")
    strobes = rises[index]
    if np.any(strobes >= (cycles + 0.5) * PERIOD):
        raise ValueError("a cycle has no strobe in its sampling phase")
    out2_at_strobe = np.interp(strobes, t, out2)
    return decision_errors(out2_at_strobe, bitstream(t, bs, first_cycle, count, high))
