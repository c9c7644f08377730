#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_power.py
# Power estimate of fesga_ctrl in a counting window
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import flow

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
BENCH = [ROOT / "tb" / "fesga_tdc_model.sv", ROOT / "tb" / "tb_fesga_ctrl_power.sv"]
BENCH_TOP = "tb_fesga_ctrl_power"
RC = Path(FLOW_HOME) / "platforms" / "sky130hd" / "setRC.tcl"

# act_clk runs at twice the 8.6 kHz resonance, and the record holds whole
# act_clk periods after the first latched result.
ACTUATION_NS = 1e9 / 17.2e3
PERIODS = 4
STEP_MINUTES = 10

# The flow bench's own report parsing serves here too.
PowerError = flow.FlowError
figures = flow.figures


# ---------------------------------------------------------------- parsing
def verdict(text):
    """The bench's verdict line, which must read PASS exactly once."""
    verdicts = [line.split("=", 1)[1].strip() for line in text.splitlines()
                if line.strip().startswith("verdict =")]
    if len(verdicts) != 1:
        raise PowerError(f"the bench printed {len(verdicts)} verdicts")
    if verdicts[0] != "PASS":
        raise PowerError(f"the bench failed:\n{text}")


# ---------------------------------------------------------------- steps
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise PowerError(f"{name} is not installed")
    return path


def run(command, log, env=None, cwd=ROOT):
    try:
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=60 * STEP_MINUTES).returncode
    except subprocess.TimeoutExpired:
        raise PowerError(f"{Path(command[0]).name} ran past {STEP_MINUTES} minutes, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise PowerError(f"{Path(command[0]).name} exited with {status}, see {log}:\n{tail}")
    return text


def needed(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise PowerError(f"missing {path}")
    return path


def place(folder):
    """The flow's own synthesis, placement and clock tree of fesga_ctrl.

    The gate-level run takes the synthesised netlist. Placement and the
    clock tree keep every register's name, so its activity annotates the
    placed design.
    """
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", "NUM_CORES=1", "cts"], folder / "cts.log", env)
    results = work / "results" / "sky130hd" / "fesga_ctrl" / "base"
    return needed(results / "1_2_yosys.v"), needed(results / "4_cts.odb")


def simulate(netlist, clock_ns, folder):
    """Gate-level run of a counting window, with its activity dumped to a VCD file."""
    image = folder / "power_tb.vvp"
    vcd = folder / "activity.vcd"
    run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-o", str(image),
         *map(str, CELL_MODELS), str(netlist), *map(str, BENCH)], folder / "iverilog.log")
    text = run([tool("vvp"), "-n", str(image), f"+clock_ns={clock_ns:.6f}",
                f"+actuation_ns={ACTUATION_NS:.6f}", f"+periods={PERIODS}", f"+dump={vcd}"],
               folder / "vvp.log", cwd=folder)
    record = record_figures(text, clock_ns)
    return needed(vcd), record


def record_figures(text, clock_ns):
    """The bench's record, which must pass and hold the clocks of its length."""
    verdict(text)
    record = figures(text, ["record_ns", "record_clocks"])
    expected = record["record_ns"] / clock_ns
    if record["record_ns"] <= 0 or abs(record["record_clocks"] - expected) > 1.5:
        raise PowerError(f"{record['record_clocks']:.0f} clocks recorded, {expected:.1f} expected")
    return record


GROUPS = ("total", "sequential", "combinational", "clock")
PARTS = ("internal_w", "switching_w", "leakage_w", "power_w")


def power_figures(text):
    """Power of each group in W from the analysis log, checked against the total."""
    found = figures(text, [f"{group}_{part}" for group in GROUPS for part in PARTS]
                    + ["instances", "clock_gates"])
    parts = sum(found[f"{group}_power_w"] for group in GROUPS[1:])
    if found["total_power_w"] <= 0 or abs(parts - found["total_power_w"]) > 1e-3 * found["total_power_w"]:
        raise PowerError("the groups do not add up to the total power")
    return found


def analyse(odb, vcd, clock_ns, folder, spef=None):
    env = dict(os.environ, FESGA_LIB=str(LIBERTY), FESGA_ODB=str(odb), FESGA_RC=str(RC),
               FESGA_SPEF=str(spef) if spef else "",
               FESGA_CLOCK_NS=f"{clock_ns:.6f}", FESGA_ACTUATION_NS=f"{ACTUATION_NS:.6f}",
               FESGA_VCD=str(vcd), FESGA_VCD_SCOPE=f"{BENCH_TOP}/dut")
    text = run([tool("openroad"), "-no_init", "-no_splash", "-exit", "-threads", "1",
                str(FLOW / "ctrl_power.tcl")], folder / "power.log", env)
    return power_figures(text)


def estimate(clock_ns, folder, routed=None):
    """Figures of the controller's power at an oscillator period of clock_ns.

    Without routed the flow places the design here. With routed, the results
    folder of a whole flow run, its routed layout and extraction are taken.
    """
    if not 10.0 <= clock_ns <= 200.0:
        raise PowerError(f"clock period {clock_ns} ns lies outside 10 to 200 ns")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if routed is None:
        netlist, odb = place(folder)
        spef = None
    else:
        routed = Path(routed)
        netlist, odb, spef = (needed(routed / name)
                              for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef"))
    vcd, record = simulate(netlist, clock_ns, folder)
    power = analyse(odb, vcd, clock_ns, folder, spef)
    return {"ctrl_power_mw_estimate": 1e3 * power["total_power_w"],
            "ctrl_sequential_mw_estimate": 1e3 * power["sequential_power_w"],
            "ctrl_combinational_mw_estimate": 1e3 * power["combinational_power_w"],
            "ctrl_clock_mw_estimate": 1e3 * power["clock_power_w"],
            "ctrl_record_us": 1e-3 * record["record_ns"],
            "ctrl_clock_mhz": 1e3 / clock_ns,
            "ctrl_instances": int(power["instances"]),
            "ctrl_clock_gates": int(power["clock_gates"])}


def main():
    parser = argparse.ArgumentParser(description="Power estimate of fesga_ctrl in a counting window")
    parser.add_argument("--clock-ns", type=float, required=True, help="oscillator period")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ctrl_power")
    parser.add_argument("--routed", type=Path, help="results folder of a whole flow run")
    arguments = parser.parse_args()
    try:
        found = estimate(arguments.clock_ns, arguments.out, arguments.routed)
    except (PowerError, OSError) as error:
        sys.exit(f"ctrl_power: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
