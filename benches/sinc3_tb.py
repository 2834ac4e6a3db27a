"""Compiles and runs the sinc3 testbench with Icarus, and prints its two figures.

Only the figure lines go to stdout, because signoff reads every "name = number" there.
Everything else the simulator says goes to stderr and to sinc3_tb.log in the run folder.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sinc3.sv", "tests/sinc3_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
TIMEOUT = 600


def fail(message):
    print(f"sinc3_tb: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} timed out after {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sinc3_tb").resolve()
    out.mkdir(parents=True, exist_ok=True)

    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            fail(f"{name} is not on PATH")

    # compile and run, the RTL has no delays and so no timescale of its own
    image = out / "sinc3_tb.vvp"
    image.unlink(missing_ok=True)
    run([tools["iverilog"], "-g2012", "-Wall", "-Wno-timescale", "-s", "sinc3_tb", "-o", str(image)]
        + [str(ROOT / source) for source in SOURCES], out / "iverilog.log", out)
    stdout = run([tools["vvp"], "-n", str(image), f"+cases={ROOT / 'tests' / 'cases'}"], out / "sinc3_tb.log", out)

    # the two figures, each exactly once
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", stdout, re.MULTILINE)
        if len(found) != 1:
            fail(f"the bench printed {len(found)} '{name} = N' lines, expected one")
        values[name] = int(found[0])
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
