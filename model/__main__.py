"""The model's command bench: block simulations at the corner, then the loop."""

import json
import sys
import time

import numpy as np

from model import comparator, decks
from model.characterise import characterise
from model.level import FLOOR_DB, LEVELS, input_range, sweep, write_sweep
from model.loop import OSR, input_noise_sigma
from model.params import corner_params, plan_ota_noise
from model.tone import tone_run


def main():
    env = decks.corner()
    folder = env["dir"]
    measured = characterise(env["header"], env["netlist"], folder / "blocks")
    offset, hysteresis = comparator.offset(env["header"], env["netlist"], folder / "comparator", env["dvdd"])
    measured["comparator"] = {"offset_v": offset, "hysteresis_v": hysteresis}
    (folder / "measured.json").write_text(json.dumps(measured, indent=1))

    params = corner_params(measured, offset, env["temp"])
    quiet = corner_params(measured, offset, env["temp"], ripple=False)
    ideal_noise = corner_params(measured, offset, env["temp"], noise=False, ripple=False)

    stage1 = params.stage1
    sndr_db, state1, state2 = tone_run(params)
    low, high = float(np.min(state1)), float(np.max(state1))
    low2, high2 = float(np.min(state2)), float(np.max(state2))
    figures = {
        "sndr_db": sndr_db,
        "sndr_no_ripple_db": tone_run(quiet)[0],
        "sndr_no_noise_db": tone_run(ideal_noise)[0],
        "a1_zero_db": 20 * np.log10(stage1.gain_at(0.0)),
        "a1_min_db": 20 * np.log10(min(stage1.gain)),
        "a1_min_in_range_db": 20 * np.log10(stage1.least_gain(low, high)),
        "state1_min_v": low,
        "state1_max_v": high,
        "a2_zero_db": 20 * np.log10(params.stage2.gain_at(0.0)),
        "a2_min_in_range_db": 20 * np.log10(params.stage2.least_gain(low2, high2)),
        "state2_min_v": low2,
        "state2_max_v": high2,
        "pole1": stage1.pole_and_gain(stage1.gain_at(0.0))[0],
        "tau1_ns": stage1.tau * 1e9,
        "step_preset_vctrl_v": measured["int1_step"]["preset_vctrl_v"],
        "step_cm_v": measured["int1_step"]["cm_v"],
        "slew1_v_per_us": stage1.slew * 1e-6,
        "swing1_v": stage1.swing,
        "cs1_pf": stage1.cs * 1e12,
        "cint1_pf": stage1.cint * 1e12,
        "cp1_ff": stage1.cp * 1e15,
        "ratio_error_ppm": stage1.ratio_error * 1e6,
        "psrr_100k_db": measured["int1_psrr_db_100k"],
        "psrr_fs_db": measured["int1_psrr_db_fs"],
        "noise_in_band_uv": input_noise_sigma(quiet) / np.sqrt(OSR) * 1e6,
        "ota_noise_uv": measured["int1_noise_in_band_v"] * 1e6,
        "ota_noise_plan_uv": plan_ota_noise(env["temp"], 2.2, 0.62, 1.9e-12, stage1.cs, stage1.cp) * 1e6,
        "offset_uv": offset * 1e6,
        "hysteresis_uv": hysteresis * 1e6,
    }

    # sndr against level on the same parameters
    start = time.perf_counter()
    sweep_db = sweep(params)
    seconds = time.perf_counter() - start
    write_sweep(folder / "level_sweep.json", LEVELS, sweep_db)
    print(f"level sweep: {len(LEVELS)} levels in {seconds:.1f} s")
    print("level sweep: " + ", ".join(f"{level} dBFS {value:.2f} dB" for level, value in zip(LEVELS, sweep_db)))
    # a sweep that gives no range must not void the rows of the tone run above
    try:
        span = input_range(LEVELS, sweep_db)
    except ValueError as error:
        print(f"level sweep: no input range ({error})")
        span = {}
    if span.get("max_input_dbfs", 0.0) is None:
        print(f"level sweep: no level holds {FLOOR_DB:g} dB, so there is no maximum input")
        del span["max_input_dbfs"]
    figures.update(span)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise RuntimeError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
