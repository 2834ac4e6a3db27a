"""Block characterisation of the loop filter at one corner, for the difference-equation model.

Every figure comes from a plain ngspice deck written into the run folder and run there, one
ngspice process at a time. Every cell comes from the sign-off netlist, drawn cells extracted, and
only the parents that it lacks (int2 or quant, while they are not drawn) come from circuits/ with
their .include lines dropped, because the leaves are already in the netlist. Both integrators are
written flat, with their amplifiers' inner nets named as in the extraction.

The noise figures and the supply rejection under a deterministic imbalance are estimates,
not sign-off figures.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from itertools import product
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from spidr.measure import as_finite, settling_time, stretched_phase  # noqa: E402

CIRCUITS = ROOT / "circuits"
FS = 2.048e6
PERIOD = 1 / FS
OSR = 128
BAND = FS / (2 * OSR)
TONE = FS + 3e3
BOLTZMANN = 1.380649e-23
VCM = 0.9
NGSPICE_TIMEOUT = 240

PORTS = ("inp inn outp outn vgp vgn vrefp vrefn vcm vcmi vbp vcp vcn vbn "
         "p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0")

# bias line windows (V) of a biased fixture, where a negative upper bound counts down from vdd
BIAS_WINDOWS = {"vbp": (0.3, -0.5), "vcp": (0.05, -0.8), "vcn": (0.6, 1.5), "vbn": (0.5, 1.0), "vcmi": (0.2, 0.8)}


class CharacterisationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# measurement helpers

def _pair(x, y, xname, yname, least=2):
    x = as_finite(x, xname)
    y = as_finite(y, yname)
    if x.size != y.size:
        raise ValueError(f"{xname} and {yname} differ in length")
    if x.size < least:
        raise ValueError(f"{xname}: at least {least} points needed")
    return x, y


def finite_difference_gain(vin, vout):
    """Local gain d(vout)/d(vin) of a DC transfer curve whose input rises strictly."""
    vin, vout = _pair(vin, vout, "input", "output", least=3)
    if np.any(np.diff(vin) <= 0):
        raise ValueError("input must rise strictly")
    return np.gradient(vout, vin)


def gain_curve(vin, vout, grid):
    """Gain as a function of output, read on grid.

    The output must rise strictly over the sweep, and grid must lie inside its range.
    """
    gain = finite_difference_gain(vin, vout)
    vout = np.asarray(vout, dtype=float)
    grid = as_finite(grid, "grid")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("output must rise strictly with the input")
    if grid.min() < vout[0] or grid.max() > vout[-1]:
        raise ValueError("grid reaches beyond the swept output")
    return np.interp(grid, vout, gain)


def integrate_psd(freq, psd, f_low=None, f_high=None):
    """Integral of a density over frequency, trapezoidal in log frequency.

    The rule is exact for a 1/f density, and f_low and f_high must lie on the record.
    """
    freq, psd = _pair(freq, psd, "frequency", "density")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rise strictly")
    if np.any(psd < 0):
        raise ValueError("density must not be negative")
    f_low = freq[0] if f_low is None else f_low
    f_high = freq[-1] if f_high is None else f_high
    if not freq[0] <= f_low < f_high <= freq[-1] * (1 + 1e-9):
        raise ValueError("integration limits outside the record")
    logf = np.log(freq)
    density = psd * freq
    inner = (freq > f_low) & (freq < f_high)
    x = np.concatenate(([math.log(f_low)], logf[inner], [math.log(min(f_high, freq[-1]))]))
    y = np.interp(x, logf, density)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def flicker_corner(freq, psd, floor_band=(1e3, 1e6)):
    """White floor of a density (least value in floor_band) and the frequency below it where
    the density reaches twice the floor, or None when the record never does."""
    freq, psd = _pair(freq, psd, "frequency", "density")
    inside = (freq >= floor_band[0]) & (freq <= floor_band[1])
    if not np.any(inside):
        raise ValueError("no points in the floor band")
    floor = float(np.min(psd[inside]))
    if floor <= 0:
        raise ValueError("the density has no white floor")
    at_floor = int(np.flatnonzero(inside)[np.argmin(psd[inside])])
    low = psd[: at_floor + 1]
    above = np.flatnonzero(low >= 2 * floor)
    if above.size == 0:
        return floor, None
    k = int(above[-1])
    if k == at_floor:
        raise ValueError("the floor point lies above twice the floor")
    ratio = np.log(low[k] / (2 * floor)) / np.log(low[k] / low[k + 1])
    return floor, float(np.exp(np.log(freq[k]) + ratio * (np.log(freq[k + 1]) - np.log(freq[k]))))


def flicker_excess(freq, psd, floor, f_corner_limit):
    """Density above the white floor, counted only below f_corner_limit."""
    freq, psd = _pair(freq, psd, "frequency", "density")
    return np.where(freq < f_corner_limit, np.clip(psd - floor, 0, None), 0.0)


def slew_rate(t, v, t_start, t_stop, v_final, window=5e-9):
    """Largest |dv/dt| between t_start and t_stop while v heads for v_final, from differences
    across window.

    The search starts where |v - v_final| peaks, so the kick that the sampling capacitor's
    swing couples onto the output at the start of the phase is left out, and the window keeps
    sub-nanosecond switch edges out of the figure.
    """
    t, v = _pair(t, v, "time", "voltage")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("slew window outside the record")
    if not np.isfinite(v_final):
        raise ValueError("final value must be finite")
    inside = (t >= t_start) & (t <= t_stop)
    peak = float(t[inside][np.argmax(np.abs(v[inside] - v_final))])
    if t_stop - peak < 2 * window:
        raise ValueError("the output peaks too late in the window to read a slew rate")
    grid = np.arange(peak, t_stop - window, window / 10)
    rise = np.interp(grid + window, t, v) - np.interp(grid, t, v)
    return float(np.max(np.abs(rise)) / window)


def settling_tau(t, v, t_start, v_final, step, upper=0.02, lower=2e-3, least=8):
    """Time constant of the exponential tail of a step response.

    A line is fitted to log|v - v_final| over the samples after the last time the error
    exceeded upper*|step| and while it still exceeds lower*|step|. The fit starts at 2% of
    the step, because a slewing amplifier leaves its slew with a fast first part that bends
    the tail above it (int1 at ss_cold).
    """
    t, v = _pair(t, v, "time", "voltage")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not np.isfinite(v_final) or not np.isfinite(step) or step == 0:
        raise ValueError("final value and step must be finite, step non-zero")
    after = t >= t_start
    t, error = t[after], np.abs(v[after] - v_final)
    big = np.flatnonzero(error > upper * abs(step))
    first = int(big[-1]) + 1 if big.size else 0
    tail = np.arange(first, t.size)
    tail = tail[error[tail] > lower * abs(step)]
    if tail.size < least:
        raise ValueError("too few tail samples between the fit bounds")
    if np.any(np.diff(tail) != 1):
        raise ValueError("the tail is not monotonic between the fit bounds")
    slope, intercept = np.polyfit(t[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    residual = np.log(error[tail]) - (slope * t[tail] + intercept)
    if np.max(np.abs(residual)) > 0.3:
        raise ValueError("the tail is not exponential")
    return float(-1 / slope)


def worst_db(freq, db, f_low, f_high):
    """Least value of a dB curve between f_low and f_high, ends interpolated in log frequency."""
    freq, db = _pair(freq, db, "frequency", "dB")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise strictly")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError("range outside the record")
    inside = db[(freq >= f_low) & (freq <= f_high)]
    ends = [interp_db(freq, db, f_low), interp_db(freq, db, f_high)]
    return float(min(np.min(inside) if inside.size else np.inf, *ends))


def interp_db(freq, db, f):
    freq, db = _pair(freq, db, "frequency", "dB")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError("frequency outside the record")
    return float(np.interp(np.log(f), np.log(freq), db))


def aligned_signs(base, deltas):
    """Signs (+1 or -1) for the deltas that give the largest |base + sum(sign*delta)|."""
    deltas = [complex(d) for d in deltas]
    if not deltas:
        raise ValueError("no deltas to align")
    if not all(map(np.isfinite, [complex(base)] + deltas)):
        raise ValueError("non-finite sensitivity")
    best = max(product((1, -1), repeat=len(deltas)),
               key=lambda signs: (abs(complex(base) + sum(s * d for s, d in zip(signs, deltas))), signs))
    return list(best)


# kit mismatch

def _spice_number(text):
    text = text.strip().lower()
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


class _KitNames(dict):
    """Corner and process terms of the kit read as zero, so only the mismatch term is left."""

    def __missing__(self, name):
        if name.startswith("sw_") or name.endswith("_mc"):
            return 0.0
        raise KeyError(name)


def _evaluate(expression, names):
    expression = expression.strip().strip("{}'\"")
    expression = re.sub(r"AGAUSS\s*\([^)]*\)", "mm_z", expression, flags=re.IGNORECASE)
    functions = {"sqrt": math.sqrt, "max": max, "min": min, "floor": math.floor, "abs": abs, "exp": math.exp}
    return float(eval(expression, {"__builtins__": {}, **functions}, names))


def _assignments(text):
    return re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", text)


def mismatch_slopes(models_global):
    """sw_mm_vth0_* matching constants (V um) of the kit's global model file."""
    slopes = {}
    for name, value in _assignments(Path(models_global).read_text()):
        if name.startswith("sw_mm_vth0_"):
            slopes[name] = _spice_number(value.strip("{}"))
    if not slopes:
        raise CharacterisationError(f"{models_global}: no threshold matching constants")
    return slopes


