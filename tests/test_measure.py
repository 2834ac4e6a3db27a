import numpy as np
import pytest

from spidr.ideal import coherent_sine, mod2
from spidr.measure import (
    bits_to_levels,
    crossings,
    decision_errors,
    periodic_hann,
    sample_logic,
    settling_time,
    sndr,
    stretched_phase,
    triangular_weights,
    weighted_mean,
)
from spidr.records import PERIOD, bitstream, read_columns


# triangular-weighted mean

def test_weights_shape():
    weights = triangular_weights(200)
    assert weights[0] == 1 and weights[99] == 100 and weights[100] == 100 and weights[199] == 1
    assert weights.sum() == 10100


def test_mean_of_constant_streams():
    assert weighted_mean(np.ones(200)) == 1.0
    assert weighted_mean(np.zeros(200)) == -1.0


def test_mean_weights_middle_over_ends():
    middle = np.zeros(200)
    middle[99] = 1
    end = np.zeros(200)
    end[0] = 1
    assert weighted_mean(middle) == pytest.approx((-10100 + 200) / 10100)
    assert weighted_mean(end) == pytest.approx((-10100 + 2) / 10100)


def test_mean_of_ideal_loop_at_quarter_scale():
    bits = (mod2(np.full(264, 0.25))[64:] + 1) / 2
    mean = weighted_mean(bits)
    assert abs(mean - 0.25) < 0.002
    assert weighted_mean(1 - bits) == pytest.approx(-mean)


def test_mean_catches_factor_two():
    bits = (mod2(np.full(264, 0.125))[64:] + 1) / 2
    assert abs(weighted_mean(bits) - 0.25) > 0.1


def test_mean_accepts_plus_minus_one():
    levels = mod2(np.full(200, -0.5))
    assert weighted_mean(levels) == pytest.approx(weighted_mean((levels + 1) / 2))


@pytest.mark.parametrize("bits", [np.ones(199), np.ones(201), [], np.full(200, 0.5)])
def test_mean_rejects_wrong_records(bits):
    with pytest.raises(ValueError):
        weighted_mean(bits)


def test_mean_rejects_nan():
    bits = np.ones(200)
    bits[7] = np.nan
    with pytest.raises(ValueError):
        weighted_mean(bits)


def test_levels_reject_mixed_codes():
    with pytest.raises(ValueError):
        bits_to_levels([0, 1, -1])


# logic sampling

def _square(period=1.0, cycles=4, high=1.8):
    t = np.linspace(0, cycles * period, 4001)
    v = np.where((t % period) < period / 2, high, 0.0)
    return t, v


def test_sample_logic_reads_levels():
    t, v = _square()
    bits = sample_logic(t, v, np.array([0.25, 0.75, 1.25, 1.75]), high=1.8)
    assert list(bits) == [1, 0, 1, 0]


def test_sample_logic_rejects_mid_rail():
    t = np.linspace(0, 1, 11)
    v = np.full(11, 0.9)
    with pytest.raises(ValueError):
        sample_logic(t, v, np.array([0.5]), high=1.8)


def test_sample_logic_rejects_instants_outside_record():
    t, v = _square()
    with pytest.raises(ValueError):
        sample_logic(t, v, np.array([5.0]), high=1.8)


# settling

def _exponential(tau, t_step=100e-9, length=2e-6, step=0.6, start=0.1, points=20001):
    t = np.linspace(0, t_step + length, points)
    v = np.where(t < t_step, start, start + step * (1 - np.exp(-(t - t_step) / tau)))
    return t, v, start + step


def test_settling_20ns_reads_138ns():
    t, v, final = _exponential(20e-9)
    assert settling_time(t, v, 100e-9, final, 0.6) == pytest.approx(20e-9 * np.log(1000), abs=1e-9)


def test_settling_40ns_reads_276ns_and_fails_the_limit():
    t, v, final = _exponential(40e-9)
    reading = settling_time(t, v, 100e-9, final, 0.6)
    assert reading == pytest.approx(40e-9 * np.log(1000), abs=1e-9)
    assert reading > 220e-9


