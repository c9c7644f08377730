# ----------------------------------------------------------------------------
# cosim.py
# Deck of fesga_osc with fesga_ctrl through d_cosim
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

ROOT = Path.cwd()
PARENTS = ["ip/fesga_vtoi.spice", "ip/fesga_osc.spice", "benches/gauge.spice"]
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__dfxtp_1"]
SOURCES = ["rtl/fesga_clock_gate.sv", "rtl/fesga_ctrl.sv", "rtl/fesga_ctrl_cosim.sv"]

# d_cosim takes its port lists most significant bit first
DIN = ["spare", "dec2", "dec1", "dec0", "enable", "act_clk", "rst_n", "clk"]
DOUT = (["tdc_pwr2", "tdc_pwr1", "tdc_pwr0", "chop"]
        + [f"tdc_d{c}_{j}" for c in (2, 1, 0) for j in range(7, -1, -1)]
        + ["tdc_clr2", "tdc_clr1", "tdc_clr0", "tdc_arm2", "tdc_arm1", "tdc_arm0",
           "tdc_cal", "tdc_meas", "tdc_sync", "osc_dead", "overflow", "done", "valid",
           "up_down", "vf"]
        + [f"result{k}" for k in range(15, -1, -1)])
TDC_PINS = (["tdc_sync", "tdc_meas", "tdc_cal", "tdc_arm0", "tdc_arm1", "tdc_arm2",
             "tdc_clr0", "tdc_clr1", "tdc_clr2"]
            + [f"tdc_d{c}_{j}" for c in range(3) for j in range(8)])
POWER_PINS = ["tdc_pwr0", "tdc_pwr1", "tdc_pwr2"]


@dataclass
class Timing:
    stop: float
    enable_rise: float
    enable_fall: float
    act_period: float = 500e-9
    act_first_rise: float = 250e-9
    reset_release: float = 1.05e-6
    en_time: float = 20e-9
    edge: float = 0.5e-9


# The digital events set most steps, and a run at half this step moves the
# oscillator period by less than the step-control table allows.
TMAX = 1e-9


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"cosim: missing {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# ---------------------------------------------------------------- deck parts
def parent_text():
    lines = []
    for path in PARENTS:
        for line in (ROOT / path).read_text().splitlines():
            if not line.lower().startswith(".include"):
                lines.append(line)
    return "\n".join(lines)


def kit_cells():
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise SystemExit(f"cosim: {name} not in the kit's library")
        cells.append(found.group(0))
    return "\n\n".join(cells)


# A rise acts only once the reset synchroniser (two clocks) and the act_clk
# synchroniser (three) have filled, and takes one more clock to be captured.
# Six clocks at the lowest frequency of the row bound that time.
RELEASE_SETTLE = 6 / 17e6


def up_halves(timing):
    """Start times of the halves in which up_down is 1.

    After reset vf is 0. The first act_clk rise that the controller acts on
    sets it and the following fall hands it to up_down, so every second fall
    from then on opens an up half. The rule holds for either level of act_clk
    at reset release, but not for a rise that lands while the synchronisers
    fill, which is refused.
    """
    after = np.ceil((timing.reset_release - timing.act_first_rise) / timing.act_period)
    first_rise = timing.act_first_rise + timing.act_period * after
    if first_rise < timing.reset_release + RELEASE_SETTLE:
        first_rise += timing.act_period
        if first_rise - timing.act_period > timing.reset_release:
            raise SystemExit("cosim: an act_clk rise falls within the reset settling time")
    return np.arange(first_rise + timing.act_period / 2, timing.stop, 2 * timing.act_period)