def threshold_sigma(models_fet_text, slopes, model, w, l):
    """One-sigma threshold shift (V) of one device, as the kit draws it with MC_MM_SWITCH.

    The model's own delvto expression is evaluated with the draw at 1 and at 0.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", models_fet_text, re.M | re.S)
    if not match:
        raise CharacterisationError(f"the kit has no subckt {model}")
    body = match.group(0)
    head = body.split(f"\nM{model}", 1)[0] if f"\nM{model}" in body else body
    delvto = re.search(r"^\+\s*delvto\s*=\s*(\{[^}]*\}|'[^']*')", body, re.M)
    if not delvto:
        raise CharacterisationError(f"{model}: no delvto in the kit model")

    def value(draw):
        names = _KitNames(slopes)
        names.update(l=l, w=w, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0, mm_z=draw)
        for name, expression in _assignments(re.sub(r"^\.param", "+", head, flags=re.M)):
            if name in ("l", "w", "mult", "mismatch_factor"):
                continue
            try:
                names[name] = _evaluate(expression, names)
            except (KeyError, SyntaxError, ValueError, TypeError, ZeroDivisionError):
                pass
        return _evaluate(delvto.group(1), names)

    sigma = abs(value(1.0) - value(0.0))
    if not 1e-5 < sigma < 0.1:
        raise CharacterisationError(f"{model} w={w} l={l}: implausible threshold sigma {sigma:.3g} V")
    return sigma


def header_includes(header_text):
    return [Path(path.strip('"')) for path in re.findall(r"^\s*\.include\s+(\S+)", header_text, re.M | re.I)]


# netlists

def subckt_body(text, name):
    """Lines of one .subckt, with continuation lines joined, and its port list."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharacterisationError(f"the netlist has no .subckt {name}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines[0].split(), [line for line in lines[1:] if line.strip() and not line.startswith("*")]


def subckt_names(text):
    return {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def flatten_cell(text, name):
    """The netlist with the cell's instances of subcircuits from the same text written in its body.

    The schematic integrators hold their ota and cmfb as instances xota and xcmfb; Magic's
    extraction holds their devices flat, with inner nets named xota_foldp and so on. Written flat
    in the same way, the schematic gives the model the device groups it reads from a drawn
    integrator. A netlist whose cell is already flat comes back unchanged.
    """
    defined = subckt_names(text)
    ports, lines = subckt_body(text, name)
    flat, changed = [], False
    for line in lines:
        words = line.split("$")[0].split()
        positional = [w for w in words if "=" not in w]
        child = positional[-1].lower() if words and words[0][0] in "xX" else ""
        if child not in defined:
            flat.append(line)
            continue
        changed = True
        child_ports, child_lines = subckt_body(text, child)
        actual = positional[1:-1]
        if len(actual) != len(child_ports):
            raise CharacterisationError(f"{name}: {words[0]} has {len(actual)} nodes, {child} has "
                                        f"{len(child_ports)} ports")
        nets = dict(zip((p.lower() for p in child_ports), actual))
        for child_line in child_lines:
            parts = child_line.split("$")[0].split()
            if parts[0][0] in "cCrR" and len(parts) >= 4:
                nodes = [1, 2]
            else:
                nodes = [i for i, w in enumerate(parts) if i > 0 and "=" not in w][:-1]
                if parts[0][0] not in "xX" or not nodes or parts[nodes[-1] + 1].lower() in defined:
                    raise CharacterisationError(f"{child}: cannot write {parts[0]} flat")
            for i in nodes:
                parts[i] = nets.get(parts[i].lower(), parts[i] if parts[i] == "0" else f"{words[0]}_{parts[i]}")
            # an element keeps its leading letter, which gives its kind
            lead = "" if parts[0][0] in "xX" else parts[0][0]
            parts[0] = f"{lead}{words[0]}_{parts[0]}"
            flat.append(" ".join(parts))
    if not changed:
        return text
    body = "\n".join([f".subckt {name} " + " ".join(ports), *flat, f".ends {name}"])
    return re.sub(rf"(?ms)^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*", lambda _: body, text, count=1)


def parent_text(name):
    """A parent cell from circuits/, without the .include lines of its leaves."""
    text = (CIRCUITS / f"{name}.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


# the cells above the leaves that the model's decks hold; a drawn one is already in the netlist
PARENTS = ("int2", "quant")


def with_parents(text, names):
    """The netlist with each named cell that it lacks added from circuits/."""
    missing = [name for name in names if name not in subckt_names(text)]
    return "\n".join([text.rstrip("\n")] + [f"* {name} from circuits\n" + parent_text(name)
                                             for name in missing]) + "\n"


def mos_devices(lines):
    devices = []
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5]:
            size = dict((k.lower(), v) for k, v in (w.split("=", 1) for w in words[6:] if "=" in w))
            devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                            "model": words[5], "w": _spice_number(size["w"]), "l": _spice_number(size["l"]),
                            "line": line})
    return devices


def mim_units(lines):
    units = []
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            size = dict((k.lower(), v) for k, v in (w.split("=", 1) for w in words[4:] if "=" in w))
            units.append((words[1], words[2], _spice_number(size["w"]), _spice_number(size["l"])))
    return units


def integrator_caps(lines, cell):
    """Cs and Cint units of an integrator, per side, from its cap_mim_m3_1 instances."""
    units = mim_units(lines)
    groups = {"cs": {"p": ("gp", "sp"), "n": ("gn", "sn")}, "cint": {"p": ("vgp", "outp"), "n": ("vgn", "outn")}}
    found = {}
    for kind, sides in groups.items():
        for side, nodes in sides.items():
            sizes = [(w, l) for a, b, w, l in units if {a, b} == set(nodes)]
            if not sizes:
                raise CharacterisationError(f"{cell}: no {kind} units between {nodes[0]} and {nodes[1]}")
            found[kind, side] = sorted(sizes)
        if found[kind, "p"] != found[kind, "n"]:
            raise CharacterisationError(f"{cell}: {kind} differs between the sides")
    return {kind: found[kind, "p"] for kind in groups}


# The ota of the extracted int1 is recognised by its internal nets. Each group is one side's
# devices (the side that feeds outp), and its twin on the other side must match it.
OTA1_GROUPS = {
    "input pair": ("sky130_fd_pr__pfet_01v8_lvt", "vgp", "xota_foldp", "vgn", "xota_foldn"),
    "pmos loads": ("sky130_fd_pr__pfet_01v8", "vbp", "xota_loadp", "vbp", "xota_loadn"),
    "folding sinks": ("sky130_fd_pr__nfet_01v8", "vbn", "xota_foldp", "vbn", "xota_foldn"),
    "cmfb sinks": ("sky130_fd_pr__nfet_01v8", "vctrl", "xota_foldp", "vctrl", "xota_foldn"),
}
OTA_NETS = {"xota_tail", "xota_foldp", "xota_foldn", "xota_loadp", "xota_loadn"}


def ota1_group(devices, model, gate, net):
    return [d for d in devices if d["model"] == model and d["g"] == gate and net in (d["d"], d["s"])
            and d["d"] != d["s"]]


def ota1_signal_devices(devices):
    """Every finger of the extracted ota1 that carries signal current (dummies left out)."""
    chosen = [d for d in devices if d["d"] != d["s"] and ({d["d"], d["s"]} & OTA_NETS)]
    if len(chosen) < 10:
        raise CharacterisationError("the extracted int1 shows too few ota1 devices on its xota_* nets")
    return chosen


