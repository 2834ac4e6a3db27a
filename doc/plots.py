"""Curves of the datasheet, made from the run folders of the model bench and of mod_sine.

usage: python3 doc/plots.py MODEL_RUN_FOLDER [MOD_SINE_RUN_FOLDER]
MODEL_RUN_FOLDER holds measured.json (build/signoff/spidr/spec/model/CORNER after a run).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.loop import FS, OSR, run  # noqa: E402
from model.params import corner_params  # noqa: E402
from spidr.ideal import coherent_sine, mod2  # noqa: E402
from spidr.measure import periodic_hann, sndr  # noqa: E402
from model.sinc3 import decimate  # noqa: E402

OUT = ROOT / "doc" / "img"
COUNT = 2 ** 16
SETTLE = 256
TONE_BIN = 31


def spectrum_db(bits):
    window = periodic_hann(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12))


def tone(level_db, count=COUNT + SETTLE):
    return coherent_sine(count, TONE_BIN * count / COUNT, 10 ** (level_db / 20))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1])
    measured = json.loads((folder / "measured.json").read_text())
    offset = measured["comparator"]["offset_v"]
    params = corner_params(measured, offset, measured["temp_c"])
    label = f"model, {folder.name}"

    # bitstream spectrum
    bits = run(tone(-6), params)[SETTLE:]
    freq = np.arange(COUNT // 2 + 1) * FS / COUNT
    figure, axis = plt.subplots(figsize=(6, 3.6))
    if len(sys.argv) == 3:
        record = np.loadtxt(Path(sys.argv[2]) / "levels.txt")
        f_t = np.arange(record.size // 2 + 1) * FS / record.size
        axis.semilogx(f_t[1:], spectrum_db(record)[1:], lw=0.6, label="transistors, tt")
    axis.semilogx(freq[1:], spectrum_db(bits)[1:], lw=0.6, label=label)
    axis.axvline(FS / (2 * OSR), color="gray", ls="--", lw=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="dBFS", ylim=(-160, 5), title="bitstream, -6 dBFS tone")
    axis.legend(fontsize=8)
    save(figure, "spectrum.png")

    # sndr against input level
    levels = np.arange(-80, 1, 5)
    model_sndr = [sndr(run(tone(level), params)[SETTLE:], TONE_BIN, COUNT // (2 * OSR)) for level in levels]
    ideal_sndr = [sndr(mod2(tone(level))[SETTLE:], TONE_BIN, COUNT // (2 * OSR)) for level in levels]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(levels, ideal_sndr, "o-", ms=3, label="ideal loop")
    axis.plot(levels, model_sndr, "s-", ms=3, label=label)
    axis.axhline(78, color="gray", ls="--", lw=0.8)
    axis.set(xlabel="input level (dBFS)", ylabel="SNDR in 8 kHz (dB)", title="SNDR against input level")
    axis.legend(fontsize=8)
    save(figure, "sndr_level.png")

    # sndr against the supply ripple
    scales = np.array([0.0, 0.5, 1.0, 2.0, 5.0, 10.0])
    ripple_sndr = []
    for scale in scales:
        swept = corner_params(measured, offset, measured["temp_c"])
        swept.supply.tone_peak *= scale
        swept.supply.noise_rms *= scale
        ripple_sndr.append(sndr(run(tone(-6), swept)[SETTLE:], TONE_BIN, COUNT // (2 * OSR)))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(2 * scales, ripple_sndr, "o-", ms=3)
    axis.set(xlabel="supply tone at fs + 3 kHz (mV peak), with half as much rms noise",
             ylabel="SNDR (dB)", title=f"SNDR against supply ripple ({label})")
    save(figure, "sndr_ripple.png")

    # supply rejection and gain curve
    curve = measured["int1_psrr_db"]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(curve["freq"], curve["db"])
    axis.axhline(50, color="gray", ls="--", lw=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="rejection (dB)",
             title=f"int1 supply rejection, 3-sigma imbalance, extracted, {folder.name}")
    save(figure, "psrr.png")

    gain = measured["int1_gain"]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(gain["vout"], 20 * np.log10(gain["gain"]))
    axis.axhline(60, color="gray", ls="--", lw=0.8)
    axis.set(xlabel="differential output (V)", ylabel="gain (dB)",
             title=f"OTA1 DC gain on int1, extracted, {folder.name}")
    save(figure, "gain_output.png")

    # decimated codes against the bitstream
    longer = tone(-6, COUNT * 4 + SETTLE)
    stream = run(longer, params)[SETTLE:]
    codes = np.array(decimate((stream > 0).astype(int)), dtype=float) / 32768
    codes = codes[3:3 + 2 ** int(np.log2(codes.size - 3))]
    bin_code = int(round(TONE_BIN * FS / COUNT * codes.size / (FS / 128)))
    bits_db = sndr(stream[:COUNT], TONE_BIN, COUNT // (2 * OSR))
    codes_db = sndr(codes, bin_code, codes.size // 2 - 1)
    f_code = np.arange(codes.size // 2 + 1) * FS / 128 / codes.size
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(f_code[1:], spectrum_db(codes)[1:], lw=0.6,
              label=f"codes, SNDR {codes_db:.1f} dB to 8 kHz (bitstream {bits_db:.1f} dB)")
    response = (np.sinc(f_code * 128 / FS) / np.sinc(f_code / FS)) ** 3
    axis.plot(f_code[1:], 20 * np.log10(np.abs(response[1:])), lw=1.0, label="sinc3 response")
    axis.set(xlabel="frequency (Hz)", ylabel="dBFS", ylim=(-160, 5), title=f"decimated codes ({label})")
    axis.legend(fontsize=8)
    save(figure, "decimated.png")
    print(f"bitstream {bits_db:.2f} dB, codes {codes_db:.2f} dB, "
          f"droop at 8 kHz {20 * np.log10(abs(response[np.argmin(abs(f_code - 8e3))])):.2f} dB")


if __name__ == "__main__":
    main()
