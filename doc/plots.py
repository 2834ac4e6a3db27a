"""Curves of the datasheet (doc/img/*.png), drawn from the run folders that doc/runs.toml names.

usage: python3 doc/plots.py doc/runs.toml

[extracted] folders[0]  spec folder of a run of signoff/spidr.toml: the model bench's measured.json
                        and level_sweep.json at each corner, from the extracted int1
[schematic] folders[0]  spec folder of `make schematic`: the same from int1's schematic
[spectrum] folder       mod_sine's run folder from `make spectrum`: levels.txt

Every curve of the model takes its parameters from measured.json, as the model bench does. The
figures that the datasheet quotes from these curves are printed.
"""

import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.level import FLOOR_DB, input_range, read_sweep  # noqa: E402
from model.loop import FS, OSR, run  # noqa: E402
from model.params import corner_params  # noqa: E402
from model.sinc3 import RATIO, decimate  # noqa: E402
from model.tone import COUNT, SETTLE, TONE_BIN, tone, tone_run  # noqa: E402
from spidr.ideal import mod2  # noqa: E402
from spidr.measure import periodic_hann, sndr  # noqa: E402
from doc.table import read_printed  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "post"))
import mod_sine  # noqa: E402  (mod_sine's stimulus, for the model beside the transistors)

OUT = ROOT / "doc" / "img"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BAND_BINS = COUNT // (2 * OSR)


def load(folder, corner):
    path = Path(folder) / "model" / corner / "measured.json"
    measured = json.loads(path.read_text())
    return measured, corner_params(measured, measured["comparator"]["offset_v"], measured["temp_c"])


def spectrum_db(record):
    window = periodic_hann(record.size)
    spectrum = np.abs(np.fft.rfft(record * window)) / (np.sum(window) / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)
    plt.close(figure)


