"""Merge the parallel fingers of an extracted netlist into one device each.

Fingers with the same model, gate, bulk, finger size and the same two channel nets become one
device whose width is their sum and whose nf is their count, so ngspice still picks the model
bin of one finger. Junction areas and perimeters are summed per side. Magic's own merge writes
m= instead, which shares one mismatch draw among the copies. Devices with every terminal on
one net are dropped.
"""

import sys
from pathlib import Path

MOS_TERMINALS = 4
SUMMED = ("ad", "as", "pd", "ps")


def parse(line):
    words = line.split()
    model = next(i for i, word in enumerate(words) if "=" not in word and word.startswith("sky130_"))
    params = dict(word.split("=", 1) for word in words[model + 1:])
    return words[0], words[1:model], words[model], params


def merge(lines):
    merged = {}
    out = []
    for line in lines:
        if line[:1] not in "xX":
            out.append(line)
            continue
        name, nets, model, params = parse(line)
        if len(set(nets)) == 1:
            continue
        if "fet" not in model:
            out.append(line)
            continue
        if len(nets) != MOS_TERMINALS or not {"w", "l"} <= params.keys():
            raise ValueError(f"unexpected device line: {line}")
        drain, gate, source, bulk = nets
        fingers = int(params.get("nf", "1"))
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], float(params["w"]) / fingers)
        if key not in merged:
            merged[key] = {"name": name, "nets": nets, "model": model, "params": dict(params), "nf": fingers,
                           "w": float(params["w"]), "sums": {p: float(params.get(p, "0")) for p in SUMMED}}
            out.append(key)
            continue
        device = merged[key]
        swapped = drain != device["nets"][0]
        device["nf"] += fingers
        device["w"] += float(params["w"])
        for p in SUMMED:
            twin = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[p] if swapped else p
            device["sums"][twin] += float(params.get(p, "0"))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        device = merged[item]
        params = dict(device["params"])
        params.update({p: f"{v:.6g}" for p, v in device["sums"].items()})
        params["w"] = f"{device['w']:.6g}"
        params["nf"] = str(device["nf"])
        words = [device["name"], *device["nets"], device["model"]] + [f"{k}={v}" for k, v in params.items()]
        text.append(" ".join(words))
    return text


def main():
    source, target = map(Path, sys.argv[1:3])
    lines = source.read_text().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if line[:1] in "xX" and "fet" in line)
    after = sum(1 for line in merged if line[:1] in "xX" and "fet" in line)
    merged.insert(1, f"* parallel fingers merged by layout/merge.py: {before} transistors into {after}")
    target.write_text("\n".join(merged) + "\n")
    print(f"{target}: {before} transistors into {after}")


if __name__ == "__main__":
    main()
