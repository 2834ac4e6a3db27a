"""The datasheet's performance and model tables, written between their markers in doc/datasheet.md.

usage: python3 doc/table.py DATASHEET SOURCES

SOURCES is a TOML file naming the run folders and the runs that made them:

    [extracted]                  # spec folders of the sign-off runs (drawn blocks extracted)
    folders = ["build/signoff/spidr/spec", "build/signoff/int2/spec", "build/signoff/quant/spec"]
    run = "the CI run of commit ..."
    [schematic]                  # spec folders of signoff sim ... --schematic (every block's schematic)
    folders = ["build/schematic/spec", "build/schematic_psrr/spec"]
    run = "..."
    [spectrum]                   # mod_sine's run folder at tt (make spectrum)
    folder = "build/spectrum/spec/mod_sine/tt"
    run = "..."

Every row of the locked limits of spidr, int2 and quant and of signoff/spidr.toml and
signoff/quant.toml gets a line for each source that holds it; a row that no source holds, a row without a label here, or an unreadable figure fails.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.level import FLOOR_DB  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BEGIN = "<!-- performance table: made by doc/table.py from the runs it names; do not edit by hand -->"
END = "<!-- end of performance table -->"
MODEL_BEGIN = "<!-- model table: made by doc/table.py from the runs it names; do not edit by hand -->"
MODEL_END = "<!-- end of model table -->"
RANGE_BEGIN = "<!-- input range table: made by doc/table.py from the runs it names; do not edit by hand -->"
RANGE_END = "<!-- end of input range table -->"

# short names of the rows, in the order of the table
LABELS = {
    "sndr": "SNDR, -6 dBFS, 8 kHz band (dB)",
    "sndr_stretch": "SNDR, stretch goal (dB)",
    "sndr_aim": "SNDR, -6 dBFS, the loop filter's design target (dB)",
    "sndr_typical": "SNDR, -6 dBFS, at typical, aim of the OTA1 faults (dB)",
    "sndr_transistor": "SNDR, -6 dBFS, 4096 cycles, transistors (dB)",
    "dc_mean": "+0.25 FS DC, weighted-mean error (% FS)",
    "dc_mean_typical": "+0.25 FS DC at typical, weighted-mean error (% FS)",
    "dc_decisions": "Wrong decisions in the +0.25 FS DC run",
    "overload_mean": "+0.25 FS after 32 cycles at +1.0 FS, weighted-mean error (% FS)",
    "overload_decisions": "Wrong decisions in the overload run",
    "agree": "Model against transistors, worst of -0.5, 0, +0.5 FS (% FS)",
    "power": "Analog supply power (mW)",
    "int1_cm_powerup": "int1 output common mode from VCM, power-up, 10 cycles after RSTN rises (mV)",
    "int2_cm_powerup": "int2 output common mode from VCM, power-up, 10 cycles after RSTN rises (mV)",
    "int1_cm_settled": "int1 output common mode from VCM, power-up, 50 cycles after RSTN rises (mV)",
    "int2_cm_settled": "int2 output common mode from VCM, power-up, 50 cycles after RSTN rises (mV)",
    "int1_cm_mismatch": "int1 output common mode from VCM under mismatch, worst of 30 (mV)",
    "int2_cm_mismatch": "int2 output common mode from VCM under mismatch, worst of 30 (mV)",
    "ota1_gain": "OTA1 DC gain (dB)",
    "ota2_gain": "OTA2 DC gain in int2, gates static (dB)",
    "ota1_gain_range": "OTA1 least gain over int1's range at -6 dBFS (dB)",
    "ota2_gain_range": "OTA2 least gain over int2's range at -6 dBFS (dB)",
    "int1_settle": "Integrator 1 settling to 0.1% (ns)",
    "ota1_psrr": "OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB)",
    "ota1_psrr_1mhz": "OTA1 supply rejection at 1 MHz, worst of 30 (dB)",
    "ota1_pm": "Integrator 1 phase margin (deg)",
    "ota1_cm_pm": "CMFB 1 phase margin (deg)",
    "ota2_pm": "Integrator 2 phase margin (deg)",
    "ota2_cm_pm": "CMFB 2 phase margin (deg)",
    "bias_start": "Bias start-up after a 10 us ramp (us)",
    "switch_ron": "int1 gate, worst Ron over 0.5 to 1.3 V (Ohm)",
    "nonoverlap": "Non-overlap gap (ns)",
    "phase_lag_min": "Least lag of P1D, P2D (ns)",
    "phase_lag_max": "Largest lag of P1D, P2D (ns)",
    "dac_gating": "Cycles with both DAC gates of one side on",
    "y_ahead": "Y settled ahead of P2D (ns)",
    "quant_decision": "Decision at 1 mV, quant's own configuration (ns)",
    "quant_errors": "Wrong decisions at +-1 mV",
    "sinc3_bench": "sinc3 codes that differ from the model's",
    "sinc3_reset": "sinc3 unknown outputs after reset",
    "sinc3_route": "sinc3 routing violations, sky130_fd_sc_hd",
    "sinc3_setup": "sinc3 worst setup slack, slow and fast, 5% derate (ns)",
    "sinc3_hold": "sinc3 worst hold slack, slow and fast, 5% derate (ns)",
}

# what each row is simulated on in the sign-off runs, and in the --schematic runs
INT1_ROWS = {"ota1_gain", "ota1_psrr", "ota1_psrr_1mhz"}
INT2_ROWS = {"ota2_gain"}
QUANT_ROWS = {"y_ahead", "quant_errors", "quant_decision"}
MODULATOR_ROWS = {"dc_mean", "dc_mean_typical", "dc_decisions", "power", "agree", "int1_cm_powerup",
                  "int2_cm_powerup", "int1_cm_settled", "int2_cm_settled", "int1_settle"}
MODEL_ROWS = {"sndr", "sndr_stretch", "sndr_aim", "sndr_typical", "ota1_gain_range", "ota2_gain_range"}
COPY_ROWS = {"ota1_pm", "ota1_cm_pm", "ota2_pm", "ota2_cm_pm"}
EXTRACTED_ONLY_ROWS = {"overload_mean", "overload_decisions", "int1_cm_mismatch", "int2_cm_mismatch"}
LOGIC_ROWS = {"sinc3_bench", "sinc3_reset", "sinc3_route", "sinc3_setup", "sinc3_hold"}

# the model's printed parameters shown in the datasheet, with their names there
MODEL_FIGURES = {
    "sndr_db": "SNDR, -6 dBFS (dB)",
    "sndr_no_ripple_db": "SNDR without the supply ripple (dB)",
    "sndr_no_noise_db": "SNDR without the noise terms (dB)",
    "a1_zero_db": "OTA1 gain at zero output (dB)",
    "a1_min_in_range_db": "OTA1 least gain over int1's state at -6 dBFS (dB)",
    "state1_min_v": "int1 state at -6 dBFS, least (V)",
    "state1_max_v": "int1 state at -6 dBFS, greatest (V)",
    "a2_zero_db": "OTA2 gain at zero output (dB)",
    "a2_min_in_range_db": "OTA2 least gain over int2's state at -6 dBFS (dB)",
    "state2_min_v": "int2 state at -6 dBFS, least (V)",
    "state2_max_v": "int2 state at -6 dBFS, greatest (V)",
    "step_cm_v": "int1 output common mode at the end of the step fixture (V)",
    "pole1": "int1 pole",
    "tau1_ns": "int1 settling time constant (ns)",
    "slew1_v_per_us": "int1 slew rate, differential (V/us)",
    "swing1_v": "int1 output swing, differential (V)",
    "cs1_pf": "Cs1 (pF)",
    "cint1_pf": "Cint1 (pF)",
    "cp1_ff": "int1 virtual-ground parasitic (fF)",
    "ratio_error_ppm": "Cs1/Cint1 error, seed 1 (ppm)",
    "psrr_100k_db": "int1 supply rejection to 100 kHz, 3-sigma imbalance (dB)",
    "psrr_fs_db": "int1 supply rejection at fs + 3 kHz, 3-sigma imbalance (dB)",
    "ota_noise_uv": "OTA1 in-band noise, input-referred, estimate (uV)",
    "noise_in_band_uv": "In-band input noise with kT/C and supply, estimate (uV)",
    "offset_uv": "Comparator offset (uV)",
}

# the model's input range at each corner, from its level sweep
RANGE_FIGURES = {
    "peak_sndr_db": "Peak SNDR (dB)",
    "peak_level_dbfs": "Level of the peak (dBFS)",
    "zero_sndr_level_dbfs": "Level of 0 dB SNDR, extrapolated (dBFS)",
    "dynamic_range_db": "Dynamic range (dB)",
    "max_input_dbfs": "Maximum input, highest level holding 78 dB (dBFS)",
}
BAND_HZ = 8e3


def rows_in_order():
    """(name, row) of every [[spec]] of the specification and of the project, in LABELS order."""
    rows = {}
    for path in ("signoff/spidr.limits.toml", "signoff/spidr.toml", "signoff/int2.limits.toml",
                 "signoff/quant.limits.toml", "signoff/quant.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    unlabelled = sorted(set(rows) - set(LABELS))
    if unlabelled:
        raise SystemExit(f"rows without a label in doc/table.py: {', '.join(unlabelled)}")
    stale = sorted(set(LABELS) - set(rows))
    if stale:
        raise SystemExit(f"labels of rows that are not in the configuration: {', '.join(stale)}")
    return [(name, rows[name]) for name in LABELS]


def read_values(folders):
    """{row: {where: value}} from each folder's values.csv."""
    values = {}
    for folder in folders:
        path = Path(folder) / "values.csv"
        with path.open() as handle:
            for line in csv.DictReader(handle):
                if line["row"] == "row":
                    continue
                try:
                    number = float(line["value"])
                except ValueError:
                    raise SystemExit(f"{path}: unreadable value {line['value']!r} of {line['row']}")
                values.setdefault(line["row"], {})[line["where"]] = number
    if not values:
        raise SystemExit(f"no values in {', '.join(map(str, folders))}")
    return values


