#!/usr/bin/env python3
"""Takes the sinc3 decimator through OpenROAD-flow-scripts on sky130hd and prints its routed figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "sinc3"
WORK = ROOT / "build" / "flow"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# the slow corner is read with maximum interconnect, the fast one with minimum
CORNERS = {"slow": "max", "fast": "min"}

FLOW_MINUTES = 20
TIMING_MINUTES = 5


class FlowError(Exception):
    pass


def note(text):
    print(f"sinc3_flow: {text}", file=sys.stderr, flush=True)


def flow_env():
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    # abc hangs with a long TMPDIR where TERM is unset or dumb
    env["TMPDIR"] = "/tmp"
    return env


def make_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]


def run(command, log, minutes, env):
    note(f"{' '.join(command[:2])} ... > {log}")
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} took over {minutes} minutes, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def flow_variables(flow_home, env, names):
    command = make_command(flow_home, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow could not read {DESIGN / 'config.mk'}:\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow left {', '.join(missing)} unset")
    return found


def figure(text, name, log):
    values = re.findall(rf"^sinc3 {name} (\S+)$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"{name} not found once in {log}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} is '{values[0]}' in {log}")
    # OpenSTA gives 1e30 where no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} is {values[0]} in {log}: no constrained path")
    return value


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    logs = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK / "sinc3_bench"
    logs.mkdir(parents=True, exist_ok=True)
    env = flow_env()
    env.setdefault("PDK_ROOT", str(pdk_root))

    folders = flow_variables(flow_home, env, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR",
                                              "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # fresh run
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        folder = Path(folders[name])
        if WORK not in folder.parents:
            raise FlowError(f"{name} is {folder}, outside {WORK}")
        shutil.rmtree(folder, ignore_errors=True)

    run(make_command(flow_home, "finish"), logs / "flow.log", FLOW_MINUTES, env)

    results = Path(folders["RESULTS_DIR"])
    reports = Path(folders["REPORTS_DIR"])
    for path in (results / "6_final.odb", results / "6_final.gds", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # one corner per session
    violations = None
    setup, hold = [], []
    for corner, rc in CORNERS.items():
        libraries = folders[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES should name one Liberty file")
        rules = pdk_root / RC_RULES.format(rc)
        if not rules.is_file():
            raise FlowError(f"no extraction rules {rules}")
        env_corner = dict(env, SINC3_ODB=str(results / "6_final.odb"), SINC3_LIB=libraries[0],
                          SINC3_RULES=str(rules), SINC3_SDC=str(DESIGN / "constraint.sdc"),
                          SINC3_SPEF=str(logs / f"6_final_{corner}.spef"))
        log = logs / f"timing_{corner}.log"
        text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(DESIGN / "final_timing.tcl")],
                   log, TIMING_MINUTES, env_corner)
        if re.search(r"^\[ERROR", text, re.M):
            raise FlowError(f"OpenROAD reported an error, see {log}")
        setup.append(figure(text, "setup_slack", log))
        hold.append(figure(text, "hold_slack", log))
        markers = re.findall(r"^sinc3 drc_markers (\d+)$", text, re.M)
        if len(markers) != 1:
            raise FlowError(f"6_final.odb holds no detailed-route markers, see {log}")
        violations = int(markers[0])
        note(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    # the router's own report must agree with the markers it left in the database
    listed = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M | re.I))
    if listed != violations:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, 6_final.odb holds {violations} markers")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        note(f"error: {error}")
        sys.exit(1)