def test_settling_falling_step():
    t, v, final = _exponential(20e-9, step=-0.6, start=0.7)
    assert settling_time(t, v, 100e-9, final, -0.6) == pytest.approx(138.2e-9, abs=1e-9)


def test_settling_band_is_one_thousandth():
    t, v, final = _exponential(20e-9)
    loose = settling_time(t, v, 100e-9, final, 0.6, tolerance=2e-3)
    assert loose == pytest.approx(20e-9 * np.log(500), abs=1e-9)
    assert settling_time(t, v, 100e-9, final, 0.6) - loose > 10e-9


def test_settling_counts_from_the_step_edge():
    t, v, final = _exponential(20e-9, t_step=300e-9)
    assert settling_time(t, v, 300e-9, final, 0.6) == pytest.approx(138.2e-9, abs=1e-9)
    assert settling_time(t, v, 100e-9, final, 0.6) == pytest.approx(338.2e-9, abs=1e-9)


def test_settling_end_of_phase_band_hides_slow_circuit():
    # a 48 ns time constant seen only up to the end of a 224 ns phase
    t, v, final = _exponential(48e-9, length=224e-9)
    assert settling_time(t, v, 100e-9, v[-1], 0.6) <= 224e-9
    with pytest.raises(ValueError):
        settling_time(t, v, 100e-9, final, 0.6)


def test_settling_missing_edge_fails():
    t, v, final = _exponential(20e-9)
    with pytest.raises(ValueError):
        settling_time(t, v, 5e-6, final, 0.6)


def test_settling_rejects_garbled_record():
    t, v, final = _exponential(20e-9)
    v[500] = np.nan
    with pytest.raises(ValueError):
        settling_time(t, v, 100e-9, final, 0.6)
    with pytest.raises(ValueError):
        settling_time(t[:-1], v, 100e-9, final, 0.6)
    with pytest.raises(ValueError):
        settling_time(t, v, 100e-9, final, 0.0)


def _p2(widths, stretched_from=None, stop=5e-6):
    """P2 of 1.8 V high from (k + 0.5) periods for the given widths, then held high."""
    t = np.arange(0.0, stop, 0.1e-9)
    p2 = np.zeros_like(t)
    for k, width in enumerate(widths):
        rise = (k + 0.5) * PERIOD
        p2[(t >= rise) & (t < rise + width)] = 1.8
    if stretched_from is not None:
        p2[t >= (stretched_from + 0.5) * PERIOD] = 1.8
    return t, p2


def test_stretched_phase_reads_the_phase_before_the_step():
    # the phase before the step is 200 ns, the ones before it 230 ns: the last one counts
    t, p2 = _p2([230e-9, 230e-9, 200e-9], stretched_from=3)
    t_step, phase = stretched_phase(t, p2, 3 * PERIOD, 0.9, 0.9)
    assert t_step == pytest.approx(3.5 * PERIOD, abs=0.1e-9)
    assert phase == pytest.approx(200e-9, abs=0.2e-9)


def test_stretched_phase_fails_without_the_stretch_or_the_phase_before():
    t, p2 = _p2([230e-9, 230e-9, 200e-9, 230e-9])
    with pytest.raises(ValueError, match="ended inside the record"):
        stretched_phase(t, p2, 3 * PERIOD, 0.9, 0.9)
    t, p2 = _p2([], stretched_from=3)
    with pytest.raises(ValueError, match="no complete P2 before the step"):
        stretched_phase(t, p2, 3 * PERIOD, 0.9, 0.9)
    t, p2 = _p2([230e-9, 230e-9])
    with pytest.raises(ValueError, match="no P2 after the sampling phase"):
        stretched_phase(t, p2, 3 * PERIOD, 0.9, 0.9)


# spectrum

def test_window_is_periodic():
    window = periodic_hann(8)
    assert window[0] == 0 and window[4] == pytest.approx(1.0)
    assert window[-1] != 0


def _noisy_sine(amplitude, sigma, count=4096, cycles=2, seed=1):
    generator = np.random.default_rng(seed)
    return coherent_sine(count, cycles, amplitude) + generator.normal(0, sigma, count)


def _sigma_for(snr_db, amplitude, count=4096, noise_bins=13):
    # bins 1 to 16 less the three signal bins hold noise_bins/(count/2) of white noise
    return np.sqrt(amplitude**2 / 2 / 10 ** (snr_db / 10) * (count / 2) / noise_bins)