def imbalance_groups(devices, models_fet_text, slopes):
    """Side-p fingers of each group with the pair-difference sigma of the kit for their sizes.

    The two sides must have the same fingers and lengths. Their widths may differ, because a
    drawn width slip is part of what the supply rejection is measured with.
    """
    groups = {}
    for group, (model, gate, net, twin_gate, twin_net) in OTA1_GROUPS.items():
        side = ota1_group(devices, model, gate, net)
        twin = ota1_group(devices, model, twin_gate, twin_net)
        if not side or sorted(d["l"] for d in side) != sorted(d["l"] for d in twin):
            raise CharacterisationError(f"{group}: the two sides of the extracted ota1 do not match")
        total = sum(d["w"] for d in side)
        variance = sum((d["w"] * threshold_sigma(models_fet_text, slopes, model, d["w"], d["l"])) ** 2
                       for d in side) / total ** 2
        groups[group] = {"model": model, "devices": [d["name"] for d in side], "fingers": len(side),
                         "w_side_um": total, "w_twin_um": sum(d["w"] for d in twin), "l_um": side[0]["l"],
                         "sigma_side_v": math.sqrt(variance), "sigma_pair_v": math.sqrt(2 * variance)}
    return groups


def imbalanced_netlist(text, groups, width_offset=0.0):
    """The netlist with a gate source (dc 0) in front of each group's side-p fingers.

    The sources are named vmm_<group> inside int1 and set later with alter, and
    width_offset scales the same fingers' widths.
    """
    head, body, tail = re.split(r"(?ms)(^\.subckt\s+int1\s.*?^\.ends)", text, maxsplit=1)
    lines = body.splitlines()
    sources = []
    for group, info in groups.items():
        key = group.replace(" ", "_")
        gate = OTA1_GROUPS[group][1]
        names = set(info["devices"])
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0] in names:
                words[2] = f"{gate}_mm_{key}"
                if width_offset:
                    words = [f"w={_spice_number(w[2:]) * (1 + width_offset):.6g}" if w.lower().startswith("w=")
                             else w for w in words]
                lines[index] = " ".join(words)
        sources.append(f"vmm_{key} {gate}_mm_{key} {gate} dc 0")
    lines[-1:-1] = sources
    return head + "\n".join(lines) + tail


# ngspice

def spinit():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
    if not path.is_file():
        raise CharacterisationError(f"no ngspice start-up file at {path}")
    return path


ERROR_PATTERNS = re.compile(r"^(error|fatal)|aborted|doanalyses|timestep too small|singular matrix|"
                            r"could not be simulated|no such vector|unknown subckt|can't find|not found",
                            re.I | re.M)


def run_deck(workdir, name, text, outputs=()):
    """Write and run one deck in workdir, and return its printed scalars."""
    workdir = Path(workdir)
    deck, log_file = workdir / f"{name}.sp", workdir / f"{name}.log"
    for stale in [log_file] + [workdir / out for out in outputs]:
        stale.unlink(missing_ok=True)
    deck.write_text(text)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}: ngspice ran longer than {NGSPICE_TIMEOUT} s")
    output = result.stdout + result.stderr
    log_file.write_text(output)
    log(f"  {name}: {time.monotonic() - started:.1f} s")
    bad = [line for line in output.splitlines() if ERROR_PATTERNS.search(line)]
    if result.returncode != 0 or bad:
        raise CharacterisationError(f"{name}: ngspice failed (exit {result.returncode}): "
                                    + "; ".join(bad[:4]) + f", see {log_file}")
    for out in outputs:
        if not (workdir / out).is_file():
            raise CharacterisationError(f"{name}: ngspice wrote no {out}")
    return printed_scalars(output)


def printed_scalars(output):
    values = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", output, re.M | re.I):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError("no value printed for " + ", ".join(missing))
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise CharacterisationError("non-finite value for " + ", ".join(bad))
    return [values[name] for name in names]


def read_table(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] == 0:
        raise CharacterisationError(f"{Path(path).name}: expected {columns} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{Path(path).name}: non-finite values")
    return data.T


# decks

class Corner:
    def __init__(self, header, netlist, workdir):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        text = self.header.read_text()
        self.header_text = text
        self.temp = _header_value(text, r"^\s*\.temp\s+(\S+)")
        self.vdd = _header_value(text, r"^\s*\.param\s+vdd\s*=\s*(\S+)")
        self.dvdd = _header_value(text, r"^\s*\.param\s+dvdd\s*=\s*(\S+)")
        text = self.netlist.read_text()
        flat = with_parents(text, PARENTS)
        for cell in ("int1", "int2"):
            flat = flatten_cell(flat, cell)
        if flat != text:
            self.netlist = self.workdir / "netlist_flat.spice"
            self.netlist.write_text(flat)
        self.netlist_text = flat
        _, self.int1_lines = subckt_body(self.netlist_text, "int1")
        self.int1_devices = mos_devices(self.int1_lines)
        _, self.int2_lines = subckt_body(self.netlist_text, "int2")
        self.int2_devices = mos_devices(self.int2_lines)


def _header_value(text, pattern):
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise CharacterisationError(f"the header has no match for {pattern}")
    return _spice_number(match.group(1))


def deck_head(corner, title, netlist=None, options=()):
    lines = [title, f'.include "{corner.header}"', f'.include "{netlist or corner.netlist}"']
    lines += [".option num_threads=1", "* more newton steps before gmin stepping, as in ota1_psrr",
              ".option itl1=500", *options, ""]
    return lines


STATIC_GATES = {"p1": 0, "p1b": 1, "p1d": 0, "p1db": 1, "p2": 1, "p2b": 0,
                "dp": 0, "dpb": 1, "dn": 1, "dnb": 0, "rst": 0, "rstb": 1}


def static_fixture(cell, vg="hold", bias_lines=None):
    """The integrator in its integrating phase with static gates, y low, fed and loaded as in ota1_psrr.

    vg="hold" nulls the differential output through servos on the virtual grounds, open for ac.
    vg="sweep" drives the virtual grounds from the source vvx, v(vgn) - v(vgp) = v(vx).
    bias_lines, a dict of bias line voltages, replaces the bias block with ideal sources.
    """
    if bias_lines:
        # At ss_cold the bias block alone needs gmin stepping at every dc point.
        bias = ["* bias lines held at the bias block's operating point"]
        bias += [f"vb{line} {line} 0 {value:.12g}" for line, value in bias_lines.items()]
    else:
        bias = ["iibias avdd ibias 10u", "xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias"]
    lines = ["* supplies and references",
             "vavdd avdd 0 dc {vdd} ac 0",
             "vdvdd dvdd 0 {dvdd}",
             *bias,
             "vvcm vcmsrc 0 0.9",
             "rvcm vcmsrc vcm 50",
             "vvrefp vrefpsrc 0 dc 1.2 ac 0",
             "rvrefp vrefpsrc vrefp 50",
             "vvrefn vrefnsrc 0 dc 0.6 ac 0 180",
             "rvrefn vrefnsrc vrefn 50",
             "rinp vcm inp 1k",
             "rinn vcm inn 1k",
             "",
             "* integrating phase, y low"]
    lines += [f"v{gate} {gate} 0 {'{dvdd}' if high else 0}" for gate, high in STATIC_GATES.items()]
    lines += ["", f"xint {PORTS} {cell}", ""]
    if cell == "int1":
        lines += ["* next stage, int2 input gates open in this phase",
                  "xmlpn lsp 0 outp 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
                  "xmlpp lsp dvdd outp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58",
                  "xmlnn lsn 0 outn 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
                  "xmlnp lsn dvdd outn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58",
                  "rlsp lsp vcm 1g",
                  "rlsn lsn vcm 1g",
                  ""]
    else:
        lines += ["* comparator input", "cloadp outp 0 20f", "cloadn outn 0 20f", ""]
    lines.append("* dc hold")
    if vg == "hold":
        lines += ["* The servos hold the dc point through 1 TH, so they are open for ac. Their reference",
                  "* stops at 0.2 V: below it the reset switches conduct, and with vcmi pulled negative",
                  "* through them the servo found a second dc solution.",
                  "bholdp holdp 0 v = max(v(vcmi), 0.2) + 0.05*tanh(10*(v(outp)-v(outn)))",
                  "bholdn holdn 0 v = max(v(vcmi), 0.2) - 0.05*tanh(10*(v(outp)-v(outn)))",
                  "lholdp vgp holdp 1t",
                  "lholdn vgn holdn 1t"]
    else:
        lines += ["* The virtual grounds are swept open loop, because a differential servo together with",
                  "* the vctrl servo fails newton at every dc point and falls back to gmin stepping.",
                  "vvx vx 0 0",
                  "bvgp vgp 0 v = v(vcmi) - 0.5*v(vx)",
                  "bvgn vgn 0 v = v(vcmi) + 0.5*v(vx)"]
    lines += ["* vctrl swings 0.3 to 1.1 V about a fixed 0.7 V, not about vbn, which once held the bias",
              "* in its zero-current state at ss_hot",
              "bserv serv 0 v = 0.7 + 0.4*tanh(25*((v(outp)+v(outn))/2 - v(vcm)))",
              "lserv xint.vctrl serv 1t",
              ".nodeset v(outp)=0.9 v(outn)=0.9 v(xint.vctrl)=0.7"]
    if not bias_lines:
        lines.append(".nodeset v(vbp)=0.6 v(vcp)=0.4 v(vcn)=1 v(vbn)=0.75 v(vcmi)=0.4")
    return lines + [""]


