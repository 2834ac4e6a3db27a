"""Model parameters at a corner, from the block simulations."""

import numpy as np

from model.loop import BOLTZMANN, OSR, Params, Stage, Supply

# relative sigma of one 15.8 um MIM unit: the kit's sw_mm_cmim of 4.7e-3 over the root of its area
UNIT_SIGMA = 4.7e-3 / 15.95
CS_UNITS = 4
CINT_UNITS = 8

# supply ripple assumed on AVDD
TONE_PEAK = 2e-3
NOISE_RMS = 1e-3


def ratio_error(rng, cs_units=CS_UNITS, cint_units=CINT_UNITS, sigma=UNIT_SIGMA):
    """Relative error of the differential Cs/Cint from unit mismatch, both sides averaged."""
    errors = []
    for _ in range(2):
        cs = np.mean(1.0 + sigma * rng.standard_normal(cs_units))
        cint = np.mean(1.0 + sigma * rng.standard_normal(cint_units))
        errors.append(cs / cint - 1.0)
    return float(np.mean(errors))


def plan_ota_noise(temperature_c, noise_factor, beta, cl, cs, cp, osr=OSR):
    """In-band input-referred OTA thermal noise (V rms) by the plan's formula,
    2kT nf beta / CL ((Cs + Cp)/Cs)^2 / OSR, with the excess factor gamma inside nf."""
    kelvin = temperature_c + 273.15
    variance = 2.0 * BOLTZMANN * kelvin * noise_factor * beta / cl * ((cs + cp) / cs) ** 2 / osr
    return float(np.sqrt(variance))


def stage(gain, caps, suffix, swing, step=None, mismatch=0.0):
    vout = tuple(float(v) for v in gain["vout"])
    values = tuple(float(a) for a in gain["gain"])
    if len(vout) != len(values) or len(vout) < 2:
        raise ValueError("gain curve needs matching output and gain points")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("gain curve outputs must rise")
    return Stage(
        cs=caps[f"cs{suffix}_f"],
        cint=caps[f"cint{suffix}_f"],
        cp=caps.get(f"cp{suffix}_f", 0.0),
        gain_vout=vout,
        gain=values,
        tau=step["tau_s"] if step else 0.0,
        slew=step["slew_v_per_s"] if step else np.inf,
        swing=swing,
        ratio_error=mismatch,
    )


def corner_params(measured, offset, temperature_c, noise=True, ripple=True, seed=1):
    """Params of the loop from the block simulations of one corner."""
    rng = np.random.default_rng(seed)
    caps = measured["caps"]
    stage1 = stage(measured["int1_gain"], caps, "1", measured["int1_out_limit_v"], measured["int1_step"],
                   ratio_error(rng))
    # int2 is taken to settle as int1 does, which its lighter load only improves
    stage2 = stage(measured["int2_gain"], caps, "2", measured["int2_out_limit_v"], measured["int1_step"],
                   ratio_error(rng))
    supply = Supply()
    if ripple:
        supply = Supply(tone_peak=TONE_PEAK, noise_rms=NOISE_RMS,
                        rejection_tone_db=measured["int1_psrr_db_fs"],
                        rejection_band_db=measured["int1_psrr_db_100k"])
    ota_noise = 0.0
    if noise:
        ota_noise = measured["int1_noise_in_band_v"] ** 2 * OSR
    return Params(
        vref=0.6,
        stage1=stage1,
        stage2=stage2,
        t_phase=measured["int1_step"]["phase_s"],
        temperature_c=temperature_c,
        kt_c_noise=noise,
        ota_noise_v2=ota_noise,
        offset=offset,
        supply=supply,
        seed=seed,
    )
