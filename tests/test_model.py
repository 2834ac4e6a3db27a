import numpy as np
import pytest

from model.comparator import switching_point
from model.tone import COUNT as RUN_COUNT, LEVEL_DB, SETTLE, TONE_BIN, tone_run
from model.loop import BOLTZMANN, FS, OSR, Params, Stage, Supply, input_noise_sigma, run, trace
from model.params import plan_ota_noise, ratio_error
from spidr.ideal import coherent_sine, mod2
from spidr.measure import periodic_hann, sndr

COUNT = 2 ** 14
BAND = COUNT // (2 * OSR)


def tone(level_db, cycles=13, count=COUNT):
    return coherent_sine(count, cycles, 10 ** (level_db / 20))


def realistic(noise=False):
    stage1 = Stage(2e-12, 4e-12, cp=0.3e-12, gain_vout=(-0.9, 0.0, 0.9), gain=(800.0, 2600.0, 900.0),
                   tau=12e-9, slew=15e6, swing=0.9)
    stage2 = Stage(0.5e-12, 1e-12, gain=(2500.0,), tau=12e-9, slew=15e6, swing=0.9)
    return Params(stage1=stage1, stage2=stage2, kt_c_noise=noise, temperature_c=85.0)


# ideal loop

@pytest.mark.parametrize("u", [tone(-6), np.full(600, 0.25), np.full(600, -0.5), np.zeros(600)])
def test_infinite_gain_is_the_ideal_loop(u):
    assert np.array_equal(run(u, Params()), mod2(u))


def test_finite_gain_changes_the_bitstream():
    stage = Stage(2e-12, 4e-12, gain=(30.0,))
    params = Params(stage1=stage)
    assert not np.array_equal(run(tone(-6), params), mod2(tone(-6)))


# integrator states

def ideal_states(u):
    x1, x2, first, second = 0.0, 0.0, [], []
    for value in u:
        decision = 1.0 if x2 > 0.0 else -1.0
        x2 += 0.5 * (x1 - decision)
        x1 += 0.5 * (value - decision)
        first.append(x1)
        second.append(x2)
    return np.array(first), np.array(second)


def ideal_first_state(u):
    return ideal_states(u)[0]


def test_trace_gives_the_bitstream_and_both_states():
    u = tone(-6)
    bits, state1, state2 = trace(u, Params())
    assert np.array_equal(bits, run(u, Params()))
    first, second = ideal_states(u)
    assert np.allclose(state1, first, rtol=0.0, atol=1e-12)
    assert np.allclose(state2, second, rtol=0.0, atol=1e-12)
    # about 1.35 full scale at -6 dBFS
    assert 1.3 < np.max(np.abs(state1)) < 1.4


