"""The cm_mismatch post on records written like the deck's cm.txt."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "cm_mismatch.py"
PERIOD = 1 / 2.048e6
CYCLES = 17
POINTS = 50  # a cycle


def record(ends1, ends2, dc1=-3.0, dc2=4.0):
    """Each common mode held at its cycle's value from 0.1 of a period into the cycle, so the
    end of P2 of cycle k (2 ns before its end) reads ends[k]."""
    t = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    cycle = np.minimum(((t - 0.1 * PERIOD) / PERIOD).astype(int), CYCLES - 1)
    cycle = np.maximum(cycle, 0)
    cm1 = np.asarray(ends1)[cycle]
    cm2 = np.asarray(ends2)[cycle]
    return np.column_stack([t, cm1, cm2, np.full(t.size, dc1), np.full(t.size, dc2)])


def run(tmp_path, data):
    np.savetxt(tmp_path / "cm.txt", data)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def ends(early, late):
    """Cycle values whose ends of P2 1 to 16 read early (1 to 8) and late (9 to 16)."""
    return [0.0] + list(early) + list(late)


@pytest.mark.parametrize("late", [[1.0, -9.0, 2.0, 3.0, 1.0, 2.0, 3.0, 1.0],
                                  [1.0, 2.0, 3.0, 1.0, 2.0, 3.0, -9.0, 1.0]])
def test_the_farthest_late_end_is_the_figure(tmp_path, late):
    code, figures = run(tmp_path, record(ends([0.0] * 8, late), ends([5.0] * 8, [6.0] * 8)))
    assert code == 0
    assert figures["cm1_settled_mv"] == pytest.approx(-9.0)
    assert figures["cm1_mean_mv"] == pytest.approx(np.mean(late))
    assert figures["cm1_drift_mv"] == pytest.approx(np.mean(late))
    assert figures["cm1_dc_mv"] == pytest.approx(-3.0)
    assert figures["cm1_switching_mv"] == pytest.approx(np.mean(late) + 3.0)
    assert figures["cm2_settled_mv"] == pytest.approx(6.0)
    assert figures["cm2_drift_mv"] == pytest.approx(1.0)


def test_a_positive_excursion_wins_over_a_smaller_negative_one(tmp_path):
    late = [12.0, -11.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    code, figures = run(tmp_path, record(ends([0.0] * 8, late), ends([0.0] * 8, [0.0] * 8)))
    assert code == 0
    assert figures["cm1_settled_mv"] == pytest.approx(12.0)


def test_a_garbled_record_fails(tmp_path):
    data = record(ends([0.0] * 8, [1.0] * 8), ends([0.0] * 8, [1.0] * 8))
    data[300, 1] = np.nan
    code, _ = run(tmp_path, data)
    assert code != 0
    code, _ = run(tmp_path, data[:, :4])
    assert code != 0
    code, _ = run(tmp_path, data[: 5 * POINTS])
    assert code != 0


def test_a_missing_record_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "settled" not in done.stdout
