import json

import numpy as np
import pytest

from model.level import LEVELS, LOW_LEVEL, input_range, read_sweep, write_sweep

GRID = np.array(LEVELS, dtype=float)


def curve(floor_db=90.0, peak_level=-4.0, fall_db_per_db=6.0):
    """SNDR = level + floor_db up to the peak, then falling fast towards 0 dBFS."""
    sndr_db = GRID + floor_db
    above = GRID > peak_level
    sndr_db[above] = peak_level + floor_db - fall_db_per_db * (GRID[above] - peak_level)
    return sndr_db


# known answers

def test_unit_slope_curve():
    found = input_range(GRID, curve())
    assert found["peak_sndr_db"] == pytest.approx(86.0)
    assert found["peak_level_dbfs"] == -4.0
    assert found["zero_sndr_level_dbfs"] == pytest.approx(-90.0)
    assert found["dynamic_range_db"] == pytest.approx(86.0)
    # 86 dB at -4 dBFS, 80 at -3, 74 at -2
    assert found["max_input_dbfs"] == -3.0


def test_floor_moves_the_zero_level_and_not_the_peak_level():
    found = input_range(GRID, curve(floor_db=84.0))
    assert found["zero_sndr_level_dbfs"] == pytest.approx(-84.0)
    assert found["dynamic_range_db"] == pytest.approx(80.0)
    assert found["peak_level_dbfs"] == -4.0
    assert found["max_input_dbfs"] == -4.0


def test_slope_of_the_fit_counts():
    # fitted, not assumed at 1 dB/dB: a unit slope through these points would cross 0 dB at -78 dBFS
    sndr_db = curve()
    low = GRID <= LOW_LEVEL
    sndr_db[low] = 0.9 * (GRID[low] + 80.0)
    found = input_range(GRID, sndr_db)
    assert found["zero_sndr_level_dbfs"] == pytest.approx(-80.0)


def test_whole_sweep_above_the_floor_reads_0_dbfs():
    sndr_db = GRID + 90.0
    sndr_db[GRID > -10] = 79.0 + 0.05 * GRID[GRID > -10]
    found = input_range(GRID, sndr_db)
    assert found["max_input_dbfs"] == 0.0
    assert found["peak_level_dbfs"] == -10.0


def test_peak_below_the_floor_has_no_maximum_input():
    assert input_range(GRID, curve(floor_db=70.0))["max_input_dbfs"] is None


# picking the peak and the maximum input

def test_peak_is_the_larger_of_two_in_either_order():
    levels = [-80, -70, -60, -6, -3]
    low = [10.0, 20.0, 30.0]
    assert input_range(levels, low + [80.0, 82.0])["peak_level_dbfs"] == -3.0
    assert input_range(levels, low + [82.0, 80.0])["peak_level_dbfs"] == -6.0
    assert input_range(levels, low + [82.0, 80.0])["peak_sndr_db"] == 82.0


def test_maximum_input_stops_at_the_first_level_below_the_floor():
    levels = [-80, -70, -60, -6, -4, -2, 0]
    low = [10.0, 20.0, 30.0]
    assert input_range(levels, low + [82.0, 79.0, 77.0, 79.0])["max_input_dbfs"] == -4.0
    assert input_range(levels, low + [82.0, 77.0, 79.0, 79.0])["max_input_dbfs"] == -6.0


# missing or garbled input

@pytest.mark.parametrize("levels, sndr_db", [
    (GRID, curve()[:-1]),
    (GRID[::-1], curve()[::-1]),
    (GRID, np.where(GRID == -6, np.nan, curve())),
    ([], []),
    ([-6.0], [80.0]),
])
def test_rejects_garbled_sweeps(levels, sndr_db):
    with pytest.raises(ValueError):
        input_range(levels, sndr_db)


def test_rejects_too_few_low_levels():
    keep = GRID > -60
    with pytest.raises(ValueError, match="low-level slope"):
        input_range(GRID[keep], curve()[keep])


def test_rejects_a_flat_noise_floor():
    sndr_db = curve()
    sndr_db[GRID <= LOW_LEVEL] = 40.0
    with pytest.raises(ValueError, match="slope"):
        input_range(GRID, sndr_db)


# the run folder's record

def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "level_sweep.json"
    write_sweep(path, GRID, curve())
    levels, sndr_db = read_sweep(path)
    assert np.array_equal(levels, GRID) and np.array_equal(sndr_db, curve())


@pytest.mark.parametrize("text", [
    "[]",
    json.dumps({"level_dbfs": [-6, 0]}),
    json.dumps({"level_dbfs": [-6, 0], "sndr_db": [80.0]}),
    json.dumps({"level_dbfs": [-6, 0], "sndr_db": [80.0, "x"]}),
    "{",
])
def test_sweep_file_rejects_missing_or_garbled(tmp_path, text):
    path = tmp_path / "level_sweep.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)
