# ----------------------------------------------------------------------------
# plot_records.py
# Bench records read by the datasheet curves
# ----------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_rclow", "ff_cold")

NOISE_SHARES = [
    ("comp_y_estimate",           "comparators"),
    ("amp_y_estimate",            "op-amp, follower, bias"),
    ("mirror_input_y_estimate",   "mirror input"),
    ("mirror_legs_y_estimate",    "mirror legs"),
    ("vref_source_y_estimate",    "vref_g source"),
    ("vth_source_y_estimate",     "vth source"),
    ("gauge_y_estimate",          "gauge"),
    ("total_y_estimate",          "total"),
]
NOISE_COUNTS = "counts_rms_estimate"
NOISE_LOG = "run.log"

EXTRACTED = re.compile(r"^\* fesga_core, extracted", re.M)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# ---------------------------------------------------------------- folders
def need(path, what):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"plots: {what} {path} is missing")
    return path


def corner_order(name):
    return (CORNERS.index(name), "") if name in CORNERS else (len(CORNERS), name)


def corner_folders(bench):
    """Corner folders of one bench run, in the datasheet's corner order."""
    bench = need(bench, "bench folder")
    folders = sorted((path for path in bench.iterdir() if path.is_dir()),
                     key=lambda path: corner_order(path.name))
    if not folders:
        raise SystemExit(f"plots: bench folder {bench} holds no corner folder")
    return folders


def source(run):
    """Whether a run simulated the drawn core or its schematic."""
    cells = need(Path(run) / "cells.spice", "cell netlist")
    return "extracted core" if EXTRACTED.search(cells.read_text()) else "schematic"


def sources(runs):
    return " and ".join(sorted({source(run) for run in runs}))


# ---------------------------------------------------------------- parameter records
def read_params(run):
    path = need(Path(run) / "params.json", "parameter record")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise SystemExit(f"plots: {path} is not JSON ({problem})")
    for key in ("temp", "freq"):
        if key not in params:
            raise SystemExit(f"plots: {path} has no '{key}'")
    return params


def merged_freq(benches):
    """Frequency points at each corner's own temperature, from every bench.

    Returns {corner: {"temp": C, "points": [(ohm, hz, bench), ...], "runs": [...]}}.
    """
    merged = {}
    for bench in benches:
        for run in corner_folders(bench):
            params = read_params(run)
            record = merged.setdefault(run.name, {"temp": params["temp"], "points": [], "runs": []})
            if record["temp"] != params["temp"]:
                raise SystemExit(f"plots: {run} is at {params['temp']} C, "
                                 f"another record of {run.name} at {record['temp']} C")
            record["runs"].append(run)
            for ohm, temp, hz in params["freq"]:
                if temp == params["temp"]:
                    record["points"].append((ohm, hz, Path(bench).name))
    return dict(sorted(merged.items(), key=lambda item: corner_order(item[0])))


# ---------------------------------------------------------------- noise estimates
def noise_estimates(run):
    """Printed estimates of one noise run, shares scaled to counts rms in 1 s.

    The shares add in power, so each is scaled by the run's own ratio of
    counts to total y rather than summed.
    """
    log = need(Path(run) / NOISE_LOG, "noise run log")
    printed = {name: value for name, value in PRINTED.findall(log.read_text())}
    names = [name for name, _ in NOISE_SHARES] + [NOISE_COUNTS]
    missing = [name for name in names if name not in printed]
    if missing:
        raise SystemExit(f"plots: {log} does not print {', '.join(missing)}")
    values = {name: float(printed[name]) for name in names}
    scale = values[NOISE_COUNTS] / values["total_y_estimate"]
    return {"y": {name: values[name] for name, _ in NOISE_SHARES},
            "counts": {name: values[name] * scale for name, _ in NOISE_SHARES}}


def spec_limit(config, row, bound):
    rows = tomllib.loads(need(config, "sign-off configuration").read_text()).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise SystemExit(f"plots: {config} has no {bound} for row {row}")
