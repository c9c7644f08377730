# ----------------------------------------------------------------------------
# blocks.py
# Block runs of the oscillator for the model
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import cosim
import measure
import tdc

ROOT = Path(__file__).resolve().parent.parent
FREQ_DECK = ROOT / "benches/freq.sp"
NOISE_DECK = ROOT / "benches/noise.sp"
BLOCK_PARENTS = ["ip/fesga_vtoi.spice", "ip/fesga_osc.spice", "benches/gauge.spice",
                 "benches/osc_idle_tdc.spice"]

# The noise deck runs the mirror and a comparator on their own, as the plain
# noise bench does, so their schematics are added to the extracted netlist.
NOISE_PARENTS = BLOCK_PARENTS + ["ip/fesga_mirror.spice", "ip/fesga_comp.spice"]

PROBE_LENGTH = 100

# ---------------------------------------------------------------- interpolator sweep
# act_clk runs at (N + 1/SWEEP_STEPS) oscillator periods, N the whole number
# nearest ACT_TARGET, so each boundary lands 1/SWEEP_STEPS of a period after
# the last one. Three channels in rotation then see steps of 3/SWEEP_STEPS,
# and SWEEP_STEPS boundaries give each channel SWEEP_STEPS / 3 phases spread
# evenly over the period.
ACT_TARGET = 500e-9
SWEEP_STEPS = 12
SWEEP_ENABLE_RISE = 1.1e-6
SWEEP_CALIBRATION = 4e-6


# ---------------------------------------------------------------- deck text
def include_free(text):
    """Lines of a deck or cell file without its own .include lines."""
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"blocks: '{old}' found {text.count(old)} times in a deck, 1 expected")
    return text.replace(old, new)


def block_deck(env, bench, parents, temp=None):
    """A plain bench deck turned into one on the run's header and netlist.

    The header sets the corner temperature with .temp, and a later .temp
    line overrides it for every device, whereas .options temp does not.
    """
    lines = include_free(bench)
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}"]
    if temp is not None:
        head.append(f".temp {temp:g}")
    head.append(f".include {env['SIGNOFF_NETLIST']}")
    for path in parents:
        head += include_free((ROOT / path).read_text())
    head.append(cosim.kit_cells())
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(env, name, text):
    """Run one deck in the run folder and return its log."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"simulation interrupted|^\s*error", log, re.I | re.M):
        raise SystemExit(f"blocks: ngspice failed on {name}.sp, see {name}.log")
    return log


def printed(log, name):
    """The value of a line 'name = number' in an ngspice log, exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"'{name} = number' printed {len(found)} times, once expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {found[0]}")
    return value


# ---------------------------------------------------------------- oscillator frequency
def run_name(rgauge, temp):
    return f"freq_{rgauge:g}ohm_{temp:g}c".replace("-", "m")


def freq_text(env, rgauge, temp, name):
    """freq.sp at another gauge and temperature, with a res_high_po probe.

    The probe carries 1 uA, so its voltage shows that the kit's devices
    follow the temperature of the run.
    """
    text = replace_once(FREQ_DECK.read_text(), "rnom=4000", f"rnom={rgauge:g}")
    text = replace_once(text, "wrdata freq.txt osc_out chop", f"wrdata {name}.txt osc_out chop probe")
    text = replace_once(text, "save osc_out chop", "save osc_out chop probe")
    probe = (f"iprobe 0 probe 1u\n"
             f"xprobe probe 0 0 sky130_fd_pr__res_high_po w=1 l={PROBE_LENGTH}\n\n.control")
    text = replace_once(text, "\n.control", "\n" + probe)
    return block_deck(env, text, BLOCK_PARENTS, temp)


def freq_states(env, rgauge, temp):
    """Settled frequency (Hz) of each chop state and their mean, and the probe (Ohm)."""
    name = run_name(rgauge, temp)
    run_deck(env, name, freq_text(env, rgauge, temp, name))
    record = measure.read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{name}.txt")
    vdd = float(env["SIGNOFF_VDD"])
    state0, state1 = measure.state_frequencies(record["time"], record["osc_out"], record["chop"],
                                               vdd / 2)
    return {"rgauge": rgauge, "mean": 0.5 * (state0 + state1), "state0": state0, "state1": state1,
            "probe": record["probe"][-1] / 1e-6}