def printed_lines(path):
    """{name: value} of the 'name = value' lines that a bench prints, none if it printed none."""
    printed = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"{path}: unreadable figure {line.strip()!r}")
    return printed


def read_printed(path):
    """printed_lines of a bench that must have printed figures."""
    printed = printed_lines(path)
    if not printed:
        raise SystemExit(f"{path}: no figures")
    return printed


def printed_by_corner(source, row):
    """{corner: figure} of a command bench's row, read from what it printed at each corner, for a
    run whose values.csv lacks the row because a corner gave no value. Such a corner must carry a
    reason in the source's not_measured table, keyed BENCH:CORNER, and is left out."""
    bench, figure = row["figure"].split(".", 1)
    reasons = source.get("not_measured", {})
    found = {}
    for corner in row.get("corners", CORNERS):
        printed = {}
        for folder in source["folders"]:
            log = Path(folder) / bench / corner / "command.log"
            if log.exists():
                printed.update(printed_lines(log))
        if figure in printed:
            found[corner] = printed[figure]
        elif f"{bench}:{corner}" not in reasons:
            raise SystemExit(f"{row['name']}: no {figure} at {corner}, and no reason under not_measured")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    corners = row.get("corners", CORNERS)
    if set(corners) != set(CORNERS) and row["name"] not in LOGIC_ROWS:
        text += ", " + " and ".join(corners)
    return text


