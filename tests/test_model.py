# ============================================================================
# test_model.py
# Known answers of the model's equations
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import figures
import oscillator
import reference
import replay

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "model_params_tt.json"

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


# ----------------------------------------------------------------------------
# Synthetic oscillator
# ----------------------------------------------------------------------------

CAPACITANCE = 2.9e-12
THRESHOLD   = 0.4
REFERENCE   = 0.4
RATIO       = 0.5
DELAY       = 2.5e-9
TEMP_COEFF  = -3e-4


def synthetic_frequency(resistance, temp, corner_temp=27.0):
    charge = CAPACITANCE * THRESHOLD * resistance / (RATIO * REFERENCE)
    scale = 1 + TEMP_COEFF * (temp - corner_temp)
    return 1 / (2 * (charge + DELAY) * scale)


def synthetic_record(corner_temp=27.0):
    points = [(4000, 0), (3960, 0), (4040, 0), (4000, -5), (4000, 5), (3600, 0), (4400, 0)]
    freq = [[r, corner_temp + dt, synthetic_frequency(r, corner_temp + dt, corner_temp)]
            for r, dt in points]
    channel = {"codes_per_period": 150.0, "offset_periods": 0.01, "zero_code": 14,
               "calibrated_codes": 150, "residual_codes": 0.0}
    return {"corner": "synthetic", "temp": corner_temp, "vdd": 1.8, "freq": freq,
            "gauge_tc": 5e-4, "jitter_s": 0.0, "y_8k6": 1e-7, "channels": [channel] * 3}


# ----------------------------------------------------------------------------
# Reference chain
# ----------------------------------------------------------------------------

def test_reference_chain():
    steps = reference.chain(show=False)
    assert steps["force_nn"] == pytest.approx(41.6, rel=1e-6)
    assert steps["resonant_force_un"] == pytest.approx(2.25, abs=0.005)
    assert steps["gauge_change_pct"] == pytest.approx(0.023, abs=0.0005)
    assert steps["reference_count"] == pytest.approx(2930, rel=0.01)


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def test_fit_returns_charge_and_delay():
    osc = oscillator.fit(synthetic_record()["freq"], 27.0)
    per_ohm = CAPACITANCE * THRESHOLD / (RATIO * REFERENCE)
    assert osc["per_ohm"] == pytest.approx(per_ohm, rel=1e-9)
    assert osc["delay"] == pytest.approx(DELAY, rel=1e-6)
    assert osc["temp_coeff"] == pytest.approx(TEMP_COEFF, rel=1e-6)
    assert oscillator.charge_time(osc, 4000, 27.0) == pytest.approx(23.2e-9, rel=1e-9)


def test_frequency_and_slope():
    osc = oscillator.fit(synthetic_record()["freq"], 27.0)
    for resistance, temp in [(4000, 27.0), (3700, 20.0), (4300, 35.0)]:
        assert oscillator.frequency(osc, resistance, temp) == pytest.approx(
            synthetic_frequency(resistance, temp), rel=1e-9)
    assert oscillator.slope(osc) == pytest.approx(23.2 / (23.2 + 2.5), rel=1e-9)

    # slope against a numerical derivative
    low = math.log(oscillator.frequency(osc, 3999, 27.0))
    high = math.log(oscillator.frequency(osc, 4001, 27.0))
    assert -(high - low) / (math.log(4001) - math.log(3999)) == pytest.approx(
        oscillator.slope(osc), rel=1e-6)


def test_gauge_drift():
    assert oscillator.gauge(4000, 5e-4, 10.0, 0.0) == pytest.approx(4020.0)
    assert oscillator.gauge(4000, 5e-4, 0.0, -0.1) == pytest.approx(3600.0)
    assert oscillator.gauge(4000, 5e-4, 10.0, 0.01) == pytest.approx(4020.0 * 1.01)


def test_fit_refuses_missing_points():
    freq = [[4000, 27.0, 2e7], [4000, 32.0, 2e7]]
    with pytest.raises(ValueError):
        oscillator.fit(freq, 27.0)


# ----------------------------------------------------------------------------
# Jitter and noise
# ----------------------------------------------------------------------------

