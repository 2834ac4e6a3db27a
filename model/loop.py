"""Second-order switched-capacitor loop as difference equations.

The loop runs in units of full scale, the DAC reference difference vref (VREFP - VREFN),
so an ideal stage gives the ideal loop's arithmetic exactly. Circuit parameters are in
volts, differential, and are scaled by vref where they act.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 2.048e6
OSR = 128


@dataclass
class Stage:
    """One delaying integrator."""

    cs: float                      # sampling capacitor per side (F)
    cint: float                    # integrating capacitor per side (F)
    cp: float = 0.0                # virtual-ground parasitic per side (F)
    gain_vout: tuple = (0.0,)      # differential output points of the gain curve (V)
    gain: tuple = (np.inf,)        # OTA DC gain at those points (V/V)
    tau: float = 0.0               # linear settling time constant (s)
    slew: float = np.inf           # slew rate of the differential output (V/s)
    swing: float = np.inf          # largest differential output (V)
    ratio_error: float = 0.0       # relative error of cs/cint from mismatch

    def gain_at(self, vout):
        if len(self.gain_vout) == 1:
            return self.gain[0]
        return float(np.interp(vout, self.gain_vout, self.gain))

    def least_gain(self, low, high):
        """Least OTA gain over the differential outputs low to high (V)."""
        if not (np.isfinite(low) and np.isfinite(high)) or low > high:
            raise ValueError("output range must be finite and ordered")
        inside = [a for v, a in zip(self.gain_vout, self.gain) if low < v < high]
        return float(min([self.gain_at(low), self.gain_at(high)] + inside))

    def pole_and_gain(self, a):
        """Integrator pole and input gain from charge conservation with OTA gain a."""
        ratio = self.cs / self.cint * (1.0 + self.ratio_error)
        if np.isinf(a):
            return 1.0, ratio
        leak = 1.0 + (1.0 + ratio + self.cp / self.cint) / a
        return (1.0 + (1.0 + self.cp / self.cint) / a) / leak, ratio / leak

    def settle(self, v_old, v_new, t_phase, vref=1.0):
        """Output at the end of the phase, from v_old towards v_new, slewing first."""
        step = v_new - v_old
        if self.tau <= 0.0:
            return v_new
        size = abs(step)
        slew = self.slew / vref
        linear_limit = slew * self.tau
        if size <= linear_limit:
            error = size * np.exp(-t_phase / self.tau)
        else:
            t_slew = (size - linear_limit) / slew
            if t_slew >= t_phase:
                error = size - slew * t_phase
            else:
                error = linear_limit * np.exp(-(t_phase - t_slew) / self.tau)
        return v_new - np.sign(step) * error

    def update(self, v, u, t_phase, vref=1.0):
        """Next state, in full scale, for the charge u (input minus DAC) of one cycle."""
        pole, gain = self.pole_and_gain(self.gain_at(v * vref))
        target = pole * v + gain * u
        limit = self.swing / vref
        target = float(np.clip(target, -limit, limit))
        return self.settle(v, target, t_phase, vref)


@dataclass
class Supply:
    """Ripple on AVDD and the first integrator's rejection of it."""

    tone_peak: float = 0.0         # tone amplitude on AVDD (V)
    tone_hz: float = FS + 3e3      # tone frequency, folds to 3 kHz at fs
    noise_rms: float = 0.0         # broadband noise on AVDD (V rms)
    rejection_tone_db: float = np.inf
    rejection_band_db: float = np.inf


@dataclass
class Params:
    vref: float = 0.6
    stage1: Stage = field(default_factory=lambda: Stage(2e-12, 4e-12))
    stage2: Stage = field(default_factory=lambda: Stage(0.5e-12, 1e-12))
    t_phase: float = 0.5 / FS
    temperature_c: float = 27.0
    kt_c_noise: bool = False       # sampled kT/C noise of Cs1
    ota_noise_v2: float = 0.0      # input-referred sampled OTA1 noise a cycle (V^2), an estimate
    offset: float = 0.0            # comparator input offset, added to OUT2 (V)
    supply: Supply = field(default_factory=Supply)
    seed: int = 1


def input_noise_sigma(params):
    """Input-referred white noise a cycle (V rms): kT/C of Cs1 in both phases, OTA1, supply."""
    variance = params.ota_noise_v2
    if params.kt_c_noise:
        kelvin = params.temperature_c + 273.15
        variance += 4.0 * BOLTZMANN * kelvin / params.stage1.cs
    supply = params.supply
    if supply.noise_rms > 0.0:
        variance += (supply.noise_rms * 10.0 ** (-supply.rejection_band_db / 20.0)) ** 2
    return float(np.sqrt(variance))


def run(u, params):
    """Bitstream (+1/-1) for the input u (full scale) of each cycle, from reset."""
    return trace(u, params)[0]


def trace(u, params):
    """Bitstream and both integrators' states (full scale) after each cycle, from reset."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")

    rng = np.random.default_rng(params.seed)
    sigma = input_noise_sigma(params)
    noise = rng.normal(0.0, sigma, u.size) if sigma > 0.0 else np.zeros(u.size)
    supply = params.supply
    if supply.tone_peak > 0.0:
        times = np.arange(u.size) / FS
        tone = supply.tone_peak * 10.0 ** (-supply.rejection_tone_db / 20.0)
        noise = noise + tone * np.sin(2.0 * np.pi * supply.tone_hz * times)

    vin = u + noise / params.vref
    offset = params.offset / params.vref
    v1 = 0.0
    v2 = 0.0
    y = np.empty(u.size)
    state1 = np.empty(u.size)
    state2 = np.empty(u.size)
    for n in range(u.size):
        decision = 1.0 if v2 + offset > 0.0 else -1.0
        y[n] = decision
        v2_next = params.stage2.update(v2, v1 - decision, params.t_phase, params.vref)
        v1 = params.stage1.update(v1, vin[n] - decision, params.t_phase, params.vref)
        v2 = v2_next
        state1[n] = v1
        state2[n] = v2
    return y, state1, state2