def op_checks(headroom_devices=()):
    """Control lines that print the fixture's operating point."""
    lines = ["set numdgt=12",
             "op",
             "let vbp_v = v(vbp)", "let vcp_v = v(vcp)", "let vcn_v = v(vcn)", "let vbn_v = v(vbn)",
             "let vcmi_v = v(vcmi)", "let vctrl_v = v(xint.vctrl)",
             "let outcm_v = (v(outp)+v(outn))/2", "let outdiff_v = v(outp)-v(outn)",
             "let offset_v = v(vgn)-v(vgp)",
             "print vbp_v vcp_v vcn_v vbn_v vcmi_v vctrl_v outcm_v outdiff_v offset_v"]
    if headroom_devices:
        lines.append("let headroom_v = 10")
        for path in headroom_devices:
            lines += [f"let margin = abs({path}[vds]) - abs({path}[vdsat])",
                      "if margin < headroom_v", "  let headroom_v = margin", "end"]
        lines.append("print headroom_v")
    return lines


def check_op(values, corner, what, hold=True, headroom=True):
    """Raise unless the printed operating point looks like a biased integrator."""
    names = ["vbp_v", "vcp_v", "vcn_v", "vbn_v", "vcmi_v", "vctrl_v", "outcm_v", "outdiff_v", "offset_v"]
    op = dict(zip(names, need(values, *names)))
    for line, (low, high) in BIAS_WINDOWS.items():
        high = corner.vdd + high if high < 0 else high
        if not low <= op[f"{line}_v"] <= high:
            raise CharacterisationError(f"{what}: {line} at {op[f'{line}_v']:.3f} V, outside {low:.2f} to {high:.2f} V")
    if abs(op["outcm_v"] - VCM) > 0.05:
        raise CharacterisationError(f"{what}: output common mode at {op['outcm_v']:.3f} V")
    if not 0.32 < op["vctrl_v"] < 1.08:
        raise CharacterisationError(f"{what}: the vctrl servo rails at {op['vctrl_v']:.3f} V")
    if hold and abs(op["outdiff_v"]) > 0.05:
        raise CharacterisationError(f"{what}: the servos leave {op['outdiff_v']:.4f} V differential")
    if headroom:
        (op["headroom_v"],) = need(values, "headroom_v")
        if op["headroom_v"] < 0:
            raise CharacterisationError(f"{what}: an ota device is out of saturation ({1e3 * op['headroom_v']:.0f} mV)")
    return op


def int1_headroom_paths(corner):
    return [f"@m.xint.{d['name'].lower()}.m{d['model']}" for d in ota1_signal_devices(corner.int1_devices)]


def int2_headroom_paths(corner):
    chosen = [d for d in corner.int2_devices if d["d"] != d["s"] and ({d["d"], d["s"]} & OTA_NETS)]
    if len(chosen) < 10:
        raise CharacterisationError("int2 shows too few ota2 devices on its xota_* nets")
    return [f"@m.xint.{d['name'].lower()}.m{d['model']}" for d in chosen]


# dc gain against output

def gain_sweep(corner, cell, coarse_span, coarse_step=0.5e-3, points=161, reach=1.05):
    """DC gain of the integrator's ota as a function of its differential output.

    The operating point is taken with the bias block, and the sweeps hold its lines in ideal
    sources. A coarse open-loop sweep of v(vgn) - v(vgp) finds the input range that takes the
    output to +-reach, and a fine sweep over that range gives the curve.
    """
    headroom = int1_headroom_paths(corner) if cell == "int1" else int2_headroom_paths(corner)
    head = deck_head(corner, f"{cell}_gain_op: {cell} operating point, integrating phase, gates static") + static_fixture(cell)
    values = run_deck(corner.workdir, f"{cell}_gain_op", "\n".join(head + [".control"] + op_checks(headroom)
                                                                   + [".endc", ".end"]) + "\n")
    op = check_op(values, corner, f"{cell} gain")
    lines = {line: op[f"{line}_v"] for line in BIAS_WINDOWS}

    head = deck_head(corner, f"{cell}_gain_coarse: {cell} dc transfer, integrating phase, gates static") + static_fixture(cell, vg="sweep", bias_lines=lines)
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
               f"dc vvx {-coarse_span} {coarse_span} {coarse_step}",
               f"wrdata {cell}_gain_coarse.txt v(outp)-v(outn) (v(outp)+v(outn))/2",
               ".endc", ".end"]
    run_deck(corner.workdir, f"{cell}_gain_coarse", "\n".join(head + control) + "\n", [f"{cell}_gain_coarse.txt"])
    x, vd, _ = read_table(corner.workdir / f"{cell}_gain_coarse.txt", 3)
    if np.any(np.diff(vd) < -1e-3):
        raise CharacterisationError(f"{cell}: the coarse dc transfer does not rise with the input")
    low = x[np.flatnonzero(vd <= -reach)[-1]] if np.any(vd <= -reach) else x[0]
    high = x[np.flatnonzero(vd >= reach)[0]] if np.any(vd >= reach) else x[-1]
    if not vd[0] < 0 < vd[-1] or high <= low:
        raise CharacterisationError(f"{cell}: the output never crosses zero over +-{1e3 * coarse_span:.0f} mV")
    op["out_limit_v"] = float(min(-vd[0], vd[-1]))

    head[0] = f"{cell}_gain: {cell} dc transfer over its output range, integrating phase, gates static"
    step = (high - low) / (points - 1)
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
               f"dc vvx {low:.9g} {high + step / 2:.9g} {step:.9g}",
               f"wrdata {cell}_gain.txt v(outp)-v(outn) (v(outp)+v(outn))/2",
               ".endc", ".end"]
    run_deck(corner.workdir, f"{cell}_gain", "\n".join(head + control) + "\n", [f"{cell}_gain.txt"])
    x, vd, cm = read_table(corner.workdir / f"{cell}_gain.txt", 3)
    if np.max(np.abs(cm - VCM)) > 0.05:
        raise CharacterisationError(f"{cell}: output common mode leaves 0.9 V +- 50 mV during the sweep")
    keep = np.concatenate(([True], np.diff(vd) > 1e-6))
    x, vd = x[keep], vd[keep]
    grid = np.linspace(max(-1.0, vd[0]), min(1.0, vd[-1]), 41)
    gain = gain_curve(x, vd, grid)
    if np.any(gain <= 0):
        raise CharacterisationError(f"{cell}: non-positive gain in the swept range")
    at_zero = float(np.interp(0.0, vd, finite_difference_gain(x, vd)))
    return {"vout": grid.tolist(), "gain": gain.tolist()}, at_zero, op


# supply rejection

def psrr_deck(corner, netlist, name, probes):
    """Signal through the references and supply gain, nominal, then supply gain with each
    (source, value) of probes applied alone."""
    head = deck_head(corner, f"{name}: int1 supply rejection, integrating phase, gates static",
                     netlist=netlist) + static_fixture("int1")
    control = [".control"] + op_checks(int1_headroom_paths(corner)) + [
        "set wr_singlescale", "set wr_vecnames",
        "alter vvrefp acmag = 0.5", "alter vvrefn acmag = 0.5",
        "ac dec 20 1 10meg",
        "let hsig = mag((v(outp)-v(outn))/(v(vrefp)-v(vrefn)))",
        f"wrdata {name}_sig.txt hsig",
        "alter vvrefp acmag = 0", "alter vvrefn acmag = 0", "alter vavdd acmag = 1"]
    outputs = [f"{name}_sig.txt"]
    for index, (source, value) in enumerate([(None, 0)] + list(probes)):
        if source:
            control += [f"alter {source} dc = {value:.9g}", "op", "let offset_v = v(vgn)-v(vgp)",
                        f"let probe{index}_offset_v = offset_v", f"print probe{index}_offset_v"]
        control += ["ac dec 20 1 10meg",
                    "let hsup_re = real((v(outp)-v(outn))/v(avdd))",
                    "let hsup_im = imag((v(outp)-v(outn))/v(avdd))",
                    f"wrdata {name}_sup{index}.txt hsup_re hsup_im"]
        outputs.append(f"{name}_sup{index}.txt")
        if source:
            control.append(f"alter {source} dc = 0")
    control += [".endc", ".end"]
    values = run_deck(corner.workdir, name, "\n".join(head + control) + "\n", outputs)
    check_op(values, corner, name)
    freq, hsig = read_table(corner.workdir / f"{name}_sig.txt", 2)
    supplies = []
    for index in range(len(probes) + 1):
        f_sup, real, imag = read_table(corner.workdir / f"{name}_sup{index}.txt", 3)
        if f_sup.size != freq.size or np.max(np.abs(f_sup / freq - 1)) > 1e-9:
            raise CharacterisationError(f"{name}: signal and supply sweeps differ in frequency")
        supplies.append(real + 1j * imag)
    offsets = need(values, *[f"probe{index}_offset_v" for index in range(1, len(probes) + 1)])
    return freq, hsig, supplies, values, offsets