def test_jitter_walk():
    frequency = 20e6
    boundary_phase = 1000.0 * np.arange(20001)
    lost = replay.jitter_phase(boundary_phase, np.full(boundary_phase.size, frequency),
                               10e-12, seed=3)
    steps = np.diff(lost)
    assert np.std(steps) == pytest.approx(10e-12 * math.sqrt(1000) * frequency, rel=0.03)
    again = replay.jitter_phase(boundary_phase, np.full(boundary_phase.size, frequency),
                                10e-12, seed=3)
    assert np.array_equal(lost, again)


def test_noise_estimate():
    found = figures.corner_figures(synthetic_record(), show=False)
    f0 = synthetic_frequency(4000, 27.0)
    assert found["count_noise_rms_estimate"] == pytest.approx(2 / math.pi * f0 * 1e-7)


# ----------------------------------------------------------------------------
# Interpolator
# ----------------------------------------------------------------------------

def test_sar_truncates_and_clips():
    codes = replay.sar(np.array([-3.0, 0.2, 16.37, 17.0, 17.01, 254.9, 300.0]))
    assert codes.tolist() == [0, 0, 16, 16, 17, 254, 255]


def test_reciprocal_of_divider():
    for gain, expected in [(64, 16384), (150, 6991), (151, 6944), (255, 4112)]:
        channel = {"zero_code": 10, "cal_code": 10 + gain}
        assert replay.reciprocal(channel) == expected
        assert abs(expected - 2 ** 20 / gain) <= 0.5
    assert replay.reciprocal({"zero_code": 40, "cal_code": 60}) == 16384


def test_channel_from_record_mean_code():
    record = {"codes_per_period": 157.5, "offset_periods": 0.01, "zero_code": 14,
              "calibrated_codes": 156}
    channel = replay.channel_from_record(record)
    phase = np.linspace(0.05, 0.95, 20001)
    codes = replay.sar(channel["pedestal"] + channel["gain"] * phase)
    gain, offset = np.polyfit(phase, codes, 1)
    assert gain == pytest.approx(157.5, rel=1e-3)
    assert (offset - 14) / gain == pytest.approx(0.01, abs=2e-4)
    assert channel["cal_code"] == 170


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def test_step_count_closed_form():
    """+-10 % frequency steps at 2 MHz act_clk give p h f 2 step."""
    act_period, clock = 500e-9, 50e-9
    falls = 1e-6 + act_period * np.arange(44)
    sign = np.where(np.arange(falls.size) % 2 == 0, 1.0, -1.0)
    starts = np.concatenate([[0.0], falls])
    freqs = np.concatenate([[1 / clock], (1 + 0.1 * sign) / clock])
    table = replay.phase_from_segments(starts, freqs, phase0=0.37)
    channels = [replay.channel_from_pedestal(g, p, 0.3e-9)
                for g, p in [(151.3, 16.37), (147.8, 15.62), (155.1, 17.05)]]
    results = replay.replay(table, falls, channels)
    ideal = np.arange(1, results.size + 1) * act_period / clock * 2 * 0.1
    assert np.max(np.abs(results - np.round(ideal))) <= 1


def test_saturation():
    act_period, clock = 58e-6, 25e-9
    falls = act_period * np.arange(130)
    sign = np.where(np.arange(falls.size) % 2 == 0, 1.0, -1.0)
    table = replay.phase_from_segments(np.concatenate([[-1e-6], falls]),
                                       np.concatenate([[1 / clock], (1 + 0.25 * sign) / clock]))
    channels = [replay.channel_from_pedestal(150.0, 16.4, 0.0)] * 3
    results = replay.replay(table, falls, channels)
    assert results[-1] == 32767


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_sine_figures_synthetic():
    found = figures.sine_figures(synthetic_record(), show=False)
    f0 = synthetic_frequency(4000, 27.0)
    slope = 23.2 / 25.7
    assert found["count_ideal"] == pytest.approx(2 / math.pi * slope * f0 * 0.00023)
    assert found["count_sine"] == pytest.approx(found["count_ideal"], abs=3)


def test_sine_figures_record(record):
    found = figures.sine_figures(record, record["channels"], show=False)
    assert found["f0_mhz"] == pytest.approx(19.53, rel=1e-4)
    assert found["slope"] == pytest.approx(0.973, abs=0.001)
    assert found["count_sine"] >= 2000
    assert found["count_sine"] == pytest.approx(found["count_ideal"], rel=0.002)
    assert abs(found["tdc_transfer_move_counts"]) <= 2


