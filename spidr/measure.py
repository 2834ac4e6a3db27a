"""Figures taken from simulated waveforms and bitstreams."""

import numpy as np
from scipy.signal import get_window


def as_finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D record")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: record holds NaN or infinity")
    return array


def bits_to_levels(bits):
    """Map a bitstream of 0/1 (or -1/+1) to -1/+1."""
    array = as_finite(bits, "bits")
    if np.all(np.isin(array, (0.0, 1.0))):
        return 2.0 * array - 1.0
    if np.all(np.isin(array, (-1.0, 1.0))):
        return array
    raise ValueError("bits: values other than 0/1 or -1/+1")


def sample_logic(t, v, times, high, low=0.0, margin=0.2):
    """Read a logic waveform at the given instants.

    A sample closer than margin*(high-low) to mid-swing is neither level,
    so it raises instead of being rounded.
    """
    t = as_finite(t, "time")
    v = as_finite(v, "voltage")
    times = as_finite(times, "sample times")
    if t.size != v.size:
        raise ValueError("time and voltage differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("sample instants lie outside the record")
    swing = high - low
    if swing <= 0:
        raise ValueError("logic high must exceed logic low")
    level = (np.interp(times, t, v) - low) / swing
    if np.any(np.abs(level - 0.5) < 0.5 - margin):
        bad = int(np.argmax(np.abs(level - 0.5) < 0.5 - margin))
        raise ValueError(f"sample {bad} at {times[bad]:.4g} s is not a logic level")
    return (level > 0.5).astype(int)


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, interpolated linearly."""
    t = as_finite(t, "time")
    v = as_finite(v, "voltage")
    if t.size != v.size:
        raise ValueError("time and voltage differ in length")
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def stretched_phase(t, p2, t_after, rise_level, fall_level):
    """Start of the stretched P2 and the length of the normal P2 before it.

    The stretched phase is the first P2 rise after t_after, and it must not end inside
    the record. The phase length runs from the last P2 rise before it to the first
    fall after that rise.
    """
    rises = crossings(t, p2, rise_level, True)
    falls = crossings(t, p2, fall_level, False)
    after = rises[rises > t_after]
    if after.size == 0:
        raise ValueError("no P2 after the sampling phase of the step")
    t_step = float(after[0])
    earlier = rises[rises < t_step]
    ends = falls[falls > earlier[-1]] if earlier.size else falls[:0]
    if ends.size == 0:
        raise ValueError("no complete P2 before the step to read the phase length")
    if falls[falls > t_step].size:
        raise ValueError("the stretched P2 ended inside the record")
    return t_step, float(ends[0] - earlier[-1])


def decision_errors(out2, bits, threshold=1e-3):
    """Decisions (0/1) that disagree with the sign of the comparator input while |out2| > threshold."""
    out2 = as_finite(out2, "comparator input")
    bits = np.asarray(bits)
    if out2.size != bits.size or out2.size == 0:
        raise ValueError("comparator inputs and decisions differ in count")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    clear = np.abs(out2) > threshold
    return int(np.count_nonzero(clear & ((out2 > 0) != (bits == 1))))


def triangular_weights(count):
    """w[n] = min(n + 1, count - n)."""
    n = np.arange(count)
    return np.minimum(n + 1, count - n).astype(float)


def weighted_mean(bits, count=200):
    """Triangular-weighted mean of a bitstream, as -1..+1 (fraction of full scale)."""
    levels = bits_to_levels(bits)
    if levels.size != count:
        raise ValueError(f"expected {count} bits, got {levels.size}")
    weights = triangular_weights(count)
    return float(np.sum(weights * levels) / np.sum(weights))


def settling_time(t, v, t_step, v_final, step, tolerance=1e-3):
    """Time after t_step at which v enters the band |v - v_final| <= tolerance*|step|
    and stays in it to the end of the record.

    The record must end inside the band, else the settling time is not decided.
    """
    t = as_finite(t, "time")
    v = as_finite(v, "voltage")
    if t.size != v.size:
        raise ValueError("time and voltage differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not np.isfinite(v_final) or not np.isfinite(step) or step == 0:
        raise ValueError("final value and step must be finite, step non-zero")
    after = t > t_step
    if np.count_nonzero(after) < 2:
        raise ValueError("no record after the step edge")
    t = t[after]
    error = np.abs(v[after] - v_final)
    band = tolerance * abs(step)
    outside = error > band
    if outside[-1]:
        raise ValueError("record ends outside the settling band")
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    # crossing into the band between the last sample outside and the next one
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - band) / (e0 - e1) if e0 != e1 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_step)


def periodic_hann(count):
    """Hann window of period count (not the symmetric one, which costs about 4 dB in band)."""
    return get_window("hann", count, fftbins=True)


def sndr(record, signal_bin, band_bins, signal_width=1):
    """SNDR in dB of a coherently sampled record.

    The spectrum is taken of the record as it is, without removing its mean.
    The signal is bins signal_bin +- signal_width (Hann main lobe), and the noise
    and distortion are bins 2 to band_bins less the signal bins. Bins 0 and 1 hold
    the record's DC and its Hann leakage and are counted as neither.

    A tone at bin 2 takes bin 1 into the signal, DC leakage included, so a record
    with a DC level needs its tone at bin 3 or above.
    """
    x = as_finite(record, "record")
    count = x.size
    if count < 64:
        raise ValueError("record too short for a spectrum")
    if not 0 < band_bins < count // 2:
        raise ValueError("band must lie between DC and half the rate")
    if not signal_width < signal_bin <= band_bins - signal_width:
        raise ValueError("signal bin must lie inside the band, clear of DC")
    spectrum = np.abs(np.fft.rfft(x * periodic_hann(count))) ** 2
    signal_bins = np.arange(signal_bin - signal_width, signal_bin + signal_width + 1)
    noise_bins = np.setdiff1d(np.arange(2, band_bins + 1), signal_bins)
    if noise_bins.size < 3:
        raise ValueError("too few noise bins in band")
    signal_power = np.sum(spectrum[signal_bins])
    noise_power = np.sum(spectrum[noise_bins])
    if noise_power <= 0:
        raise ValueError("no noise in band: record is not a modulator output")
    return float(10.0 * np.log10(signal_power / noise_power))