def psrr_figures(freq, hsig, hsup):
    if np.any(hsig <= 0) or np.any(np.abs(hsup) <= 0):
        raise CharacterisationError("zero signal or supply gain in the rejection sweep")
    db = 20 * np.log10(hsig / np.abs(hsup))
    return db, worst_db(freq, db, freq[0], 100e3), interp_db(freq, db, TONE), interp_db(freq, db, 1e6)


def supply_rejection(corner):
    """int1's supply rejection, nominal and with a deterministic imbalance (an estimate).

    The side-p fingers of each group get a gate source of 3 sigma of the kit's pair-difference
    threshold mismatch. Each source is applied alone first, and the signs are then chosen so
    that the supply gains at 1 kHz add up with the layout's own.
    """
    slopes_file = next((p for p in header_includes(corner.header_text) if p.name == "models_global.spice"), None)
    fet_file = next((p for p in header_includes(corner.header_text) if p.name == "models_fet.spice"), None)
    if not slopes_file or not fet_file:
        raise CharacterisationError("the header includes no models_global.spice or models_fet.spice")
    slopes = mismatch_slopes(slopes_file)
    groups = imbalance_groups(corner.int1_devices, fet_file.read_text(), slopes)
    netlist = corner.workdir / "cells_imbalance.spice"
    netlist.write_text(imbalanced_netlist(corner.netlist_text, groups))

    sources = {group: f"v.xint.vmm_{group.replace(' ', '_')}" for group in groups}
    probes = [(sources[group], 3 * info["sigma_pair_v"]) for group, info in groups.items()]
    freq, hsig, supplies, _, offsets = psrr_deck(corner, netlist, "int1_psrr_probe", probes)
    nominal_db, nominal_worst, nominal_fs, nominal_1m = psrr_figures(freq, hsig, supplies[0])

    reference = int(np.argmin(np.abs(np.log(freq / 1e3))))
    deltas = [supply[reference] - supplies[0][reference] for supply in supplies[1:]]
    signs = aligned_signs(supplies[0][reference], deltas)
    final = [(sources[group], sign * 3 * info["sigma_pair_v"]) for (group, info), sign in zip(groups.items(), signs)]
    control_lines = [f"alter {source} dc = {value:.9g}" for source, value in final]
    freq2, hsig2, supplies2, values = psrr_imbalanced(corner, netlist, control_lines)
    db, worst, at_fs, at_1m = psrr_figures(freq2, hsig2, supplies2)

    imbalance = {"method": "kit threshold mismatch at 3 sigma of the pair difference, one gate source "
                           "in series with every side-p finger of each group (outp side), signs chosen "
                           "so that the supply gain at 1 kHz adds up with the layout's own",
                 "width_offset_rel": 0.0,
                 "width_note": "the kit's mismatch for 1.8 V devices is a threshold term alone "
                               "(delvto, sw_mm_vth0_*), so its width offset at 3 sigma is zero",
                 "reference_hz": float(freq[reference]),
                 "offset_v": values.get("offset_v"),
                 "groups": {}}
    for (group, info), sign, (_, value), probe_offset in zip(groups.items(), signs, final, offsets):
        imbalance["groups"][group] = {
            "model": info["model"], "fingers": info["fingers"], "w_side_um": info["w_side_um"],
            "l_um": info["l_um"], "sigma_pair_v": info["sigma_pair_v"], "gate_source_v": value,
            "devices": info["devices"], "offset_alone_v": probe_offset}
    nominal = {"psrr_db_100k": nominal_worst, "psrr_db_fs": nominal_fs, "psrr_db_1m": nominal_1m}
    return {"freq": freq2.tolist(), "db": db.tolist()}, worst, at_fs, at_1m, imbalance, nominal


def psrr_imbalanced(corner, netlist, alters):
    head = deck_head(corner, "int1_psrr: int1 supply rejection with the stated imbalance, gates static",
                     netlist=netlist) + static_fixture("int1")
    control = [".control", *alters] + op_checks(int1_headroom_paths(corner)) + [
        "set wr_singlescale", "set wr_vecnames",
        "alter vvrefp acmag = 0.5", "alter vvrefn acmag = 0.5",
        "ac dec 20 1 10meg",
        "let hsig = mag((v(outp)-v(outn))/(v(vrefp)-v(vrefn)))",
        "wrdata int1_psrr_sig.txt hsig",
        "alter vvrefp acmag = 0", "alter vvrefn acmag = 0", "alter vavdd acmag = 1",
        "ac dec 20 1 10meg",
        "let hsup_re = real((v(outp)-v(outn))/v(avdd))",
        "let hsup_im = imag((v(outp)-v(outn))/v(avdd))",
        "wrdata int1_psrr_sup.txt hsup_re hsup_im",
        ".endc", ".end"]
    values = run_deck(corner.workdir, "int1_psrr", "\n".join(head + control) + "\n",
                      ["int1_psrr_sig.txt", "int1_psrr_sup.txt"])
    check_op(values, corner, "int1_psrr")
    freq, hsig = read_table(corner.workdir / "int1_psrr_sig.txt", 2)
    _, real, imag = read_table(corner.workdir / "int1_psrr_sup.txt", 3)
    return freq, hsig, real + 1j * imag, values


# noise

def noise_entries(output):
    """Integrated noise (V^2) of every device and part (.id, .1overf, ...) that ngspice printed
    as onoise_total.<name>."""
    entries = {}
    for match in re.finditer(r"^onoise_total\.(\S+) = ([-+0-9.eE]+)\s*$", output, re.M):
        entries[match.group(1).lower()] = float(match.group(2)) ** 2
    if not entries:
        raise CharacterisationError("ngspice printed no noise contributions")
    return entries


def noise_contributions(output):
    """Integrated noise (V^2) of each device from ngspice's printed onoise_total.<device>
    lines, and the flicker part of all of them."""
    entries = noise_entries(output)
    # a device's own line has no parent line, its parts (.id, .1overf, ...) do
    devices = {name: value for name, value in entries.items() if name.rsplit(".", 1)[0] not in entries}
    flicker = sum(value for name, value in entries.items() if name.endswith(".1overf"))
    return devices, flicker


def amplifier_share(devices, corner):
    """Split device contributions into the amplifier (ota1, cmfb1, bias) and the rest,
    which is the sampling path: switches, references and the fixture's resistors."""
    amplifier = {d["name"].lower() for d in ota1_signal_devices(corner.int1_devices)}
    amplifier |= {d["name"].lower() for d in corner.int1_devices
                  if any(net.startswith("xcmfb_") for net in (d["d"], d["s"]))}
    amp = rest = 0.0
    for name, value in devices.items():
        path = name.split(".")
        if "xbias" in path or (len(path) > 2 and path[1] == "xint" and path[2] in amplifier):
            amp += value
        else:
            rest += value
    return amp, rest


# ota1's devices by their gate and nets, in the order they are tested
NOISE_GROUPS = (
    ("input pair", lambda d: d["model"].endswith("pfet_01v8_lvt") and d["g"] in ("vgp", "vgn")),
    ("folding sinks", lambda d: d["g"] == "vbn" and "nfet" in d["model"]),
    ("cmfb sinks", lambda d: d["g"] == "vctrl" and "nfet" in d["model"]),
    ("tail", lambda d: d["g"] == "vbp" and "xota_tail" in (d["d"], d["s"])),
    ("pmos loads", lambda d: d["g"] == "vbp"),
    ("pmos cascodes", lambda d: d["g"] == "vcp"),
    ("nmos cascodes", lambda d: d["g"] == "vcn"),
    ("cmfb switches", lambda d: any(net.startswith("xcmfb_") for net in (d["d"], d["s"]))),
)