def spectrum_plot(params, levels_path):
    levels = np.loadtxt(levels_path)
    if levels.size != mod_sine.COUNT or not np.all(np.isin(levels, (-1, 1))):
        raise ValueError(f"{levels_path}: expected {mod_sine.COUNT} levels of +1 and -1")
    model = run(mod_sine.tone(), params)[mod_sine.FIRST_COUNTED - mod_sine.FIRST_RUN:]
    sndr_t = sndr(levels, mod_sine.TONE_BIN, mod_sine.BAND_BIN)
    sndr_m = sndr(model, mod_sine.TONE_BIN, mod_sine.BAND_BIN)

    long_run = run(tone(), params)[SETTLE:]
    sndr_long = sndr(long_run, TONE_BIN, BAND_BINS)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6))
    f_short = np.arange(mod_sine.COUNT // 2 + 1) * FS / mod_sine.COUNT
    top.semilogx(f_short[1:], spectrum_db(levels)[1:], lw=0.7, label=f"transistors, SNDR {sndr_t:.1f} dB")
    top.semilogx(f_short[1:], spectrum_db(model)[1:], lw=0.7, label=f"model, SNDR {sndr_m:.1f} dB")
    top.set(ylabel="dBFS", ylim=(-140, 5), title="-6 dBFS at 1 kHz, 4096 cycles, tt (extracted int1)")
    f_long = np.arange(COUNT // 2 + 1) * FS / COUNT
    bottom.semilogx(f_long[1:], spectrum_db(long_run)[1:], lw=0.5, color="C1",
                    label=f"model, SNDR {sndr_long:.1f} dB")
    bottom.set(xlabel="frequency (Hz)", ylabel="dBFS", ylim=(-160, 5),
               title="-6 dBFS at 969 Hz, 65536 cycles, tt (the row's record)")
    for axis in (top, bottom):
        axis.axvline(FS / (2 * OSR), color="gray", ls="--", lw=0.8)
        axis.legend(fontsize=8, loc="lower right")
    save(figure, "spectrum.png")
    print(f"spectrum: transistors {sndr_t:.2f} dB, model on the same tone {sndr_m:.2f} dB, "
          f"model on the row's record {sndr_long:.2f} dB")


def level_plot(folder):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        levels, model_db = read_sweep(Path(folder) / "model" / corner / "level_sweep.json")
        axis.plot(levels, model_db, "o-", ms=3, lw=1.0, label=f"model, {corner}")
        found = input_range(levels, model_db)
        print(f"level {corner}: " + ", ".join(f"{level:g} dBFS {value:.2f} dB" for level, value in zip(levels, model_db)))
        print(f"level {corner}: peak {found['peak_sndr_db']:.2f} dB at {found['peak_level_dbfs']:g} dBFS, "
              f"dynamic range {found['dynamic_range_db']:.1f} dB, maximum input {found['max_input_dbfs']} dBFS")
    ideal_db = [sndr(mod2(tone(level))[SETTLE:], TONE_BIN, BAND_BINS) for level in levels]
    axis.plot(levels, ideal_db, "k--", lw=0.8, label="ideal loop")
    axis.axhline(FLOOR_DB, color="gray", ls="--", lw=0.8)
    axis.set(xlabel="input level (dBFS)", ylabel="SNDR in 8 kHz (dB)",
             title="SNDR against input level, 65536 cycles")
    axis.legend(fontsize=8)
    save(figure, "sndr_level.png")


def ripple_plot(spec):
    scales = np.array([0.0, 0.5, 1.0, 2.0, 5.0, 10.0])
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        measured, params = load(spec, corner)
        tone_peak, noise_rms = params.supply.tone_peak, params.supply.noise_rms
        curve = []
        for scale in scales:
            params.supply.tone_peak = tone_peak * scale
            params.supply.noise_rms = noise_rms * scale
            curve.append(tone_run(params)[0])
        axis.plot(1e3 * tone_peak * scales, curve, "o-", ms=3, label=corner)
        print(f"ripple {corner}: " + ", ".join(f"{1e3 * tone_peak * s:g} mV {v:.2f} dB"
                                               for s, v in zip(scales, curve)))
    axis.axhline(78, color="gray", ls="--", lw=0.8)
    axis.axvline(2.0, color="gray", ls=":", lw=0.8)
    axis.set(xlabel="AVDD tone at fs + 3 kHz (mV peak); broadband noise half of it (mV rms)",
             ylabel="SNDR (dB)", title="model SNDR against supply ripple, -6 dBFS")
    axis.legend(fontsize=8)
    save(figure, "sndr_ripple.png")


def psrr_plot(spec, schematic):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        measured, params = load(spec, corner)
        curve = measured["int1_psrr_db"]
        axis.semilogx(curve["freq"], curve["db"], lw=1.0, label=f"extracted, {corner}")
    curve = load(schematic, "tt")[0]["int1_psrr_db"]
    axis.semilogx(curve["freq"], curve["db"], "k--", lw=0.8, label="schematic, tt")
    axis.axhline(50, color="gray", ls="--", lw=0.8)
    axis.axvline(params.supply.tone_hz, color="gray", ls=":", lw=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="rejection (dB)",
             title="int1 differential supply rejection, 3-sigma imbalance")
    axis.legend(fontsize=7)
    save(figure, "psrr.png")


def gain_plot(spec, schematic):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for index, corner in enumerate(CORNERS):
        gain = load(spec, corner)[0]["int1_gain"]
        printed = read_printed(Path(spec) / "model" / corner / "command.log")
        low, high = printed["state1_min_v"], printed["state1_max_v"]
        color = f"C{index}"
        axis.plot(gain["vout"], 20 * np.log10(gain["gain"]), color=color, lw=1.0, label=f"extracted, {corner}")
        axis.plot([low, high], [40 - 2 * index] * 2, color=color, lw=3, solid_capstyle="butt")
        print(f"gain {corner}: int1 state {low:.3f} to {high:.3f} V at -6 dBFS, "
              f"least gain inside {printed['a1_min_in_range_db']:.2f} dB")
    gain = load(schematic, "tt")[0]["int1_gain"]
    axis.plot(gain["vout"], 20 * np.log10(gain["gain"]), "k--", lw=0.8, label="schematic, tt")
    axis.axhline(60, color="gray", ls="--", lw=0.8)
    axis.set(xlabel="differential output (V)", ylabel="OTA1 DC gain (dB)",
             title="OTA1 gain on int1; bars: int1's state at -6 dBFS (model)")
    axis.legend(fontsize=7, loc="center")
    save(figure, "gain_output.png")


def decimated_plot(params):
    count = 4 * COUNT
    stream = run(tone(count=count), params)[SETTLE:]
    codes = np.array(decimate((stream > 0).astype(int)), dtype=float) / 32768
    codes = codes[3:3 + 2 ** int(np.log2(codes.size - 3))]   # the first three codes fill the filter
    code_bin = int(round(TONE_BIN * codes.size * RATIO / COUNT))
    bits_db = sndr(stream, TONE_BIN * count // COUNT, BAND_BINS * count // COUNT)
    codes_db = sndr(codes, code_bin, codes.size // 2 - 1)
    f_code = np.arange(codes.size // 2 + 1) * FS / RATIO / codes.size
    response = (np.sinc(f_code * RATIO / FS) / np.sinc(f_code / FS)) ** 3
    droop = 20 * np.log10(abs(np.interp(8e3, f_code, response)))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(f_code[1:], spectrum_db(codes)[1:], lw=0.6,
              label=f"codes, SNDR {codes_db:.1f} dB to 8 kHz (bitstream {bits_db:.1f} dB)")
    axis.plot(f_code[1:], 20 * np.log10(np.abs(response[1:])), lw=1.0,
              label=f"sinc3 response, {droop:.1f} dB at 8 kHz")
    axis.set(xlabel="frequency (Hz)", ylabel="dBFS", ylim=(-160, 5),
             title="decimated codes, -6 dBFS, model at tt")
    axis.legend(fontsize=8)
    save(figure, "decimated.png")
    print(f"decimated: bitstream {bits_db:.2f} dB, codes {codes_db:.2f} dB, droop at 8 kHz {droop:.2f} dB")


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sources = tomllib.loads(Path(sys.argv[1]).read_text())
    spec = ROOT / sources["extracted"]["folders"][0]
    schematic = ROOT / sources["schematic"]["folders"][0]
    spectrum = ROOT / sources["spectrum"]["folder"]
    params = load(spec, "tt")[1]
    spectrum_plot(params, spectrum / "levels.txt")
    level_plot(spec)
    ripple_plot(spec)
    psrr_plot(spec, schematic)
    gain_plot(spec, schematic)
    decimated_plot(params)


if __name__ == "__main__":
    main()
