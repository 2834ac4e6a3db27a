import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import merge  # noqa: E402

FINGER_A = "X0 out g mid b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=1"
FINGER_B = "X1 mid g out b sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=1"


def device(lines, name):
    words = next(line for line in lines if line.startswith(name + " ")).split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def test_swapped_fingers_sum_per_side():
    nets, params = device(merge([FINGER_A, FINGER_B]), "X0")
    assert nets == ["out", "g", "mid", "b"]
    assert float(params["w"]) == 10 and params["nf"] == "2" and params["l"] == "1"
    assert float(params["ad"]) == 1 + 30 and float(params["as"]) == 3 + 10
    assert float(params["pd"]) == 2 + 40 and float(params["ps"]) == 4 + 20


def test_other_length_or_gate_stays_apart():
    other_length = FINGER_B.replace("l=1", "l=2")
    other_gate = FINGER_B.replace(" g ", " h ")
    for twin in (other_length, other_gate):
        lines = merge([FINGER_A, twin])
        assert sum(line.startswith("X") for line in lines) == 2


def test_shorted_devices_dropped_and_caps_kept():
    dummy = "X2 b b b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=1"
    shorted_cap = "X3 b b sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8"
    cap = "X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8"
    lines = merge([FINGER_A, dummy, shorted_cap, cap, "C0 out b 1f"])
    assert [line.split()[0] for line in lines] == ["X0", "X4", "C0"]
    assert lines[1] == cap


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge(["X5 a b c sky130_fd_pr__nfet_01v8 w=5 l=1"])
    with pytest.raises(ValueError):
        merge(["X6 a b c d sky130_fd_pr__nfet_01v8 l=1"])
