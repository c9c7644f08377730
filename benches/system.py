# ----------------------------------------------------------------------------
# system.py
# Whole-circuit bench with +-10 % gauge steps
# ----------------------------------------------------------------------------

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks
import cosim
import measure

PERIODS = 20
STEP = 0.10
MODEL_GAUGES = [3600.0, 4000.0, 4400.0]

# Halves of 500 ns hold 8 to 12 edges, so chop toggles every second edge
# for one pair in each. --at chop_edges=0 holds chop at 0.
CHOP_EDGES = 2

# Reset is released while act_clk is high, an eighth of a period after its
# rise, so the next rise comes well after the synchronisers have filled. The
# calibration ends within 3.3 us of enable at 17.5 MHz, and the window opens
# on the first up half after it whose rise follows two act_clk falls, 4.5 us
# at every corner. Result m closes at the window's boundary 2 m + 1 and is
# latched 0.7 to 0.9 us later, and enable falls only after the last.
ACT_PERIOD = 500e-9
ACT_FIRST_RISE = 250e-9
RESET_RELEASE = ACT_FIRST_RISE + ACT_PERIOD + ACT_PERIOD / 8
ENABLE_RISE = RESET_RELEASE + 50e-9
CALIBRATION = 3.3e-6
LATCH = 1.1e-6


def bench_timing(act_period=ACT_PERIOD, periods=PERIODS):
    """Record timing and the window's first boundary for an act_clk period.

    The chop check runs longer halves with --at act_period_ns=..., over fewer
    periods of the same counted time, and the reset and enable times stay
    those of the 500 ns record.
    """
    draft = cosim.Timing(stop=1.0, enable_rise=ENABLE_RISE, enable_fall=1.0,
                         act_period=act_period, act_first_rise=ACT_FIRST_RISE,
                         reset_release=RESET_RELEASE)
    falls = ACT_FIRST_RISE + act_period / 2 + act_period * np.arange(1000)
    falls = falls[falls > RESET_RELEASE + cosim.RELEASE_SETTLE]
    for start in cosim.up_halves(draft):
        rise = start - act_period / 2
        if rise >= ENABLE_RISE + CALIBRATION and np.count_nonzero(falls < rise) >= 2:
            window_open = start
            break
    last_result = window_open + (2 * periods + 1) * act_period + LATCH
    timing = cosim.Timing(stop=last_result + 0.4e-6, enable_rise=ENABLE_RISE,
                          enable_fall=last_result + 0.1e-6, act_period=act_period,
                          act_first_rise=ACT_FIRST_RISE, reset_release=RESET_RELEASE)
    return timing, window_open


TIMING, WINDOW_OPEN = bench_timing()


def gauge_steps(timing):
    """-STEP in every up half and +STEP in every down half, from act_clk."""
    points = [(0.0, STEP)]
    for start in cosim.up_halves(timing):
        points += [(start, STEP), (start + timing.edge, -STEP),
                   (start + timing.act_period, -STEP),
                   (start + timing.act_period + timing.edge, STEP)]
    return points


def block_params(env, chop_edges):
    """The model's record of this corner, from the bench's own block runs."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    params = {"corner": os.environ["SIGNOFF_CORNER"], "temp": temp, "vdd": float(env["SIGNOFF_VDD"]),
              "gauge_tc": blocks.gauge_tc(env["SIGNOFF_HEADER"], temp), "freq": [],
              "freq_states": [], "chop_edges": chop_edges}
    for rgauge in MODEL_GAUGES:
        found = blocks.freq_states(env, rgauge, temp)
        params["freq"].append([rgauge, temp, found["mean"]])
        params["freq_states"].append([rgauge, temp, found["state0"], found["state1"]])
    (Path(env["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    return params


def model_error(params, count, timing, periods):
    """Print the model's error against the count, or say on stderr why not.

    The count rows are judged whatever the model does, so a missing or
    failing model leaves model_error_pct unprinted and the exit status alone.
    """
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root))
    sys.path.insert(0, str(root / "model"))
    try:
        from figures import predict_system
        predicted = predict_system(params, timing, gauge_steps(timing), latch=periods)
        error = 100 * (predicted - count) / count
    except Exception as problem:
        print(f"system: no model prediction, {type(problem).__name__}: {problem}", file=sys.stderr)
        return
    print(f"model_count = {predicted:.2f}")
    print(f"model_error_pct = {error:.2f}")


def chop_pairs(t, chop, vdd, window_open, act_period, periods):
    """Fewest chop rises in a counted half of the window."""
    rises = measure.crossings(t, chop, vdd / 2, "rise")
    halves = window_open + act_period * np.arange(2 * periods)
    return min(np.count_nonzero((rises > start) & (rises < start + act_period)) for start in halves)


def main():
    env = cosim.environment()
    vdd = float(env["SIGNOFF_VDD"])
    chop_edges = int(float(os.environ.get("SIGNOFF_CHOP_EDGES", CHOP_EDGES)))
    act_period = 1e-9 * float(os.environ.get("SIGNOFF_ACT_PERIOD_NS", ACT_PERIOD * 1e9))
    periods = max(1, round(PERIODS * ACT_PERIOD / act_period))
    timing, window_open = bench_timing(act_period, periods)
    # An open or shorted gauge is run by hand with --at rgauge=...
    rgauge = float(os.environ.get("SIGNOFF_RGAUGE", "4000"))
    saved = ["osc_out", "a_chop", "a_valid", "a_done", "a_overflow", "a_osc_dead"] + \
            [f"a_result{k}" for k in range(16)]
    # The model's block runs go beside the whole circuit, which sets the run time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks_run = pool.submit(block_params, env, chop_edges)
        data = cosim.simulate(env, cosim.deck(env, timing, gauge_steps(timing), saved, rgauge),
                              chop_edges)
        params = blocks_run.result()

    t = data["time"]
    valid = measure.crossings(t, data["v(a_valid)"], vdd / 2, "rise")
    flags = {name: int(data[f"v(a_{name})"].max() > vdd / 2)
             for name in ("done", "overflow", "osc_dead")}
    counts = [measure.decode_count(cosim.word(data, "a_result", moment + 5e-9, 16, vdd))
              for moment in valid]
    print(f"periods_latched = {len(counts)}")
    for index in (0, periods - 1):
        if index < len(counts):
            print(f"result{index + 1}_us = {valid[index] * 1e6:.3f}")
    for name, seen in flags.items():
        print(f"{name}_seen = {seen}")
    if len(counts) < periods:
        raise SystemExit(f"system: {len(counts)} results latched, {periods} needed")
    if valid[periods - 1] > timing.enable_fall:
        raise SystemExit("system: the last result latched after enable fell")

    pairs = chop_pairs(t, data["v(a_chop)"], vdd, window_open, act_period, periods)
    print(f"chop_edges = {chop_edges}")
    print(f"chop_pairs_min = {pairs}")
    if chop_edges > 0 and pairs == 0:
        raise SystemExit("system: chop did not toggle in every counted half")

    f0 = measure.frequency(t, data["v(osc_out)"], vdd / 2, settle=0.0)
    print(f"osc_mean_mhz = {f0 / 1e6:.4f}")
    print(f"count = {counts[periods - 1]}")
    model_error(params, counts[periods - 1], timing, periods)


if __name__ == "__main__":
    main()
