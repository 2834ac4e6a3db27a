"""Model against the transistor modulator at DC inputs of -0.5, 0 and +0.5 full scale."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import comparator, decks  # noqa: E402
from model.characterise import dc_blocks  # noqa: E402
from model.loop import run  # noqa: E402
from model.params import corner_params  # noqa: E402
from spidr.measure import weighted_mean  # noqa: E402
from spidr.records import bitstream, read_columns, strobe_errors  # noqa: E402

INPUTS = (-0.5, 0.0, 0.5)
VREF = 0.6

# cycle 4 is the first with the integrators released, and Y is still low in it
FIRST_RUN = 4
FIRST_DECISION = 5
# the model and the transistors start from the same reset, so 16 cycles of settling serve
FIRST_COUNTED = 20
COUNT = 200


def transistor(env, u, parents):
    folder = env["dir"] / f"transistor_{u:+.1f}"
    deck = decks.bench_deck(ROOT / "benches/mod_dc.sp", env["header"], env["netlist"], parents,
                            vin=u * VREF, tstop=f"{{{FIRST_COUNTED + COUNT}*period + 10n}}")
    decks.run(folder, "mod", deck)
    t, bs, out2, pc = read_columns(folder / "mod.txt", 4)
    bits = bitstream(t, bs, FIRST_COUNTED, COUNT, env["dvdd"])
    errors = strobe_errors(t, bs, out2, pc, FIRST_DECISION, FIRST_COUNTED + COUNT - FIRST_DECISION,
                           env["dvdd"])
    return weighted_mean(bits, COUNT), errors


def model(params, u):
    y = run(np.full(FIRST_COUNTED + COUNT - FIRST_RUN, u), params)
    bits = (y[FIRST_COUNTED - FIRST_RUN:] > 0).astype(int)
    return weighted_mean(bits, COUNT)


def main():
    env = decks.corner()
    measured = dc_blocks(env["header"], env["netlist"], env["dir"] / "blocks")
    offset, _ = comparator.offset(env["header"], env["netlist"], env["dir"] / "comparator", env["dvdd"])
    params = corner_params(measured, offset, env["temp"], noise=False, ripple=False)
    parents = decks.parent_cells("int2", "quant", "spidr", netlist=env["netlist"])

    worst = 0.0
    errors = 0
    for u in INPUTS:
        mean_transistor, wrong = transistor(env, u, parents)
        mean_model = model(params, u)
        difference = 100 * abs(mean_transistor - mean_model)
        print(f"u {u:+.1f}: transistor {mean_transistor:+.5f}, model {mean_model:+.5f}, "
              f"difference {difference:.4f} % FS, decision errors {wrong}", file=sys.stderr)
        worst = max(worst, difference)
        errors += wrong

    print(f"mean_diff_pct = {worst:.4f}")
    print(f"decision_errors = {errors}")


if __name__ == "__main__":
    main()
