"""SNDR against input level on the row's record, and the input range read from it."""

import json

import numpy as np

from model.tone import tone_run

# 10 dB steps on the straight part, 2 dB from -20 dBFS, 1 dB over the peak and the fall
LEVELS = (-80, -70, -60, -50, -40, -30, -20, -18, -16, -14, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0)
LOW_LEVEL = -40.0        # levels at or below this one set the low-level slope
FLOOR_DB = 78.0          # the SNDR that the maximum input must hold


def sweep(params, levels=LEVELS):
    """SNDR (dB) of the tone at each level (dBFS)."""
    return [tone_run(params, float(level))[0] for level in levels]


def checked(levels, sndr_db):
    levels = np.asarray(levels, dtype=float)
    sndr_db = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr_db.shape or levels.size < 2:
        raise ValueError("levels and SNDR must be 1-D records of the same length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr_db))):
        raise ValueError("levels and SNDR must be finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    return levels, sndr_db


def input_range(levels, sndr_db, floor_db=FLOOR_DB, low_level=LOW_LEVEL):
    """Peak SNDR and its level, dynamic range, and maximum input of a sweep.

    The level of 0 dB SNDR is extrapolated from a straight line fitted to the points at or
    below low_level, and the dynamic range runs from it to the level of the peak. The maximum
    input is the last level, going up from the peak, before the SNDR first falls below
    floor_db; it is None when the peak is below floor_db.
    """
    levels, sndr_db = checked(levels, sndr_db)
    low = levels <= low_level
    if np.count_nonzero(low) < 3:
        raise ValueError(f"need three levels at or below {low_level:g} dBFS for the low-level slope")
    slope, intercept = np.polyfit(levels[low], sndr_db[low], 1)
    if not 0.8 < slope < 1.2:
        raise ValueError(f"low-level slope of {slope:.3g} dB/dB: the noise floor is not level")
    zero_level = -intercept / slope

    peak = int(np.argmax(sndr_db))
    max_input = None
    if sndr_db[peak] >= floor_db:
        top = peak
        while top + 1 < levels.size and sndr_db[top + 1] >= floor_db:
            top += 1
        max_input = float(levels[top])
    return {
        "peak_sndr_db": float(sndr_db[peak]),
        "peak_level_dbfs": float(levels[peak]),
        "zero_sndr_level_dbfs": float(zero_level),
        "dynamic_range_db": float(levels[peak] - zero_level),
        "max_input_dbfs": max_input,
    }


def write_sweep(path, levels, sndr_db):
    levels, sndr_db = checked(levels, sndr_db)
    path.write_text(json.dumps({"level_dbfs": levels.tolist(), "sndr_db": sndr_db.tolist()}, indent=1))


def read_sweep(path):
    """Levels (dBFS) and SNDR (dB) of a sweep that write_sweep saved."""
    data = json.loads(path.read_text())
    try:
        return checked(data["level_dbfs"], data["sndr_db"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a level sweep ({error})") from None