def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(env, timing, rel_points, saved, rgauge=4000.0):
    vdd = float(env["SIGNOFF_VDD"])
    # The step-control table reruns a bench with --at tmax=...
    tmax = float(os.environ.get("SIGNOFF_TMAX", TMAX))
    t = timing
    tdc_nets = " ".join(f"p_{name}" for name in TDC_PINS)
    power_nets = " ".join(f"p_{name}" for name in POWER_PINS)
    ties = "\n".join(f"r_{name} a_{name} p_{name} 500" for name in ["chop"] + TDC_PINS + POWER_PINS)
    saves = " ".join(f"v({name})" for name in saved)
    outputs = " ".join("o_" + name for name in DOUT)
    analog = " ".join("a_" + name for name in DOUT)
    return f"""FESGA oscillator with its controller
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{parent_text()}
{kit_cells()}

* supply and references
vsup vdd 0 {vdd}
vrefg refg_source 0 0.4
rrefg refg_source vref_g 1k
crefg vref_g 0 10p
vvth vth_source 0 0.4
rvth vth_source vth 1k
cvth vth 0 10p

* enable, reset, window
ven en_source 0 pwl({pwl([(0, 0), (t.en_time, 0), (t.en_time + t.edge, vdd)])})
ren en_source en 1k
vrst rst_source 0 pwl({pwl([(0, 0), (t.reset_release, 0), (t.reset_release + t.edge, vdd)])})
rrst rst_source rst_n 1k
vwin win_source 0 pwl({pwl([(0, 0), (t.enable_rise, 0), (t.enable_rise + t.edge, vdd),
                             (t.enable_fall, vdd), (t.enable_fall + t.edge, 0)])})
rwin win_source enable 1k
vspare spare 0 0

* actuation clock
vact act_source 0 pulse(0 {vdd} {t.act_first_rise:.6e} {t.edge:.4e} {t.edge:.4e} {t.act_period / 2 - t.edge:.6e} {t.act_period:.6e})
ract act_source act_clk 200

* gauge
vrel rel 0 pwl({pwl(rel_points)})
xgauge g_force g_sense 0 rel gauge rnom={rgauge:g}

xosc vdd 0 en p_chop vref_g vth g_force g_sense osc_out act_clk {tdc_nets} dec0 dec1 dec2 {power_nets} fesga_osc

* clock load of the controller
xclkbuf osc_out 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_2
xflop1 clk_tree 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk_tree 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

* controller
aadc [osc_out rst_n act_clk enable dec0 dec1 dec2 spare] [d_clk d_rst_n d_act_clk d_enable d_dec0 d_dec1 d_dec2 d_spare] to_logic
.model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p
actrl [d_spare d_dec2 d_dec1 d_dec0 d_enable d_act_clk d_rst_n d_clk] [{outputs}] controller
.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=10p
adac [{outputs}] [{analog}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
{ties}

.options klu
.save {saves}
.control
tran {tmax:.3e} {t.stop:.6e} 0 {tmax:.3e}
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata {env['SIGNOFF_DIR']}/cosim.dat {saves}
.endc
.end
"""


# ---------------------------------------------------------------- running
def build_controller(env, chop_edges):
    vvp = Path(env["SIGNOFF_DIR"]) / "ctrl.vvp"
    run = subprocess.run(["iverilog", "-g2012", f"-Pfesga_ctrl_cosim.CHOP_EDGES={chop_edges}",
                          "-o", str(vvp), *SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"cosim: iverilog failed\n{run.stderr}")


# The Icarus shim reports an error whenever ngspice shortens a step after the
# controller has run ahead of it. The controller then waits for ngspice, so
# its inputs arrive a few picoseconds late. Back-steps up to REVERSAL_LIMIT are
# accepted and counted, because a delay of that size is negligible against the
# clock's 25 ns half period. Any larger one, or any other error, fails.
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 100e-12


def shim_reversals(log):
    """Back-steps of the shim's time reversals, and the log without them."""
    steps, kept = [], []
    for line in log.splitlines():
        if "time reversal" not in line:
            kept.append(line)
            continue
        found = REVERSAL.match(line.strip())
        if not found:
            raise SystemExit(f"cosim: unread shim line: {line.strip()}")
        steps.append(float(found.group(1)) - float(found.group(2)))
    return np.array(steps), "\n".join(kept)


def simulate(env, text, chop_edges=32):
    folder = Path(env["SIGNOFF_DIR"])
    build_controller(env, chop_edges)
    (folder / "cosim.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    steps, rest = shim_reversals(log)
    if run.returncode != 0 or re.search(r"simulation interrupted|error", rest, re.I):
        raise SystemExit("cosim: ngspice failed, see ngspice.log")
    worst = steps.max() if steps.size else 0.0
    print(f"shim_reversals = {steps.size}")
    print(f"shim_reversal_max_ps = {worst * 1e12:.2f}")
    if worst > REVERSAL_LIMIT or (steps.size and steps.min() <= 0):
        raise SystemExit(f"cosim: shim time reversal of {worst * 1e12:.1f} ps, "
                         f"limit {REVERSAL_LIMIT * 1e12:.0f} ps")
    return measure.drop_repeated_times(measure.read_wrdata(folder / "cosim.dat"))


def word(data, prefix, moment, width, vdd):
    t = data["time"]
    sample = min(np.searchsorted(t, moment), t.size - 1)
    levels = [data[f"v({prefix}{k})"][sample] for k in range(width)]
    return measure.logic_levels(levels, vdd)
