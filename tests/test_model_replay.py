# ============================================================================
# test_model_replay.py
# Numpy replay against fesga_ctrl in Icarus
# ============================================================================

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import figures
import replay

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "fesga_clock_gate.sv", ROOT / "rtl" / "fesga_ctrl.sv",
           ROOT / "tb" / "fesga_tdc_model.sv", ROOT / "tb" / "tb_fesga_replay.sv"]
INTERPOLATOR = ROOT / "tb" / "fesga_tdc_model.sv"
RECORD = ROOT / "tests" / "cases" / "model_params_tt.json"

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_bench(folder, chop_edges):
    image = folder / f"tb_fesga_replay_{chop_edges}.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", f"-Ptb_fesga_replay.CHOP_EDGES={chop_edges}",
                          "-o", str(image)] + [str(s) for s in SOURCES],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return image


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("replay"), 0)


@pytest.fixture(scope="module")
def chopped_bench(tmp_path_factory):
    """Bench image for each M, compiled once."""
    folder = tmp_path_factory.mktemp("replay_chop")
    images = {}

    def image(chop_edges):
        if chop_edges not in images:
            images[chop_edges] = compile_bench(folder, chop_edges)
        return images[chop_edges]

    return image


def behavioural_channels():
    """Channels of tb/fesga_tdc_model.sv at its default parameters, in ns."""
    text = INTERPOLATOR.read_text()

    def value(name):
        found = re.search(rf"parameter real {name}\s*=\s*([-0-9.eE+]+)", text)
        assert found, f"{name} not in {INTERPOLATOR.name}"
        return float(found.group(1))

    return [replay.channel_from_pedestal(value(f"GAIN_{c}"), value(f"PEDESTAL_{c}"),
                                         value("STOP_DELAY")) for c in range(3)]