def number(value, unit):
    if unit == "Ohm":
        return f"{value:.0f}"
    if unit in ("dB", "deg", "ns"):
        return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}"
    if unit == "% FS":
        return f"{value:.4f}"
    if unit in ("mW", "us"):
        return f"{value:.3g}"
    if value == int(value):
        return f"{int(value)}"
    return f"{value:.4g}"


def cells(row, found, refused=()):
    """The four corner cells of one source's line; a corner in refused reads 'refused'."""
    unit = row.get("unit", "")
    samples = {where: v for where, v in found.items() if " sample " in where}
    if samples:
        # the sample nearest its bound, either bound where the row has two
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        worst = min(samples.values(), key=lambda value: min(value - low, high - value))
        if set(samples) != {f"tt sample {n}" for n in range(1, row["samples"] + 1)}:
            raise SystemExit(f"{row['name']}: expected {row['samples']} samples at tt, found {len(samples)}")
        return [number(worst, unit), "", "", ""]
    corners = row.get("corners", CORNERS)
    missing = [c for c in corners if c not in found and c not in refused]
    if missing:
        raise SystemExit(f"{row['name']}: no figure at {', '.join(missing)}")
    return [number(found[c], unit) if c in found and c in corners else "refused" if c in refused else ""
            for c in CORNERS]