def test_sndr_of_sine_with_known_noise():
    sigma = _sigma_for(60.0, 0.5)
    readings = [sndr(_noisy_sine(0.5, sigma, seed=seed), 2, 16) for seed in range(64)]
    assert np.mean(readings) == pytest.approx(60.0, abs=0.5)


def test_sndr_catches_amplitude_factor_two():
    sigma = _sigma_for(60.0, 0.5)
    assert sndr(_noisy_sine(1.0, sigma), 2, 16) == pytest.approx(66.0, abs=1.0)


def test_sndr_counts_harmonics():
    sigma = _sigma_for(100.0, 0.5)
    clean = _noisy_sine(0.5, sigma)
    distorted = clean + coherent_sine(4096, 6, 0.5e-3)
    assert sndr(distorted, 2, 16) == pytest.approx(60.0, abs=0.5)


def test_sndr_ignores_dc():
    # tone at bin 4, so that bin 1 with the DC leakage is outside the signal
    sigma = _sigma_for(60.0, 0.5, noise_bins=12)
    record = _noisy_sine(0.5, sigma, cycles=4)
    assert sndr(record + 0.3, 4, 16) == pytest.approx(sndr(record, 4, 16), abs=1e-6)
    assert sndr(record + 0.3, 4, 16) == pytest.approx(60.0, abs=1.5)


@pytest.mark.parametrize("level, spur, expected", [(0.5, 0.5e-3, 60.0), (0.5e-3, 0.5, -60.0),
                                                   (0.5, 1e-3, 20 * np.log10(500)), (0.25, 0.5e-3, 20 * np.log10(500))])
def test_sndr_of_two_tones_on_dc(level, spur, expected):
    # the periodic Hann window puts a coherent tone of amplitude a into three bins of
    # amplitudes a/4, a/8, a/8 (times the count) and DC into bins 0 and 1 alone, so a
    # tone at bin 5 over one at bin 11 reads exactly the ratio of their amplitudes
    record = 0.3 + coherent_sine(4096, 5, level, phase=0.4) + coherent_sine(4096, 11, spur, phase=1.3)
    assert sndr(record, 5, 16) == pytest.approx(expected, abs=1e-6)


def _bin_powers(record, last):
    # hann as sin^2 and each bin as its own sum, apart from periodic_hann and rfft
    count = record.size
    n = np.arange(count)
    windowed = record * np.sin(np.pi * n / count) ** 2
    return np.array([abs(np.sum(windowed * np.exp(-2j * np.pi * k * n / count))) ** 2 for k in range(last + 1)])


def test_sndr_of_ideal_loop_on_a_dc_offset():
    count, tone_bin, band, settle = 2 ** 14, 13, 64, 64
    u = 0.2 + coherent_sine(count + settle, tone_bin * (count + settle) / count, 10 ** (-6 / 20))
    bits = mod2(u)[settle:]
    assert np.mean(bits) == pytest.approx(0.2, abs=1e-3)

    power = _bin_powers(bits, band)
    signal = np.sum(power[tone_bin - 1:tone_bin + 2])
    expected = 10 * np.log10(signal / (np.sum(power[2:]) - signal))
    assert 80.0 < expected < 86.0
    assert sndr(bits, tone_bin, band) == pytest.approx(expected, abs=0.01)

    # mean removed and bin 1 counted as noise, as the spectrum was once read: about 3.5 dB low here
    centred = _bin_powers(bits - np.mean(bits), band)
    signal = np.sum(centred[tone_bin - 1:tone_bin + 2])
    assert expected - 10 * np.log10(signal / (np.sum(centred[1:]) - signal)) > 2.0


def test_sndr_of_ideal_second_order_loop():
    count = 4096
    n = np.arange(count + 64)
    bits = mod2(0.5 * np.sin(2 * np.pi * 2 * n / count))[64:]
    assert 80.0 < sndr(bits, 2, 16) < 91.0