def run_both(bench, folder, starts_ns, periods_ns, act_ns, first_rise_ns, release_ns,
             enable_ns, latches, phase0=0.3, chop=None):
    """Latched results, boundary codes and chop toggles from Icarus and from the replay.

    The segments hold the mean period of the two chop states. chop gives M
    and the factors e of both states, and M must be the one the bench was
    compiled with.
    """
    factors = (0.0, 0.0) if chop is None else chop[1]
    segments = folder / "segments.txt"
    np.savetxt(segments, np.c_[starts_ns, periods_ns], fmt="%.9f")
    starts_ns, periods_ns = np.loadtxt(segments, unpack=True, ndmin=2)
    run = subprocess.run([tool("vvp"), "-n", str(bench), f"+segments={segments}",
                          f"+actuation_ns={act_ns}", f"+first_rise_ns={first_rise_ns}",
                          f"+release_ns={release_ns}", f"+enable_ns={enable_ns}",
                          f"+phase0={phase0}", f"+latches={latches}",
                          f"+chop_e0={factors[0]!r}", f"+chop_e1={factors[1]!r}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    text = run.stdout
    icarus = [int(x) for x in re.findall(r"^latch \d+ = (-?\d+)$", text, re.M)]
    codes = [int(x) for x in re.findall(r"^code \d = (\d+)$", text, re.M)]
    toggles = [(int(state), float(phase))
               for state, phase in re.findall(r"^chop (\d) at (\S+)$", text, re.M)]
    violations = re.search(r"^tdc_violations = (\d+)$", text, re.M)
    assert violations and violations.group(1) == "0", text[-2000:]
    assert len(icarus) == latches, text[-2000:]

    mean = replay.phase_from_segments(starts_ns, 1 / periods_ns, phase0)
    idle = mean if chop is None else replay.idle_table(mean, factors)
    start = replay.window_start(idle, act_ns, first_rise_ns, release_ns, enable_ns)
    meas = float(re.search(r"^meas_ns = (\S+)$", text, re.M).group(1))
    assert start - act_ns / 2 < meas < start, (start, meas)

    falls = start + act_ns * np.arange(2 * latches + 2)
    table = mean if chop is None else replay.chop_table(mean, falls, chop[0], factors)
    found = replay.replay(table, falls, behavioural_channels(), detail=True)
    return {"icarus": icarus, "model": found["results"].tolist(), "codes": codes,
            "model_codes": found["codes"][:len(codes)].tolist(),
            "toggles": toggles, "model_toggles": model_toggles(table),
            "captures": found["capture"], "last_restart": found["capture"][-1] + 2}


def model_toggles(table):
    """Chop changes of a chopped table as (state, edge phase)."""
    if "chop_state" not in table:
        return []
    state, phase = table["chop_state"], table["chop_phase"]
    changed = np.flatnonzero(np.diff(state) != 0) + 1
    return [(int(state[k]), float(phase[k])) for k in changed]


def agree(found, toggles=False):
    assert found["model"] == found["icarus"]
    assert found["model_codes"] == found["codes"]
    if toggles:
        # The replay's pattern ends at its last boundary, the controller's runs on.
        seen = [toggle for toggle in found["toggles"] if toggle[1] <= found["last_restart"]]
        assert len(seen) > 0
        assert found["model_toggles"] == seen


def fall_segments(act_ns, first_rise_ns, count, clock_ns, period_of):
    """Segments that change the period at every act_clk fall."""
    falls = first_rise_ns + act_ns / 2 + act_ns * np.arange(count)
    starts = np.concatenate([[0.0], falls])
    periods = np.concatenate([[clock_ns], [period_of(k, t) for k, t in enumerate(falls)]])
    return starts, periods


SLOW_ACT_NS = 58139.53125


def sine_segments(steps=32):
    starts = np.arange(0.0, 32 * SLOW_ACT_NS, SLOW_ACT_NS / steps)
    phase = np.pi * (starts + SLOW_ACT_NS / (2 * steps)) / SLOW_ACT_NS
    periods = 50.3 / (1 + 0.005 * np.sin(phase)) / (1 + 2e-5 * starts / SLOW_ACT_NS)
    return starts, periods


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_steps_with_drift(bench, tmp_path):
    """+-10 % steps at 2 MHz act_clk with a linear drift, as the system bench."""
    starts, periods = fall_segments(
        500.0, 250.0, 80, 50.0,
        lambda k, t: 50.0 / (1 + 0.1 * (-1) ** k) / (1 + 1e-4 * k))
    found = run_both(bench, tmp_path, starts, periods, 500.0, 250.0, 1312.5, 1362.5, 20)
    print(found["icarus"])
    agree(found)


def test_release_with_act_clk_high(bench, tmp_path):
    starts, periods = fall_segments(
        2000.0, 400.0, 50, 43.48,
        lambda k, t: 43.48 / (1 + 0.05 * (-1) ** k))
    found = run_both(bench, tmp_path, starts, periods, 2000.0, 400.0, 1211.0, 1500.0, 12,
                     phase0=0.81)
    agree(found)


def test_slow_act_clk_with_sine(bench, tmp_path):
    """act_clk at 17.2 kHz, a 0.5 % sine of frequency held 32 steps a period.

    Enable comes before the second counted act_clk fall, so the window
    waits for it.
    """
    starts, periods = sine_segments()
    found = run_both(bench, tmp_path, starts, periods, SLOW_ACT_NS, 1017.3, 3000.0, 20000.0, 12)
    print(found["icarus"])
    agree(found)


def test_exact_odd_ratio(bench, tmp_path):
    """1162.5 clock periods a half: the codes repeat and must still agree."""
    found = run_both(bench, tmp_path, np.array([0.0]), np.array([50.0125]), SLOW_ACT_NS, 1017.3,
                     1500.0, 3000.0, 12)
    print(found["icarus"], found["codes"][:8])
    agree(found)


def test_system_prediction_on_the_same_edges(bench, tmp_path):
    """predict_system's phase table driven through Icarus gives its count."""
    params = json.loads(RECORD.read_text())
    params["jitter_s"] = 0.0
    params.pop("freq_states")
    timing = system.TIMING
    found = figures.predict_system(params, timing, system.gauge_steps(timing), detail=True)
    table = found["table"]
    run = run_both(
        bench, tmp_path, table["time"] * 1e9, 1e9 / table["freq"], timing.act_period * 1e9,
        timing.act_first_rise * 1e9, timing.reset_release * 1e9, timing.enable_rise * 1e9,
        figures.SYSTEM_LATCH, phase0=table["phase"][0])
    print(run["icarus"])
    assert run["model"] == run["icarus"]
    assert abs(run["icarus"][-1] - found["count"]) <= 1


# ----------------------------------------------------------------------------
# Chopped cases
# ----------------------------------------------------------------------------

# At e of 1 % every edge in the other state moves a boundary's code by about
# three, so a pattern that differs from the controller's shows in the codes
# as well as in the toggles.
STATES = (0.01, -0.01)


@pytest.mark.parametrize("extra", [0, 1, 2])
def test_chop_at_pair_multiple(chopped_bench, tmp_path, extra):
    """Halves of 2 M k + extra + 1/2 edges at M = 32, where a late restart leaves 2 e a period."""
    half = 2 * 32 * 18 + extra + 0.5
    act_ns = 1e9 / figures.act_for_half(20e6, half, (32, STATES))
    found = run_both(chopped_bench(32), tmp_path, np.array([0.0]), np.array([50.0]), act_ns,
                     1017.3, 1500.0, 3000.0, 8, chop=(32, STATES))
    print(found["icarus"])
    agree(found, toggles=True)
    assert max(abs(result) for result in found["icarus"]) <= 1


def test_chop_with_sine(chopped_bench, tmp_path):
    starts, periods = sine_segments()
    found = run_both(chopped_bench(32), tmp_path, starts, periods, SLOW_ACT_NS, 1017.3, 3000.0,
                     20000.0, 12, chop=(32, STATES))
    print(found["icarus"])
    agree(found, toggles=True)


def test_chop_cut_by_a_boundary(chopped_bench, tmp_path):
    """The clock slows by 18 % after the pairs are fixed, so boundaries cut the pattern in state 1."""
    found = run_both(chopped_bench(32), tmp_path, np.array([0.0, 450e3]), np.array([50.3, 61.5]),
                     SLOW_ACT_NS, 1017.3, 3000.0, 20000.0, 10, chop=(32, STATES))
    print(found["icarus"])
    agree(found, toggles=True)
    restarts = set(found["captures"] + 2)
    assert any(state == 0 and phase in restarts for state, phase in found["model_toggles"])


@pytest.mark.parametrize("chop_edges", [1, 2])
def test_chop_system_prediction(chopped_bench, tmp_path, chop_edges):
    """predict_system at the system bench's M against the controller on the same mean edges."""
    params = json.loads(RECORD.read_text())
    params["jitter_s"] = 0.0
    params["chop_edges"] = chop_edges
    params["freq_states"] = [[rgauge, temp, freq * (1 + STATES[0]), freq * (1 + STATES[1])]
                             for rgauge, temp, freq in params["freq"]]
    timing = system.TIMING
    found = figures.predict_system(params, timing, system.gauge_steps(timing), detail=True)
    table = found["mean_table"]
    run = run_both(
        chopped_bench(chop_edges), tmp_path, table["time"] * 1e9, 1e9 / table["freq"],
        timing.act_period * 1e9, timing.act_first_rise * 1e9, timing.reset_release * 1e9,
        timing.enable_rise * 1e9, figures.SYSTEM_LATCH, phase0=table["phase"][0],
        chop=found["chop"])
    print(run["icarus"])
    agree(run, toggles=True)
    assert abs(run["icarus"][-1] - found["count"]) <= 1
