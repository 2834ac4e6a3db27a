"""Plain ngspice runs of the model's and agree's own decks."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"


def corner():
    """The sign-off environment of a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def parent_cells(*names, netlist=None):
    """Subcircuits above the leaves, from circuits/, without their includes of the leaves.

    A cell that the netlist already holds (a drawn one) is left out.
    """
    present = set()
    if netlist is not None:
        present = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}
    text = []
    for name in names:
        if name in present:
            continue
        lines = (ROOT / "circuits" / f"{name}.sp").read_text().splitlines()
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def bench_deck(path, header, netlist, parents, **params):
    """A bench deck of the project with its includes replaced by the corner's files.

    Keyword arguments replace the value of a .param line of the same name.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)} = {params.pop(match.group(1))}"
        lines.append(line)
    if params:
        raise ValueError(f"{Path(path).name} has no .param " + ", ".join(params))
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    includes = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n" + parents + ".end\n"


def run(folder, name, deck, timeout=3600):
    """Runs one deck in its own folder with the PDK's ngspice start-up file, as signoff does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPINIT, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp, see its log")
    return log