def test_corner_figures_synthetic():
    found = figures.corner_figures(synthetic_record(), show=False)
    f0 = synthetic_frequency(4000, 27.0)
    assert -2 <= found["count_ramp"] <= 2
    assert found["odd_ratio"] % 2 == 1
    assert abs(f0 / figures.RESONANCE - found["odd_ratio"]) <= 1


def test_corner_figures_record(record):
    found = figures.corner_figures(record, show=False)
    assert found["f0_mhz"] == pytest.approx(19.53, rel=1e-4)
    assert -2 <= found["count_ramp"] <= 2


def test_corner_figures_repeat(record):
    assert figures.corner_figures(record, show=False) == figures.corner_figures(record, show=False)


def test_sine_count_follows_state_zero(record):
    """The state-1 edges of a half are fixed, so the signal lands in state 0 alone."""
    found = figures.sine_figures(record, show=False)
    state0, _ = figures.chop_factors(record)
    assert found["chop_e_pct"] == pytest.approx(0.1, rel=1e-6)
    assert found["count_sine"] == pytest.approx(found["count_ideal"] * (1 + state0), abs=1)


def test_corner_chop_figures(record):
    found = figures.corner_figures(record, show=False)
    assert found["chop_edges"] == 32
    assert found["chop_pairs"] == 17
    assert found["chop_multiple_edges"] % 64 == 0
    for extra in range(3):
        assert abs(found[f"chop_multiple_count_{extra}"]) <= 1
        assert abs(found[f"chop_multiple_count_e1pct_{extra}"]) <= 1


def test_predict_system_closed_form():
    params = synthetic_record()
    predicted = figures.predict_system(params, system.TIMING, system.gauge_steps(system.TIMING))
    assert predicted == pytest.approx(figures.system_closed_form(params), abs=2)


def test_predict_system_record(record):
    """Extracted-core count at tt was 37."""
    predicted = figures.predict_system(record, system.TIMING, system.gauge_steps(system.TIMING))
    assert abs(predicted - 37) / 37 <= 0.15


def test_predict_system_bench_record():
    """The system bench's own record holds three gauges at one temperature."""
    params = synthetic_record()
    bench_record = {"corner": "synthetic", "temp": 27.0, "vdd": 1.8, "gauge_tc": 5e-4,
                    "freq": [point for point in params["freq"] if point[0] in (3600, 4000, 4400)
                             and point[1] == 27.0]}
    predicted = figures.predict_system(bench_record, system.TIMING,
                                       system.gauge_steps(system.TIMING))
    assert predicted == pytest.approx(figures.system_closed_form(bench_record), abs=1)
    assert abs(predicted - figures.predict_system(params, system.TIMING,
                                                  system.gauge_steps(system.TIMING))) <= 1


# ----------------------------------------------------------------------------
# Chop pattern
# ----------------------------------------------------------------------------

def test_chop_pairs():
    assert replay.chop_pairs(1135, 32) == 17
    assert replay.chop_pairs(1152, 32) == 17
    assert replay.chop_pairs(1200, 32) == 18
    assert replay.chop_pairs(10, 1) == 3
    assert replay.chop_pairs(9, 2) == 1
    assert replay.chop_pairs(7, 2) == 0
    assert replay.chop_pairs(3, 1) == 0
    assert replay.chop_pairs(1135, 0) == 0


def test_window_waits_for_two_falls():
    """Enable long before act_clk's first counted fall: the first rise with vf low is passed."""
    act_period = 58139.53125
    table = replay.phase_from_segments(np.array([0.0]), np.array([1 / 50.0]), 0.3)
    start = replay.window_start(table, act_period, 1017.3, 3000.0, 20000.0)
    assert start == pytest.approx(1017.3 + 3.5 * act_period)


def chop_window(half_edges, factors, chop_edges=32, window=0.05):
    act_period = half_edges / 20e6
    falls = act_period * np.arange(2 * int(round(window / act_period / 2)) + 2)
    mean = replay.phase_from_segments([-act_period], [20e6], phase0=0.25)
    return mean, falls, replay.chop_table(mean, falls, chop_edges, factors)


def test_chop_table_without_states_is_the_mean():
    mean, falls, table = chop_window(1152.5, (0.0, 0.0))
    assert np.allclose(replay.phase_at(table, falls), replay.phase_at(mean, falls), rtol=0,
                       atol=1e-7)
    assert np.array_equal(replay.replay(table, falls, None), replay.replay(mean, falls, None))