def noise_groups(output, corner):
    """White and flicker noise (V^2, 1 Hz to 10 GHz) of each device group of int1, the bias
    block, and the rest (switches, references, fixture), from ngspice's printed contributions."""
    entries = noise_entries(output)
    by_name = {d["name"].lower(): d for d in corner.int1_devices}
    groups = {}
    for name, value in entries.items():
        if name.rsplit(".", 1)[0] in entries:
            continue
        path = name.split(".")
        if "xbias" in path:
            group = "bias"
        elif len(path) > 2 and path[1] == "xint" and path[2] in by_name:
            device = by_name[path[2]]
            group = next((label for label, test in NOISE_GROUPS if test(device)), "int1 switches")
        else:
            group = "sources and fixture"
        flicker = entries.get(name + ".1overf", 0.0)
        white, pink = groups.get(group, (0.0, 0.0))
        groups[group] = (white + value - flicker, pink + flicker)
    return groups


def noise(corner, caps):
    """Output and virtual-ground noise of int1 in its integrating phase (an estimate).

    The sampled variance at the end of P2 is the density integrated from 1 Hz to 10 GHz.
    """
    head = deck_head(corner, "int1_noise: int1 noise, integrating phase, gates static") + static_fixture("int1")
    head += ["* poly resistor check, apart from the fixture",
             "vrchk rchksrc 0 dc 0 ac 1",
             "rrchk rchksrc rchk 1e15",
             "xrchk rchk 0 0 sky130_fd_pr__res_high_po w=0.69 l=106",
             "vrval rval 0 dc 0.1",
             "xrval rval 0 0 sky130_fd_pr__res_high_po w=0.69 l=106",
             ""]
    control = [".control"] + op_checks(int1_headroom_paths(corner)) + [
        "let rchk_ohm = 0.1/abs(i(vrval))", "print rchk_ohm",
        "set wr_singlescale", "set wr_vecnames",
        "noise v(outp,outn) vvrefp dec 20 1 10g 1",
        "setplot noise1",
        "wrdata int1_noise_out.txt onoise_spectrum",
        "setplot noise2",
        "let out_total_v2 = onoise_total^2",
        "print out_total_v2",
        "noise v(vgp,vgn) vvrefp dec 20 1 10g 1",
        "setplot noise3",
        "wrdata int1_noise_vg.txt onoise_spectrum",
        "setplot noise4",
        "let vg_total_v2 = onoise_total^2",
        "print vg_total_v2",
        "print all",
        "noise v(rchk) vrchk dec 1 10 100",
        "setplot noise5",
        "let rchk_psd = onoise_spectrum[0]^2",
        "print rchk_psd",
        ".endc", ".end"]
    values = run_deck(corner.workdir, "int1_noise", "\n".join(head + control) + "\n",
                      ["int1_noise_out.txt", "int1_noise_vg.txt"])
    check_op(values, corner, "int1_noise")

    kelvin = corner.temp + 273.15
    resistance, resistor_psd, out_total, vg_total = need(values, "rchk_ohm", "rchk_psd", "out_total_v2", "vg_total_v2")
    expected = 4 * BOLTZMANN * kelvin * resistance
    if not 0.5 < resistor_psd / expected < 2:
        raise CharacterisationError(f"res_high_po makes {resistor_psd:.3g} V^2/Hz of noise, "
                                    f"4kTR is {expected:.3g} V^2/Hz")

    freq, out_density = read_table(corner.workdir / "int1_noise_out.txt", 2)
    freq_vg, vg_density = read_table(corner.workdir / "int1_noise_vg.txt", 2)
    if freq.size != freq_vg.size or np.max(np.abs(freq_vg / freq - 1)) > 1e-9:
        raise CharacterisationError("the two noise sweeps differ in frequency")
    out_psd, vg_psd = out_density ** 2, vg_density ** 2
    out_v2, vg_v2 = integrate_psd(freq, out_psd), integrate_psd(freq, vg_psd)
    for mine, theirs, what in ((out_v2, out_total, "output"), (vg_v2, vg_total, "virtual-ground")):
        if not 0.7 < mine / theirs < 1.4:
            raise CharacterisationError(f"integrated {what} noise {mine:.3g} V^2 against ngspice's {theirs:.3g} V^2")
    out_floor, corner_hz = flicker_corner(freq, out_psd)

    devices, flicker_v2 = noise_contributions((corner.workdir / "int1_noise.log").read_text())
    amp_v2, path_v2 = amplifier_share(devices, corner)
    if not 0.9 < (amp_v2 + path_v2) / vg_total < 1.1:
        raise CharacterisationError("the device contributions do not add up to the virtual-ground noise")
    if not 0 <= flicker_v2 < amp_v2:
        raise CharacterisationError("the flicker part exceeds the amplifier's noise")

    # Input-referred in band, after the noise paragraph of architecture.md. The noise on the
    # virtual ground at the end of P2 leaves the charge (Cs + Cp) v_vg in Cint, so it reaches
    # the input as v_vg (Cs + Cp)/Cs. Sampled white noise spreads over fs/2 and 1/OSR of it
    # falls in band. 1/f noise is slow and counts as it stands, from 1 Hz to fs/(2 OSR).
    #   ota, sampled:      g^2 (amp - flicker) / OSR
    #   ota, 1/f in band:  g^2 integral of (S_vg - floor) below the corner
    #   P2 sampling path:  g^2 path / OSR, switches and references, part of the model's kT/C
    #   with g = (Cs + Cp)/Cs.
    # Referring the whole output variance through Cint/Cs instead would count the virtual
    # ground's share of the output as charge and read about (Cint + Cs + Cp)/(Cs + Cp) too high.
    vg_floor, vg_corner = flicker_corner(freq, vg_psd)
    excess = flicker_excess(freq, vg_psd, vg_floor, vg_corner * 10 if vg_corner else 0.0)
    flicker_band = integrate_psd(freq, excess, freq[0], BAND) if vg_corner else 0.0
    gain = (caps["cs1_f"] + caps["cp1_f"]) / caps["cs1_f"]
    ota_white = gain ** 2 * (amp_v2 - flicker_v2) / OSR
    ota_flicker = gain ** 2 * flicker_band
    path = gain ** 2 * path_v2 / OSR
    ktc = 4 * BOLTZMANN * kelvin / (caps["cs1_f"] * OSR)
    through_cint = math.sqrt(out_v2 * (caps["cint1_f"] / caps["cs1_f"]) ** 2 / OSR)

    # each group's share at the input in band, its 1/f taken in proportion to its flicker total
    groups = noise_groups((corner.workdir / "int1_noise.log").read_text(), corner)
    flicker_total = sum(pink for _, pink in groups.values())
    by_group = {name: {"sampled": math.sqrt(gain ** 2 * white / OSR),
                       "flicker": math.sqrt(gain ** 2 * flicker_band * pink / flicker_total) if flicker_total else 0.0}
                for name, (white, pink) in groups.items()}
    keep = np.unique(np.round(np.linspace(0, freq.size - 1, 101)).astype(int))
    return {
        "int1_noise": {"freq": freq[keep].tolist(), "out_psd": out_psd[keep].tolist(),
                       "vg_psd": vg_psd[keep].tolist()},
        "int1_noise_out_v2": out_v2,
        "int1_noise_vg_v2": vg_v2,
        "int1_noise_out_psd_1k": float(np.exp(np.interp(np.log(1e3), np.log(freq), np.log(out_psd)))),
        "int1_noise_out_floor_psd": out_floor,
        "int1_noise_corner_hz": corner_hz,
        "int1_noise_in_band_v": math.sqrt(ota_white + ota_flicker),
        "int1_noise_in_band_parts_v": {"ota_sampled": math.sqrt(ota_white), "ota_flicker": math.sqrt(ota_flicker),
                                       "p2_sampling_path": math.sqrt(path), "ktc_both_phases": math.sqrt(ktc)},
        "int1_noise_through_cint_v": through_cint,
        "int1_noise_groups_v": by_group,
        "res_high_po_noise_ratio": resistor_psd / expected,
    }


# step