def freq_at(env, rgauge, temp):
    """Mean frequency (Hz) of both chop states and probe resistance (Ohm)."""
    found = freq_states(env, rgauge, temp)
    return found["mean"], found["probe"]


# ---------------------------------------------------------------- noise
def noise(env):
    """White period jitter (s) and fractional frequency noise at 8.6 kHz (1/rtHz), estimates."""
    text = block_deck(env, NOISE_DECK.read_text(), NOISE_PARENTS)
    log = run_deck(env, "noise", text)
    return printed(log, "jitter_ps_estimate") * 1e-12, printed(log, "total_y_estimate")


# ---------------------------------------------------------------- gauge temperature coefficient
def header_files(header):
    found = re.findall(r"^\.include\s+(\S+)", Path(header).read_text(), re.M | re.I)
    return [Path(name.strip("'\"")) for name in found]


def card_params(files):
    """Every .param name = number of the given files, later files winning."""
    params = {}
    for path in files:
        text = path.read_text()
        for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*\{?\s*([-+0-9.eE]+)\s*\}?\s*$",
                                      text, re.M | re.I):
            params[name.lower()] = float(value)
    return params


def body_model(text):
    """tc1, tc2 and tnom of the body of res_high_po in a model card, or None."""
    cell = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", text, re.M | re.S | re.I)
    if not cell:
        return None
    body, inside = [], False
    for line in cell.group(0).splitlines():
        if re.match(r"\.model\s+rbody_model\s", line, re.I):
            inside = True
        elif inside and not line.startswith("+"):
            break
        if inside:
            body.append(line)
    if not body:
        raise ValueError("res_high_po has no rbody_model")
    values = {}
    for key in ("tc1", "tc2", "tnom"):
        found = re.search(rf"\b{key}\s*=\s*\{{?\s*([\w.+-]+)\s*\}}?", " ".join(body), re.I)
        if not found:
            raise ValueError(f"rbody_model of res_high_po gives no {key}")
        values[key] = found.group(1)
    return values


def resolve(value, params):
    try:
        return float(value)
    except ValueError:
        if value.lower() not in params:
            raise ValueError(f"parameter {value} is not set in the header's files") from None
        return params[value.lower()]


def local_tc(tc1, tc2, tnom, temp):
    """d ln R / dT at temp of R = R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)."""
    delta = temp - tnom
    return (tc1 + 2 * tc2 * delta) / (1 + tc1 * delta + tc2 * delta ** 2)


def gauge_tc(header, temp):
    """Linear temperature coefficient (1/K) of res_high_po at temp, from the header's card.

    The body of the card carries the temperature coefficients, and a gauge
    some hundred squares long is almost all body.
    """
    files = header_files(header)
    cards = [(path, body_model(path.read_text())) for path in files]
    cards = [(path, model) for path, model in cards if model]
    if len(cards) != 1:
        raise ValueError(f"res_high_po is defined in {len(cards)} of the header's files, 1 expected")
    params = card_params(files)
    model = cards[0][1]
    tc1, tc2, tnom = (resolve(model[key], params) for key in ("tc1", "tc2", "tnom"))
    return local_tc(tc1, tc2, tnom, temp)


# ---------------------------------------------------------------- interpolator channels
def sweep_timing(period):
    whole = round(ACT_TARGET / period)
    act_period = (whole + 1 / SWEEP_STEPS) * period
    stop = SWEEP_ENABLE_RISE + SWEEP_CALIBRATION + SWEEP_STEPS * act_period
    return cosim.Timing(stop=stop, enable_rise=SWEEP_ENABLE_RISE, enable_fall=stop,
                        act_period=act_period)


def tdc_channels(env, period):
    """Transfer of each interpolator channel from a sweep stepped by the oscillator period."""
    timing = sweep_timing(period)
    vdd = float(env["SIGNOFF_VDD"])
    data = cosim.simulate(env, cosim.deck(env, timing, [(0.0, 0.0)], tdc.SAVED))
    osc_edges, sync_fall, measured = tdc.edges(data, vdd, timing.enable_rise)
    channels = [tdc.channel_transfer(data, vdd, channel, osc_edges, sync_fall, measured)
                for channel in range(3)]
    return timing, measured, channels
