import numpy as np
import pytest

from model.sinc3 import CODE_MAX, CODE_MIN, RATIO, decimate
from spidr.ideal import mod2


def levels_to_bits(levels):
    return (np.asarray(levels) > 0).astype(int)


# full scale

def test_ones_settle_to_top_code_on_third():
    # the third code is (2^21 - 1) >> 6, so only the later ones need the clip
    codes = decimate(np.ones(5 * RATIO, dtype=int))
    assert codes.size == 5
    assert codes[1] < CODE_MAX
    assert np.all(codes[2:] == CODE_MAX)


def test_zeros_settle_to_bottom_code_on_third():
    codes = decimate(np.zeros(5 * RATIO, dtype=int))
    assert codes[1] > CODE_MIN
    assert np.all(codes[2:] == CODE_MIN)


# mid scale

@pytest.mark.parametrize("first", [0, 1])
def test_alternating_settles_to_zero(first):
    bits = (np.arange(8 * RATIO) + first + 1) % 2
    assert np.all(decimate(bits)[3:] == 0)


@pytest.mark.parametrize("level, target", [(0.5, 16384), (-0.5, -16384)])
def test_ideal_loop_half_scale(level, target):
    # 16 codes is 0.05% of full scale, far below a lost factor of 2 or sign
    codes = decimate(levels_to_bits(mod2(np.full(16 * RATIO, level))))
    assert np.all(np.abs(codes[3:] - target) <= 16)


# bad input

@pytest.mark.parametrize("bits", [
    np.ones(RATIO - 1, dtype=int),
    np.zeros(0, dtype=int),
    np.ones((2, RATIO), dtype=int),
])
def test_wrong_length_raises(bits):
    with pytest.raises(ValueError):
        decimate(bits)


@pytest.mark.parametrize("bad", [-1, 2, 0.5])
def test_non_binary_raises(bad):
    bits = np.ones(2 * RATIO)
    bits[7] = bad
    with pytest.raises(ValueError):
        decimate(bits)


def test_levels_are_refused():
    with pytest.raises(ValueError):
        decimate(mod2(np.zeros(2 * RATIO)))