def schreier_fom(extracted):
    """The Schreier figure of merit, SNDR + 10 log10(band / power), at the corner of least SNDR,
    with the analog supply power that the specification holds at typical."""
    sndr, power = extracted.get("sndr", {}), extracted.get("power", {})
    if not set(CORNERS) <= set(sndr) or "tt" not in power:
        raise SystemExit("the figure of merit needs the model's SNDR at every corner and the power at tt")
    corner = min(CORNERS, key=lambda c: sndr[c])
    fom = sndr[corner] + 10 * math.log10(BAND_HZ / (power["tt"] * 1e-3))
    return (f"Schreier figure of merit at the corner of least SNDR ({corner}, run A): {fom:.1f} dB, "
            f"from {sndr[corner]:.2f} dB in {BAND_HZ / 1e3:g} kHz at {power['tt']:.3g} mW, the analog "
            f"supply power at tt.")


def performance(sources):
    extracted = read_values(sources["extracted"]["folders"])
    schematic = read_values(sources["schematic"]["folders"])
    spectrum = read_printed(Path(sources["spectrum"]["folder"]) / "post.log")
    lines = ["| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in rows_in_order():
        label, limit = LABELS[name], limit_text(row)
        if name == "sndr_transistor":
            figure = f"{spectrum['sndr_db']:.2f} ({spectrum['decision_errors']:.0f} wrong decisions)"
            lines.append(f"| {label} | {limit} | transistors, extracted blocks | {figure} | | | | C |")
            continue
        if name not in extracted:
            raise SystemExit(f"{name}: not in the extracted run")
        if name in LOGIC_ROWS:
            where = "RTL, Icarus" if name in ("sinc3_bench", "sinc3_reset") else "routed, OpenROAD"
            found = extracted[name]
            if len(found) != 1:
                raise SystemExit(f"{name}: expected one figure, found {len(found)}")
            value = number(next(iter(found.values())), row.get("unit", ""))
            lines.append(f"| {label} | {limit} | {where} | {value}, no corner | | | | A |")
            continue
        if name in MODEL_ROWS:
            netlists = ("model, extracted blocks", "model, schematic blocks")
        elif name in EXTRACTED_ONLY_ROWS:
            netlists = ("transistors, extracted blocks", None)
        elif name == "agree":
            netlists = ("transistors and model, extracted blocks", "transistors and model, schematic blocks")
        elif name in MODULATOR_ROWS:
            netlists = ("transistors, extracted blocks", "transistors, schematic blocks")
        elif name in INT1_ROWS:
            netlists = ("extracted int1", "schematic int1")
        elif name in INT2_ROWS:
            netlists = ("extracted int2", "schematic int2")
        elif name in QUANT_ROWS:
            netlists = ("extracted quant", "schematic quant")
        elif name in COPY_ROWS:
            netlists = ("schematic copies of the integrators' cells", None)
        else:
            netlists = ("schematic", None)
        lines.append(f"| {label} | {limit} | {netlists[0]} | " + " | ".join(cells(row, extracted[name])) + " | A |")
        if netlists[1] is not None:
            # a block's own row reads a figure that a row of spidr.toml reads too
            twins = [other for other, spec in rows_in_order() if spec["figure"] == row["figure"] and other in schematic]
            if name in schematic:
                found, refused = schematic[name], ()
            elif twins:
                found, refused = schematic[twins[0]], ()
            else:
                found = printed_by_corner(sources["schematic"], row)
                refused = [c for c in row.get("corners", CORNERS) if c not in found]
            lines.append(f"| | | {netlists[1]} | " + " | ".join(cells(row, found, refused)) + " | B |")
    lines.append("")
    lines.append(schreier_fom(extracted))
    lines.append("")
    for key, letter in (("extracted", "A"), ("schematic", "B"), ("spectrum", "C")):
        lines.append(f"{letter}: {sources[key]['run']}.")
        lines.append("")
        for where, reason in sources[key].get("not_measured", {}).items():
            lines.append(f"{letter}, refused, {where.replace(':', ' at ')}: {reason}.")
            lines.append("")
    return "\n".join(lines).rstrip("\n")


def model_logs(folders):
    """{corner: figures} that the model bench printed at each corner, one run a corner in folders."""
    printed = {}
    for corner in CORNERS:
        found = [Path(f) / "model" / corner / "command.log" for f in folders]
        found = [p for p in found if p.exists()]
        if len(found) != 1:
            raise SystemExit(f"expected one model run at {corner} in {', '.join(map(str, folders))}, "
                             f"found {len(found)}")
        printed[corner] = read_printed(found[0])
    return printed


def model_table(sources):
    """The model's printed parameters at each corner, from the extracted run (A)."""
    lines = ["| Parameter | tt | ss_cold | ss_hot | ff_hot |", "|---|---|---|---|---|"]
    printed = model_logs(sources["extracted"]["folders"])
    for name, label in MODEL_FIGURES.items():
        values = []
        for corner in CORNERS:
            if name not in printed[corner]:
                raise SystemExit(f"the model at {corner} printed no {name}")
            value = printed[corner][name]
            values.append(f"{value:.5f}" if name == "pole1" else f"{value:.4g}" if abs(value) < 10
                          else f"{value:.1f}")
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def range_table(sources):
    """Peak SNDR, dynamic range and maximum input at each corner, with the least maximum input."""
    source = sources["extracted"]
    printed = model_logs(source["folders"])
    lines = ["| Figure | tt | ss_cold | ss_hot | ff_hot |", "|---|---|---|---|---|"]
    for name, label in RANGE_FIGURES.items():
        values = []
        for corner in CORNERS:
            figures = printed[corner]
            if name in figures:
                value = figures[name]
                values.append(f"{value:g}" if name in ("peak_level_dbfs", "max_input_dbfs") else f"{value:.1f}")
            elif name == "max_input_dbfs" and figures.get("peak_sndr_db", FLOOR_DB) < FLOOR_DB:
                values.append("none")
            else:
                raise SystemExit(f"the model at {corner} printed no {name}")
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    held = [printed[c].get("max_input_dbfs") for c in CORNERS]
    lines.append("")
    if None in held:
        lines.append(f"No maximum input holds {FLOOR_DB:g} dB at every corner.")
    else:
        lines.append(f"Maximum input at every corner: {min(held):g} dBFS.")
    lines.append("")
    lines.append(f"Run: {source['run']}.")
    return "\n".join(lines)


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"the datasheet must hold the markers once, in order: {begin} ... {end}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    datasheet, sources_path = Path(sys.argv[1]), Path(sys.argv[2])
    sources = tomllib.loads(sources_path.read_text())
    for key in ("extracted", "schematic", "spectrum"):
        if "run" not in sources.get(key, {}):
            raise SystemExit(f"{sources_path}: [{key}] needs its run")
    text = datasheet.read_text()
    text = replace_between(text, BEGIN, END, performance(sources))
    text = replace_between(text, MODEL_BEGIN, MODEL_END, model_table(sources))
    text = replace_between(text, RANGE_BEGIN, RANGE_END, range_table(sources))
    datasheet.write_text(text)


if __name__ == "__main__":
    main()