def step(corner, bias_lines, cycles=12, stretch=1.2e-6, max_step=1e-9):
    """int1 with clkgen, int2 and quant as in int1_step, with P2 of the step cycle held for 1.2 us.

    The P2 waveform up to the normal end of the phase is the normal-clock one, and the long
    tail gives the final value and the exponential. The reset before the step lasts twelve
    cycles, and the cmfb control nodes start at vbn.
    """
    head = deck_head(corner, "int1_step: int1 settling to a full-scale step, P2 stretched",
                     options=("* transient only", ".option klu", ".option reltol=1e-4"))
    tcut = cycles * PERIOD + 0.75 * PERIOD
    tstop = cycles * PERIOD + PERIOD / 2 + stretch
    body = [f".param period = {PERIOD:.9g}",
            "vavdd avdd 0 {vdd}",
            "vdvdd dvdd 0 {dvdd}",
            "vinp inp_s 0 1.2",
            "vinn inn_s 0 0.6",
            "vrefp vrefp_s 0 1.2",
            "vrefn vrefn_s 0 0.6",
            "vvcm vcm_s 0 0.9",
            "* reset ends in the P2 before the step",
            f"vrstn rstn_s 0 pwl(0 0 {cycles * PERIOD - PERIOD / 4:.9g} 0 {cycles * PERIOD - PERIOD / 4 + 1e-9:.9g} {{dvdd}})",
            "vclk clk_n 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})",
            f"bclks clk_s 0 v = v(clk_n) * u({tcut:.9g} - time)",
            "* y held low, so the dac subtracts VREFN from the P side",
            "vy y 0 0",
            "vyb yb 0 {dvdd}",
            "rinp inp_s inp 1k",
            "rinn inn_s inn 1k",
            "rrefp vrefp_s vrefp 50",
            "rrefn vrefn_s vrefn 50",
            "rvcm vcm_s vcm 50",
            "rclk clk_s clk 50",
            "rrstn rstn_s rstn 50",
            "iibias avdd ibias 10u",
            "xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias",
            "xclkgen clk rstn y yb p1 p1b p1d p1db p2 p2b p2d p2db pc dp dpb dn dnb rst rstb dvdd 0 clkgen",
            "xint1 inp inn out1p out1n vg1p vg1n vrefp vrefn vcm vcmi vbp vcp vcn vbn",
            "+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int1",
            "xint2 out1p out1n out2p out2n vg2p vg2n vrefp vrefn vcm vcmi vbp vcp vcn vbn",
            "+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb avdd 0 int2",
            "xquant out2p out2n pc rstn q qb bs dvdd 0 quant",
            "cbs bs 0 20f",
            "* cmfb control nodes preset to vbn, where each settles at balance, and printed",
            f".ic v(xint1.vctrl)={bias_lines['vbn']:.6g} v(xint2.vctrl)={bias_lines['vbn']:.6g}",
            "* The operating point fails gmin stepping at ss_cold without these, and its transient",
            "* fallback runs for many minutes.",
            ".nodeset " + " ".join(f"v({line})={value:.6g}" for line, value in bias_lines.items())
            + " v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9",
            ".save v(out1p) v(out1n) v(p2)",
            f".tran {max_step:.3g} {tstop:.9g}",
            "",
            ".control",
            "run",
            "set wr_singlescale",
            "wrdata int1_step.txt v(p2) v(out1p)-v(out1n) (v(out1p)+v(out1n))/2",
            ".endc", ".end"]
    run_deck(corner.workdir, "int1_step", "\n".join(head + body) + "\n", ["int1_step.txt"])
    data = np.loadtxt(corner.workdir / "int1_step.txt", ndmin=2)
    if data.shape[1] != 4:
        raise CharacterisationError("int1_step.txt: expected 4 columns")
    t, p2, vd, cm = data.T
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, p2, vd, cm = t[keep], p2[keep], vd[keep], cm[keep]

    try:
        t_step, phase = stretched_phase(t, p2, cycles * PERIOD, corner.dvdd / 2, corner.dvdd / 2)
    except ValueError as error:
        raise CharacterisationError(f"int1_step: {error}") from None
    if t[-1] < t_step + stretch * 0.9:
        raise CharacterisationError("int1_step: record shorter than the stretched phase")
    if abs(cm[-1] - VCM) > 0.05:
        raise CharacterisationError(f"int1_step: output common mode at {cm[-1]:.3f} V")

    before = float(np.interp(t_step, t, vd))
    final = float(np.mean(vd[t > t[-1] - 20e-9]))
    size = final - before
    if not 0.4 < abs(size) < 0.8:
        raise CharacterisationError(f"int1_step: a {size:.3f} V step, not near the 0.6 V of full scale")
    slew = slew_rate(t, vd, t_step, t_step + phase, final)
    tau = settling_tau(t, vd, t_step, final, size)
    inside = (t >= t_step) & (t <= t_step + phase)
    kick = float(np.min(np.sign(size) * (vd[inside] - before)))
    settle = settling_time(t, vd, t_step, final, size)
    return {"tau_s": tau, "slew_v_per_s": slew, "step_v": size, "phase_s": phase, "final_v": final,
            "kick_v": min(kick, 0.0), "settle_s": settle, "preset_vctrl_v": bias_lines["vbn"],
            "cm_v": float(cm[-1])}


# capacitors

def unit_capacitors(corner, sizes):
    """cap_mim_m3_1 of each (w, l) in the corner's model, by ac current at 100 kHz."""
    lines = ["int_units: cap_mim_m3_1 units at 100 kHz", f'.include "{corner.header}"', ".option num_threads=1", ""]
    for index, (w, l) in enumerate(sizes):
        lines += [f"vcu{index} cu{index} 0 dc 0 ac 1", f"xcu{index} cu{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    lines += ["", ".control", "set numdgt=12", "ac lin 1 100k 100k"]
    lines += [f"let cunit{index} = abs(imag(i(vcu{index})))/(2*pi*100e3)" for index in range(len(sizes))]
    lines += ["print " + " ".join(f"cunit{index}" for index in range(len(sizes))), ".endc", ".end"]
    values = run_deck(corner.workdir, "int_units", "\n".join(lines) + "\n")
    return dict(zip(sizes, need(values, *[f"cunit{index}" for index in range(len(sizes))])))


def effective_capacitors(corner, cell):
    """Cs, Cint and Cp of an integrator in its integrating phase, by ac current at 100 kHz.

    The virtual ground, the output and the sampling node of each side are driven through 1 F,
    the n side in antiphase. Cp is read with all three moving together, so Cs and Cint carry
    no current and what is left is the virtual ground's capacitance to everything else, the
    input pair's gates and the switched node gp included.
    """
    headroom = int1_headroom_paths(corner) if cell == "int1" else int2_headroom_paths(corner)
    head = deck_head(corner, f"{cell}_caps: {cell} capacitances at 100 kHz, integrating phase") + static_fixture(cell)
    drives = {"vgp": "vgp", "vgn": "vgn", "outp": "outp", "outn": "outn", "sp": "xint.sp", "sn": "xint.sn"}
    head.append("* drives through 1 F, n side in antiphase")
    for name, node in drives.items():
        phase = " 180" if name.endswith("n") else ""
        head += [f"vb{name} b{name} 0 dc 0 ac 0{phase}", f"cb{name} b{name} {node} 1"]
    head.append("")

    control = [".control"] + op_checks(headroom)
    for label, driven in (("cp", drives), ("cs", ("sp", "sn")), ("cint", ("outp", "outn"))):
        control += [f"alter vb{name} acmag = {0.5 if name in driven else 0}" for name in drives]
        control += ["ac lin 1 100k 100k",
                    f"let {label}_p = abs(imag(i(vbvgp)))/(2*pi*100e3*0.5)",
                    f"let {label}_n = abs(imag(i(vbvgn)))/(2*pi*100e3*0.5)",
                    f"let {label}_p_re = abs(real(i(vbvgp)))/(2*pi*100e3*0.5)",
                    f"print {label}_p {label}_n {label}_p_re"]
    control += [".endc", ".end"]
    values = run_deck(corner.workdir, f"{cell}_caps", "\n".join(head + control) + "\n")
    check_op(values, corner, f"{cell}_caps")
    result = {}
    for label in ("cp", "cs", "cint"):
        p, n, real = need(values, f"{label}_p", f"{label}_n", f"{label}_p_re")
        if abs(p - n) > 0.05 * max(p, n) or real > 0.1 * p:
            raise CharacterisationError(f"{cell}_caps: {label} reads {p:.4g} and {n:.4g} F, "
                                        f"resistive part {real:.3g} F")
        result[label] = 0.5 * (p + n)
    return result


def capacitors(corner):
    """Cs, Cint and Cp per side of both integrators at the corner, in farads.

    cs1_f, cint1_f and cp1_f are read on the extracted int1, so they hold the extracted
    coupling between the plates' wiring. The *_units_f figures are the units alone.
    """
    int1 = integrator_caps(corner.int1_lines, "int1")
    int2 = integrator_caps(corner.int2_lines, "int2")
    sizes = sorted({size for units in list(int1.values()) + list(int2.values()) for size in units})
    unit = unit_capacitors(corner, sizes)
    result = {"method": "ac current at 100 kHz in ngspice with the corner's models: each integrator "
                        "driven through 1 F in its integrating phase, and the cap_mim_m3_1 units alone"}
    for cell, found in (("1", int1), ("2", int2)):
        result[f"cs{cell}_units_f"] = sum(unit[size] for size in found["cs"])
        result[f"cint{cell}_units_f"] = sum(unit[size] for size in found["cint"])
        measured = effective_capacitors(corner, f"int{cell}")
        result[f"cs{cell}_f"] = measured["cs"]
        result[f"cint{cell}_f"] = measured["cint"]
        result[f"cp{cell}_f"] = measured["cp"]
    for key, low, high in (("cs1_f", 1.5e-12, 2.8e-12), ("cint1_f", 3e-12, 5.5e-12), ("cp1_f", 5e-15, 1e-12),
                           ("cs2_f", 0.35e-12, 0.75e-12), ("cint2_f", 0.7e-12, 1.4e-12), ("cp2_f", 2e-15, 0.5e-12)):
        if not low < result[key] < high:
            raise CharacterisationError(f"capacitors: {key} = {result[key]:.4g} F is implausible")
    for cell in "12":
        for kind in ("cs", "cint"):
            if abs(result[f"{kind}{cell}_f"] / result[f"{kind}{cell}_units_f"] - 1) > 0.1:
                raise CharacterisationError(f"capacitors: {kind}{cell} differs from its units by more than 10%")
    return result


# all of it

def characterise(header, netlist, workdir):
    """Runs every block simulation at the corner of header and returns the model's parameters."""
    started = time.monotonic()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit(), workdir / ".spiceinit")
    corner = Corner(header, netlist, workdir)
    params = {"temp_c": corner.temp, "vdd_v": corner.vdd}

    log("capacitors")
    caps = capacitors(corner)
    params["caps"] = caps
    params["cp1_f"] = caps["cp1_f"]

    log("dc gain")
    params["int1_gain"], params["int1_gain_at_zero"], op1 = gain_sweep(corner, "int1", coarse_span=30e-3)
    params["int2_gain"], params["int2_gain_at_zero"], op2 = gain_sweep(corner, "int2", coarse_span=30e-3)
    for cell, op in (("int1", op1), ("int2", op2)):
        params[f"{cell}_headroom_v"] = op["headroom_v"]
        params[f"{cell}_out_limit_v"] = op["out_limit_v"]

    log("supply rejection")
    curve, worst, at_fs, at_1m, imbalance, nominal = supply_rejection(corner)
    params["int1_psrr_db"] = curve
    params["int1_psrr_db_100k"] = worst
    params["int1_psrr_db_fs"] = at_fs
    params["int1_psrr_db_1m"] = at_1m
    params["imbalance"] = imbalance
    params["int1_psrr_nominal"] = nominal

    log("noise")
    params.update(noise(corner, caps))

    log("step")
    params["int1_step"] = step(corner, {line: op1[f"{line}_v"] for line in BIAS_WINDOWS})

    params["runtime_s"] = time.monotonic() - started
    summary(params)
    return params


