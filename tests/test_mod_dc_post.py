"""The mod_dc post on records written like the deck's mod.txt, at mod_dc's window and at
the overload bench's, which counts from cycle 116."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spidr.ideal import mod2

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "mod_dc.py"
PERIOD = 1 / 2.048e6
DVDD = 1.8
CYCLES = 316
STEP = 52
POINTS = 20  # a cycle


def record(wrong=()):
    """+1.0 FS up to cycle STEP and the ideal loop at +0.25 FS from it, decisions on BS from 0.1
    of a period into their cycle, the strobe from 0.05 to 0.3, OUT2 of the decision's sign."""
    bits = np.ones(CYCLES)
    bits[STEP:] = mod2(np.full(CYCLES - STEP, 0.25))
    t = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    phase = (t / PERIOD) % 1.0
    cycle = np.minimum((t / PERIOD).astype(int), CYCLES - 1)
    shown = np.where(phase >= 0.1, cycle, np.maximum(cycle - 1, 0))
    bs = np.where(bits[shown] > 0, DVDD, 0.0)
    out2 = 0.01 * bits[cycle]
    out2[np.isin(cycle, wrong)] *= -1
    pc = np.where((phase > 0.05) & (phase < 0.3), DVDD, 0.0)
    return np.column_stack([t, bs, out2, pc])


def run(tmp_path, data, *args):
    np.savetxt(tmp_path / "mod.txt", data)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_DVDD=str(DVDD))
    done = subprocess.run([sys.executable, str(POST), *args], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_overload_window_reads_the_quarter_scale(tmp_path):
    code, figures = run(tmp_path, record(), "116")
    assert code == 0
    assert figures["bitstream_mean"] == pytest.approx(0.25, abs=0.002)
    assert figures["mean_error_pct"] < 0.2
    assert figures["decision_errors"] == 0


def test_default_window_sees_the_overload(tmp_path):
    # cycles 20 to 51 at full scale, under weights 1 to 32 of 10100: 0.75 x 528/10100 = 3.9% FS
    code, figures = run(tmp_path, record())
    assert code == 0
    assert figures["mean_error_pct"] == pytest.approx(3.9, abs=0.3)


def test_decisions_are_counted_to_the_end_of_the_window(tmp_path):
    code, figures = run(tmp_path, record(wrong=(10, 300)), "116")
    assert code == 0
    assert figures["decision_errors"] == 2
    code, figures = run(tmp_path, record(wrong=(10, 300)))
    assert figures["decision_errors"] == 1


@pytest.mark.parametrize("args", [("abc",), ("3",), ("116", "20"), ("200",)])
def test_rejects_a_garbled_window(tmp_path, args):
    code, _ = run(tmp_path, record(), *args)
    assert code != 0