def test_ideal_loop_noise_is_second_order():
    # 2^16 points: halving the band removes about 15 dB of shaped noise
    count = 65536
    n = np.arange(count + 64)
    bits = mod2(0.5 * np.sin(2 * np.pi * 33 * n / count))[64:]
    gain = sndr(bits, 33, 256) - sndr(bits, 33, 512)
    assert 11.0 < gain < 17.0


def test_sndr_of_first_order_loop_is_lower():
    count = 4096
    n = np.arange(count + 64)
    u = 0.5 * np.sin(2 * np.pi * 2 * n / count)
    state, bits = 0.0, []
    for value in u:
        decision = 1.0 if state > 0 else -1.0
        bits.append(decision)
        state += value - decision
    assert sndr(np.array(bits[64:]), 2, 16) < 70.0


@pytest.mark.parametrize("record", [[], np.zeros(32), np.full(4096, np.nan), np.r_[np.ones(4095), np.inf],
                                    np.ones((64, 64))])
def test_sndr_rejects_missing_or_garbled(record):
    with pytest.raises(ValueError):
        sndr(record, 2, 16)


def test_sndr_rejects_signal_outside_band():
    with pytest.raises(ValueError):
        sndr(_noisy_sine(0.5, 1e-3), 20, 16)


def test_sndr_rejects_silent_record():
    with pytest.raises(ValueError):
        sndr(np.zeros(4096), 2, 16)


# run records

def test_read_columns_checks_the_count(tmp_path):
    path = tmp_path / "bs.txt"
    np.savetxt(path, np.c_[np.arange(5.0), np.ones(5)])
    t, v = read_columns(path, 2)
    assert list(t) == [0, 1, 2, 3, 4] and list(v) == [1] * 5
    with pytest.raises(ValueError):
        read_columns(path, 4)


def test_read_columns_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", 2)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1.8\n1e-9 high\n")
    with pytest.raises(ValueError):
        read_columns(path, 2)


def test_bitstream_reads_each_decision_in_its_p2():
    # a decision that changes at the middle of each cycle: 1, 0, 1, 1
    t = np.linspace(0, 5 * PERIOD, 5001)
    levels = np.array([0, 1, 0, 1, 1, 0])
    v = 1.8 * levels[np.clip(np.floor(t / PERIOD - 0.5).astype(int) + 1, 0, 5)]
    assert list(bitstream(t, v, 0, 4, 1.8)) == [1, 0, 1, 1]
    assert list(bitstream(t, v, 1, 3, 1.8)) == [0, 1, 1]


# edge crossings

def test_crossings_of_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    v = np.linspace(0, 1.0, 11)
    assert crossings(t, v, 0.45, True) == pytest.approx([4.5e-9])
    assert crossings(t, v, 0.45, False).size == 0


def test_crossings_tell_edges_apart():
    t = np.arange(8) * 1e-9
    v = np.array([0, 1, 1, 0, 0, 1, 0, 0.0])
    assert crossings(t, v, 0.5, True) == pytest.approx([0.5e-9, 4.5e-9])
    assert crossings(t, v, 0.5, False) == pytest.approx([2.5e-9, 5.5e-9])


def test_crossings_reject_garbled_record():
    with pytest.raises(ValueError):
        crossings(np.arange(4.0), np.array([0, np.nan, 1, 1]), 0.5, True)
    with pytest.raises(ValueError):
        crossings(np.arange(4.0), np.arange(3.0), 0.5, True)


# comparator decisions against their input

def test_decision_errors_counts_wrong_signs():
    out2 = np.array([5e-3, -5e-3, 5e-3, -5e-3, 2e-3])
    bits = np.array([1, 0, 0, 1, 1])
    assert decision_errors(out2, bits) == 2


def test_decision_errors_ignore_small_inputs():
    out2 = np.array([0.5e-3, -0.9e-3, 1.5e-3])
    bits = np.array([0, 1, 0])
    assert decision_errors(out2, bits) == 1


def test_decision_errors_reject_mismatched_or_garbled():
    with pytest.raises(ValueError):
        decision_errors(np.array([1e-2, 1e-2]), np.array([1]))
    with pytest.raises(ValueError):
        decision_errors(np.array([1e-2]), np.array([0.5]))
    with pytest.raises(ValueError):
        decision_errors(np.array([np.nan]), np.array([1]))