def test_tone_run_reads_the_state_in_volts():
    u = coherent_sine(RUN_COUNT + SETTLE, TONE_BIN * (RUN_COUNT + SETTLE) / RUN_COUNT, 10 ** (LEVEL_DB / 20))
    expected = ideal_first_state(u)
    for vref in (0.6, 0.9):
        sndr_db, state1, state2 = tone_run(Params(vref=vref))
        assert np.allclose(state1, vref * expected, rtol=0.0, atol=1e-12)
    assert sndr_db == sndr(mod2(u)[SETTLE:], TONE_BIN, RUN_COUNT // (2 * OSR))


DIP_VOUT = (-1.0, -0.6, 0.0, 0.6, 1.0)
DIP_HIGH = (1000.0, 1000.0, 1000.0, 200.0, 1000.0)
DIP_LOW = DIP_HIGH[::-1]


@pytest.mark.parametrize("gain, low, high, expected", [
    (DIP_HIGH, -0.5, 0.7, 200.0),
    (DIP_HIGH, -0.7, 0.5, 1000.0 - 800.0 * 0.5 / 0.6),
    (DIP_LOW, -0.7, 0.5, 200.0),
    (DIP_LOW, -0.5, 0.7, 1000.0 - 800.0 * 0.5 / 0.6),
    (DIP_HIGH, 0.65, 0.7, 200.0 + 800.0 * 0.05 / 0.4),
    (DIP_LOW, 0.0, 0.0, 1000.0),
])
def test_least_gain_in_range(gain, low, high, expected):
    stage = Stage(2e-12, 4e-12, gain_vout=DIP_VOUT, gain=gain)
    assert stage.least_gain(low, high) == pytest.approx(expected, rel=1e-12)


def test_least_gain_of_falling_ends():
    # 34.6 dB at the ends of +-1 V and 70 dB at zero, so -0.82 V reads 20 log10(3162.3 - 0.82 (3162.3 - 53.7))
    stage = Stage(2e-12, 4e-12, gain_vout=(-1.0, 0.0, 1.0), gain=(53.7, 3162.3, 53.7))
    assert 20 * np.log10(stage.least_gain(-0.82, 0.81)) == pytest.approx(55.75, abs=0.01)
    assert stage.least_gain(-0.81, 0.82) == pytest.approx(stage.least_gain(-0.82, 0.81), rel=1e-12)


@pytest.mark.parametrize("low, high", [(0.5, -0.5), (np.nan, 0.5), (-0.5, np.inf)])
def test_least_gain_rejects_bad_range(low, high):
    stage = Stage(2e-12, 4e-12, gain_vout=DIP_VOUT, gain=DIP_HIGH)
    with pytest.raises(ValueError):
        stage.least_gain(low, high)


# integrator pole

def test_pole_at_gain_100_from_charge_conservation():
    stage = Stage(2e-12, 4e-12)
    pole, gain = stage.pole_and_gain(100.0)
    assert pole == pytest.approx(1.01 / 1.015, rel=1e-12)
    assert round(pole, 3) == 0.995
    assert gain == pytest.approx(0.5 / 1.015, rel=1e-12)


def test_pole_with_parasitic_against_charge_balance():
    cs, cint, cp, a = 2e-12, 4e-12, 0.5e-12, 300.0
    stage = Stage(cs, cint, cp=cp)
    v, x = 0.2, 0.1
    # charge on the virtual ground before and after the transfer, vg = -vout / a
    before = cint * (-v / a - v) + cp * (-v / a) + cs * (0.0 - x)
    pole, gain = stage.pole_and_gain(a)
    after_v = pole * v + gain * x
    after = cint * (-after_v / a - after_v) + cp * (-after_v / a) + cs * (-after_v / a)
    assert after == pytest.approx(before, rel=1e-12)


def test_gain_curve_is_read_at_the_output():
    stage = Stage(2e-12, 4e-12, gain_vout=(-1.0, 0.0, 1.0), gain=(100.0, 1000.0, 300.0))
    assert stage.gain_at(0.0) == 1000.0
    assert stage.gain_at(-0.5) == pytest.approx(550.0)
    assert stage.gain_at(0.5) == pytest.approx(650.0)


# settling

def test_linear_settling_error():
    stage = Stage(2e-12, 4e-12, tau=20e-9)
    assert stage.settle(0.0, 0.1, 100e-9) == pytest.approx(0.1 * (1 - np.exp(-5.0)), rel=1e-12)
    assert stage.settle(0.1, 0.0, 100e-9) == pytest.approx(0.1 * np.exp(-5.0), rel=1e-12)


def test_slewing_then_linear():
    stage = Stage(2e-12, 4e-12, tau=10e-9, slew=10e6)
    # 0.3 V needs (0.3 - 0.1) / 1e7 = 20 ns of slewing, then 80 ns of linear settling
    assert stage.settle(0.0, 0.3, 100e-9) == pytest.approx(0.3 - 0.1 * np.exp(-8.0), rel=1e-12)
    assert stage.settle(0.0, 0.3, 10e-9) == pytest.approx(0.1, rel=1e-12)


# noise

def test_kt_c_noise_in_band_matches_the_plan():
    params = Params(kt_c_noise=True, temperature_c=85.0)
    in_band = input_noise_sigma(params) / np.sqrt(OSR)
    assert in_band == pytest.approx(8.8e-6, rel=0.01)
    assert in_band == pytest.approx(np.sqrt(4 * BOLTZMANN * 358.15 / (2e-12 * OSR)), rel=1e-9)


def test_plan_ota_noise_formula():
    assert plan_ota_noise(85.0, 2.2, 0.62, 1.9e-12, 2e-12, 0.0) == pytest.approx(7.4e-6, rel=0.01)
    assert plan_ota_noise(85.0, 4.4, 0.62, 1.9e-12, 2e-12, 0.0) == pytest.approx(7.4e-6 * np.sqrt(2), rel=0.01)


def test_white_input_noise_sets_the_floor():
    """A white input noise of known sigma gives the predicted SNR within 1 dB."""
    count = 2 ** 15
    sigma = 2e-3
    params = Params(ota_noise_v2=sigma ** 2, seed=3)
    u = coherent_sine(count, 29, 10 ** (-6 / 20))
    measured = sndr(run(u, params), 29, count // (2 * OSR))
    signal = 10 ** (-6 / 20) * params.vref / np.sqrt(2)
    predicted = 20 * np.log10(signal / (sigma / np.sqrt(OSR)))
    assert measured == pytest.approx(predicted, abs=1.0)


def test_supply_tone_folds_to_3_khz_at_its_level():
    count = 2 ** 15
    rejection = 20.0
    supply = Supply(tone_peak=0.1, rejection_tone_db=rejection)
    bits = run(np.zeros(count), Params(supply=supply))
    window = periodic_hann(count)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    expected = 0.1 * 10 ** (-rejection / 20) / 0.6
    k = 3e3 * count / FS
    near = int(round(k))
    peak = np.sqrt(np.sum(spectrum[near - 2:near + 3] ** 2) / 1.5)
    assert peak == pytest.approx(expected, rel=0.1)
    # nothing of that size elsewhere in band
    rest = np.delete(spectrum[1:count // (2 * OSR)], np.arange(near - 3, near + 2))
    assert rest.max() < expected / 5


# against the ideal loop

@pytest.mark.parametrize("level_db", [-40, -20, -10, -6])
def test_sndr_follows_the_ideal_loop_without_noise(level_db):
    u = tone(level_db)
    ideal = sndr(mod2(u), 13, BAND)
    model = sndr(run(u, realistic()), 13, BAND)
    assert model == pytest.approx(ideal, abs=3.0)


def test_noise_lowers_sndr():
    u = tone(-6)
    assert sndr(run(u, realistic(noise=True)), 13, BAND) < sndr(run(u, realistic()), 13, BAND)


# mismatch

def test_ratio_error_is_seeded_and_small():
    first = ratio_error(np.random.default_rng(5))
    again = ratio_error(np.random.default_rng(5))
    assert first == again
    draws = [ratio_error(np.random.default_rng(seed)) for seed in range(400)]
    # two sides of 4 and 8 units at 2.95e-4 each: sigma of the mean ratio is about 1.28e-4
    assert np.std(draws) == pytest.approx(2.95e-4 * np.sqrt(1 / 4 + 1 / 8) / np.sqrt(2), rel=0.15)


# comparator switching point

def test_switching_point_rising_and_falling():
    inputs = np.linspace(-1e-3, 1e-3, 21)
    rising = (inputs > 0.25e-3).astype(int)
    assert switching_point(rising, inputs) == pytest.approx(0.25e-3, abs=0.05e-3)
    falling = inputs[::-1]
    assert switching_point((falling > 0.25e-3).astype(int), falling) == pytest.approx(0.25e-3, abs=0.05e-3)


def test_switching_point_rejects_chatter_and_bad_input():
    inputs = np.linspace(-1e-3, 1e-3, 8)
    with pytest.raises(ValueError):
        switching_point([0, 1, 0, 1, 1, 1, 1, 1], inputs)
    with pytest.raises(ValueError):
        switching_point([0, 0, 0, 0, 0, 0, 0, 0], inputs)
    with pytest.raises(ValueError):
        switching_point([0, 1], inputs)


# bad input

@pytest.mark.parametrize("u", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_bad_input_fails(u):
    with pytest.raises(ValueError):
        run(u, Params())
    with pytest.raises(ValueError):
        trace(u, Params())