def test_chop_pattern_in_every_half():
    """P M edges of every half in state 1, and state 0 around each capture.

    P comes from the two halves before the window, which run in state 0 alone.
    """
    _, falls, table = chop_window(1160.3, (0.01, -0.01))
    act_period = falls[1] - falls[0]
    before = np.ceil(replay.phase_at(table, falls[0] - act_period * np.array([2, 1, 0])))
    pairs = replay.chop_pairs(int(np.min(np.diff(before))), 32)
    capture = np.ceil(replay.phase_at(table, falls)).astype(int)
    periods = np.arange(capture[0], capture[-1]) + 0.5
    state1 = replay.freq_at(table, replay.time_of_phase(table, periods)) < 20e6
    assert pairs == 17
    assert np.all(np.add.reduceat(state1, capture[:-1] - capture[0]) == pairs * 32)
    for offset in (-1, 0, 1):
        assert not np.any(state1[capture[1:-1] - capture[0] + offset])


# ----------------------------------------------------------------------------
# Restart at a multiple of 2 M
# ----------------------------------------------------------------------------

def late_restart_state1(edges, chop_edges):
    """State-1 edges between two restarts when chop toggles every M edges with no hold."""
    return sum(min(edges, (run + 1) * chop_edges) - run * chop_edges
               for run in range(1, -(-edges // chop_edges), 2))


def late_restart_act(f0, half_edges, chop_edges, factors):
    """act_clk frequency at which halves hold half_edges with no hold before the boundary."""
    lengths = (int(half_edges), int(half_edges) + 1)
    state1 = np.mean([late_restart_state1(n, chop_edges) for n in lengths])
    return f0 / (state1 / (1 + factors[1]) + (half_edges - state1) / (1 + factors[0]))


@pytest.mark.parametrize("extra", [0, 1, 2])
def test_restart_with_hold_leaves_no_offset(extra):
    f0, chop = 19.53e6, (32, (0.01, -0.01))
    half = 64 * 18 + extra + 0.5
    assert figures.still_count(f0, figures.act_for_half(f0, half, chop), chop) == 0


@pytest.mark.parametrize("extra", [0, 1])
def test_restart_without_hold_leaves_two_e(monkeypatch, extra):
    """Finding 22's rule, built here only: chop toggles every M edges up to the next boundary.

    The halves alternate between 2 M k + d and 2 M k + d + 1 edges, so the
    two edges from each capture to its restart run in state 1 after one kind
    of half and not after the other, 2 e a period over 8600 periods.
    """
    f0, e = 19.53e6, 0.01
    chop = (32, (e, -e))
    monkeypatch.setattr(replay, "chop_pairs",
                        lambda edges, chop_edges: edges // (2 * chop_edges) + 1)
    half = 64 * 18 + extra + 0.5
    count = figures.still_count(f0, late_restart_act(f0, half, 32, chop[1]), chop)
    assert abs(count) == pytest.approx(2 * e * figures.RESONANCE * figures.WINDOW, rel=0.1)


# ----------------------------------------------------------------------------
# Unchopped path
# ----------------------------------------------------------------------------

def unchopped(params):
    return {key: value for key, value in params.items() if key != "freq_states"}


def test_no_chop_keeps_the_figures(record):
    """M = 0 and a record without the states' runs give the figures from before chopping."""
    held = dict(record, chop_edges=0)
    corner = figures.corner_figures(held, show=False)
    assert corner == figures.corner_figures(unchopped(record), show=False)
    assert {name: corner[name] for name in ("count_ramp", "odd_ratio_count",
                                            "odd_ratio_quiet_count", "odd_ratio_drift_count")} \
        == {"count_ramp": 2, "odd_ratio_count": -11, "odd_ratio_quiet_count": -56,
            "odd_ratio_drift_count": 0}
    assert not any(name.startswith("chop") for name in corner)

    sine = figures.sine_figures(held, record["channels"], show=False)
    assert sine == figures.sine_figures(unchopped(record), record["channels"], show=False)
    assert sine["count_sine"] == 2782

    steps = system.gauge_steps(system.TIMING)
    assert figures.predict_system(held, system.TIMING, steps) == 38
    assert figures.predict_system(unchopped(record), system.TIMING, steps) == 38
