"""Known answers for the int1_step post on records written like the deck's step.txt.

The record holds time, P2 and the differential output of one copy whose P2 of the
step is stretched. The phase length comes from the P2 before the step.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "int1_step.py"
PERIOD = 1 / 2.048e6
DVDD = 1.8
STEP = 8 * PERIOD + PERIOD / 2  # the P2 rise after the eighth cycle
WIDTH = 239.5e-9  # P2 high time in every normal cycle


def _record(tau, stretched=True, cycles=(6, 7), length=2.1e-6):
    """P2 pulses in the given cycles and at the step, and a settling step of 0.6 V."""
    t = np.arange(0.0, STEP + length, 0.2e-9)
    p2 = np.zeros_like(t)
    for k in cycles:
        rise = k * PERIOD + PERIOD / 2
        p2[(t >= rise) & (t < rise + WIDTH)] = DVDD
    end = STEP + length if stretched else STEP + WIDTH
    p2[(t >= STEP) & (t < end)] = DVDD
    v = np.where(t < STEP, 0.1, 0.7 - 0.6 * np.exp(-(t - STEP) / tau))
    return np.column_stack([t, p2, v])


def _run(tmp_path, data):
    np.savetxt(tmp_path / "step.txt", data)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_DVDD=str(DVDD))
    done = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_20ns_reads_138ns_and_the_phase_of_the_cycle_before(tmp_path):
    code, figures, _ = _run(tmp_path, _record(20e-9))
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(138.2, abs=1.0)
    assert figures["phase_ns"] == pytest.approx(239.5, abs=0.5)
    assert figures["step_mv"] == pytest.approx(600.0, abs=1.0)


def test_slow_circuit_reads_past_the_phase(tmp_path):
    # 100 ns: 0.1% is reached after 691 ns, well past the 239.5 ns phase
    code, figures, _ = _run(tmp_path, _record(100e-9))
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(690.8, abs=2.0)
    assert figures["settle_ns"] > figures["phase_ns"]


def test_unstretched_phase_fails(tmp_path):
    code, _, err = _run(tmp_path, _record(20e-9, stretched=False))
    assert code != 0 and "stretched P2 ended" in err


def test_no_phase_before_the_step_fails(tmp_path):
    code, _, err = _run(tmp_path, _record(20e-9, cycles=()))
    assert code != 0 and "no complete P2 before the step" in err


def test_short_record_fails(tmp_path):
    code, _, err = _run(tmp_path, _record(20e-9, length=1.0e-6))
    assert code != 0 and "shorter than its 2 us phase" in err


def test_two_copy_record_fails(tmp_path):
    data = _record(20e-9)
    code, _, err = _run(tmp_path, np.column_stack([data, data[:, 2]]))
    assert code != 0 and "expected 3 columns" in err
