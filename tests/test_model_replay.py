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
SOURCES = [ROOT / "rtl" / "fesga_ctrl.sv", ROOT / "tb" / "fesga_tdc_model.sv",
           ROOT / "tb" / "tb_fesga_replay.sv"]
INTERPOLATOR = ROOT / "tb" / "fesga_tdc_model.sv"
RECORD = ROOT / "tests" / "cases" / "model_params_tt.json"

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("replay") / "tb_fesga_replay.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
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
             enable_ns, latches, phase0=0.3):
    """Latched results and boundary codes from Icarus and from the replay."""
    segments = folder / "segments.txt"
    np.savetxt(segments, np.c_[starts_ns, periods_ns], fmt="%.9f")
    starts_ns, periods_ns = np.loadtxt(segments, unpack=True, ndmin=2)
    run = subprocess.run([tool("vvp"), "-n", str(bench), f"+segments={segments}",
                          f"+actuation_ns={act_ns}", f"+first_rise_ns={first_rise_ns}",
                          f"+release_ns={release_ns}", f"+enable_ns={enable_ns}",
                          f"+phase0={phase0}", f"+latches={latches}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    text = run.stdout
    icarus = [int(x) for x in re.findall(r"^latch \d+ = (-?\d+)$", text, re.M)]
    codes = [int(x) for x in re.findall(r"^code \d = (\d+)$", text, re.M)]
    violations = re.search(r"^tdc_violations = (\d+)$", text, re.M)
    assert violations and violations.group(1) == "0", text[-2000:]
    assert len(icarus) == latches, text[-2000:]

    table = replay.phase_from_segments(starts_ns, 1 / periods_ns, phase0)
    start = replay.window_start(table, act_ns, first_rise_ns, release_ns, enable_ns)
    meas = float(re.search(r"^meas_ns = (\S+)$", text, re.M).group(1))
    assert start - act_ns / 2 < meas < start, (start, meas)

    falls = start + act_ns * np.arange(2 * latches + 2)
    found = replay.replay(table, falls, behavioural_channels(), detail=True)
    return icarus, found["results"].tolist(), codes, found["codes"][:len(codes)].tolist()


def fall_segments(act_ns, first_rise_ns, count, clock_ns, period_of):
    """Segments that change the period at every act_clk fall."""
    falls = first_rise_ns + act_ns / 2 + act_ns * np.arange(count)
    starts = np.concatenate([[0.0], falls])
    periods = np.concatenate([[clock_ns], [period_of(k, t) for k, t in enumerate(falls)]])
    return starts, periods


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_steps_with_drift(bench, tmp_path):
    """+-10 % steps at 2 MHz act_clk with a linear drift, as the system bench."""
    starts, periods = fall_segments(
        500.0, 250.0, 80, 50.0,
        lambda k, t: 50.0 / (1 + 0.1 * (-1) ** k) / (1 + 1e-4 * k))
    icarus, model, codes, model_codes = run_both(bench, tmp_path, starts, periods, 500.0, 250.0,
                                                  1312.5, 1362.5, 20)
    print(icarus)
    assert model == icarus
    assert model_codes == codes


def test_release_with_act_clk_high(bench, tmp_path):
    starts, periods = fall_segments(
        2000.0, 400.0, 50, 43.48,
        lambda k, t: 43.48 / (1 + 0.05 * (-1) ** k))
    icarus, model, codes, model_codes = run_both(bench, tmp_path, starts, periods, 2000.0, 400.0,
                                                  1211.0, 1500.0, 12, phase0=0.81)
    assert model == icarus
    assert model_codes == codes


def test_slow_act_clk_with_sine(bench, tmp_path):
    """act_clk at 17.2 kHz, a 0.5 % sine of frequency held 32 steps a period."""
    act_ns = 58139.53125
    steps = 32
    starts = np.arange(0.0, 32 * act_ns, act_ns / steps)
    phase = np.pi * (starts + act_ns / (2 * steps)) / act_ns
    periods = 50.3 / (1 + 0.005 * np.sin(phase)) / (1 + 2e-5 * starts / act_ns)
    icarus, model, codes, model_codes = run_both(bench, tmp_path, starts, periods, act_ns, 1017.3,
                                                  3000.0, 20000.0, 12)
    print(icarus)
    assert model == icarus
    assert model_codes == codes


def test_exact_odd_ratio(bench, tmp_path):
    """1162.5 clock periods a half: the codes repeat and must still agree."""
    icarus, model, codes, model_codes = run_both(bench, tmp_path, np.array([0.0]),
                                                  np.array([50.0125]), 58139.53125, 1017.3,
                                                  1500.0, 3000.0, 12)
    print(icarus, codes[:8])
    assert model == icarus
    assert model_codes == codes


def test_system_prediction_on_the_same_edges(bench, tmp_path):
    """predict_system's phase table driven through Icarus gives its count."""
    params = json.loads(RECORD.read_text())
    params["jitter_s"] = 0.0
    timing = system.TIMING
    found = figures.predict_system(params, timing, system.gauge_steps(timing), detail=True)
    table = found["table"]
    icarus, model, codes, model_codes = run_both(
        bench, tmp_path, table["time"] * 1e9, 1e9 / table["freq"], timing.act_period * 1e9,
        timing.act_first_rise * 1e9, timing.reset_release * 1e9, timing.enable_rise * 1e9,
        figures.SYSTEM_LATCH, phase0=table["phase"][0])
    print(icarus)
    assert model == icarus
    assert abs(icarus[-1] - found["count"]) <= 1
