#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py
# OpenROAD flow of fesga_ctrl and its final figures
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
THREADS = 2
CORNERS = ("slow", "fast")

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def figures(text, names):
    """Values of the lines "name = number" for each of names, which must each occur once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise FlowError(f"{match.group(1)} is printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError("not printed: " + ", ".join(missing))
    return found


def route_violations(log_text):
    """The detailed router's count after its last iteration."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return int(counts[-1])


def flow_settings(names):
    """Settings of the design configuration as the ORFS Makefile resolves them."""
    command = ["make", "-s", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    command += [f"print-{name}" for name in names]
    text = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True).stdout
    settings = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    for name in names:
        if len(settings.get(name, [])) != 1:
            raise FlowError(f"{name} must name exactly one Liberty file")
    return {name: settings[name][0] for name in names}


# ---------------------------------------------------------------- steps
def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))


def needed(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


def main():
    if os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    elif len(sys.argv) > 1:
        out = Path(sys.argv[1]).resolve()
    else:
        out = ROOT / "build" / "flow"

    # Stale results would let make skip steps after a change of the configuration.
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()

    # ---------------------------------------------------------------- flow
    run(["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}"], out / "flow.log", env)
    minutes = (time.monotonic() - start) / 60

    base = "sky130hd/fesga_ctrl/base"
    results = work / "results" / base
    odb = needed(results / "6_final.odb")
    spef = needed(results / "6_final.spef")
    route_log = needed(work / "logs" / base / "5_2_route.log")
    violations = route_violations(route_log.read_text(errors="replace"))

    # ---------------------------------------------------------------- timing, one corner a session
    libraries = flow_settings([f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    timing = {}
    for corner in CORNERS:
        corner_env = dict(env, FESGA_ODB=str(odb), FESGA_SPEF=str(spef),
                          FESGA_SDC=str(FLOW / "fesga_ctrl.sdc"),
                          FESGA_LIB=libraries[f"{corner.upper()}_LIB_FILES"])
        log = out / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
             str(FLOW / "timing.tcl")], log, corner_env)
        timing[corner] = figures(log.read_text(errors="replace"),
                                 ["setup_slack_ns", "hold_slack_ns", "ctrl_cells",
                                  "ctrl_cell_area_um2", "ctrl_core_area_um2",
                                  "ctrl_die_area_um2"])

    # ---------------------------------------------------------------- figures
    layout = timing[CORNERS[0]]
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.3f}")
    print(f"setup_slack_ns = {min(timing[c]['setup_slack_ns'] for c in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(timing[c]['hold_slack_ns'] for c in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    print(f"ctrl_cells = {int(layout['ctrl_cells'])}")
    print(f"ctrl_cell_area_um2 = {layout['ctrl_cell_area_um2']:.0f}")
    print(f"ctrl_core_area_um2 = {layout['ctrl_core_area_um2']:.0f}")
    print(f"ctrl_die_area_um2 = {layout['ctrl_die_area_um2']:.0f}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