def dc_blocks(header, netlist, workdir):
    """The part of characterise that bears on DC inputs: capacitors, gain curves and the step."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit(), workdir / ".spiceinit")
    corner = Corner(header, netlist, workdir)
    params = {"temp_c": corner.temp, "vdd_v": corner.vdd}
    caps = capacitors(corner)
    params["caps"] = caps
    params["int1_gain"], params["int1_gain_at_zero"], op1 = gain_sweep(corner, "int1", coarse_span=30e-3)
    params["int2_gain"], params["int2_gain_at_zero"], op2 = gain_sweep(corner, "int2", coarse_span=30e-3)
    for cell, op in (("int1", op1), ("int2", op2)):
        params[f"{cell}_out_limit_v"] = op["out_limit_v"]
    params["int1_step"] = step(corner, {line: op1[f"{line}_v"] for line in BIAS_WINDOWS})
    return params


def summary(params):
    caps = params["caps"]
    step_figures = params["int1_step"]
    parts = params["int1_noise_in_band_parts_v"]
    nominal = params["int1_psrr_nominal"]
    corner_hz = params["int1_noise_corner_hz"]
    lines = [
        f"corner at {params['temp_c']:g} C, {params['vdd_v']:g} V",
        f"  Cs1 {caps['cs1_f'] * 1e12:.4f} pF ({caps['cs1_units_f'] * 1e12:.4f} in units), "
        f"Cint1 {caps['cint1_f'] * 1e12:.4f} pF ({caps['cint1_units_f'] * 1e12:.4f}), "
        f"Cs2 {caps['cs2_f'] * 1e12:.4f} pF ({caps['cs2_units_f'] * 1e12:.4f}), "
        f"Cint2 {caps['cint2_f'] * 1e12:.4f} pF ({caps['cint2_units_f'] * 1e12:.4f}) per side",
        f"  Cp on each virtual ground {caps['cp1_f'] * 1e15:.1f} fF in int1, {caps['cp2_f'] * 1e15:.1f} fF in int2",
        f"  int1 gain {params['int1_gain_at_zero']:.0f} at zero, {min(params['int1_gain']['gain']):.0f} least over "
        f"{params['int1_gain']['vout'][0]:+.2f} to {params['int1_gain']['vout'][-1]:+.2f} V, "
        f"headroom {params['int1_headroom_v'] * 1e3:.0f} mV, output limit {params['int1_out_limit_v']:.2f} V",
        f"  int2 gain {params['int2_gain_at_zero']:.0f} at zero, {min(params['int2_gain']['gain']):.0f} least over "
        f"{params['int2_gain']['vout'][0]:+.2f} to {params['int2_gain']['vout'][-1]:+.2f} V, "
        f"headroom {params['int2_headroom_v'] * 1e3:.0f} mV, output limit {params['int2_out_limit_v']:.2f} V",
        f"  int1 supply rejection with the imbalance (estimate): {params['int1_psrr_db_100k']:.1f} dB to 100 kHz, "
        f"{params['int1_psrr_db_1m']:.1f} dB at 1 MHz, {params['int1_psrr_db_fs']:.1f} dB at 2.051 MHz",
        f"  nominal, no imbalance: {nominal['psrr_db_100k']:.1f} dB to 100 kHz, {nominal['psrr_db_1m']:.1f} dB "
        f"at 1 MHz, {nominal['psrr_db_fs']:.1f} dB at 2.051 MHz",
    ]
    for group, info in params["imbalance"]["groups"].items():
        lines.append(f"    {group}: {info['fingers']} x {info['w_side_um'] / info['fingers']:g}/{info['l_um']:g} um "
                     f"a side, pair sigma {info['sigma_pair_v'] * 1e3:.2f} mV, gate source "
                     f"{info['gate_source_v'] * 1e3:+.2f} mV")
    lines += [
        f"  int1 output noise {params['int1_noise_out_v2']:.3g} V^2 (1 Hz to 10 GHz), "
        f"{math.sqrt(params['int1_noise_out_psd_1k']) * 1e9:.1f} nV/rtHz at 1 kHz, 1/f corner "
        + (f"{corner_hz / 1e3:.1f} kHz" if corner_hz else "not visible"),
        f"  int1 ota noise at the input in band (estimate) {params['int1_noise_in_band_v'] * 1e6:.2f} uV: "
        f"sampled {parts['ota_sampled'] * 1e6:.2f}, 1/f {parts['ota_flicker'] * 1e6:.2f} uV",
        f"    beside it, P2 sampling path {parts['p2_sampling_path'] * 1e6:.2f} uV and kT/C of both phases "
        f"{parts['ktc_both_phases'] * 1e6:.2f} uV, output variance through Cint/Cs alone "
        f"{params['int1_noise_through_cint_v'] * 1e6:.2f} uV",
        "  by device group at the input in band (estimate), sampled and 1/f:",
    ]
    groups = sorted(params["int1_noise_groups_v"].items(), key=lambda item: -(item[1]["sampled"] ** 2
                                                                              + item[1]["flicker"] ** 2))
    lines += [f"    {name}: {share['sampled'] * 1e6:.2f} and {share['flicker'] * 1e6:.2f} uV" for name, share in groups]
    lines += [
        f"  int1 step {step_figures['step_v']:.3f} V, tau {step_figures['tau_s'] * 1e9:.2f} ns, "
        f"slew {step_figures['slew_v_per_s'] / 1e6:.1f} V/us, P2 {step_figures['phase_s'] * 1e9:.1f} ns",
        f"  runtime {params['runtime_s']:.0f} s",
    ]
    log("\n".join(lines))


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("characterise: " + ", ".join(missing) + " not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    log(f"characterise: corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    params = characterise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir)
    params["corner"] = os.environ.get("SIGNOFF_CORNER")
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ValueError) as error:
        log(f"characterise: {error}")
        sys.exit(1)
