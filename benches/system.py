# ----------------------------------------------------------------------------
# system.py
# Whole-circuit bench with +-10 % gauge steps
# ----------------------------------------------------------------------------

import json
import os
import sys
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
# calibration ends by 4.1 us at 17.5 MHz, so the window opens on the fall at
# 4.5 us at every corner. A result is latched about 25 clocks after its
# closing boundary (1.29 us at tt, 1.45 us at 17.5 MHz), and enable falls
# only after the 20th.
ACT_PERIOD = 500e-9
ACT_FIRST_RISE = 250e-9
RESET_RELEASE = ACT_FIRST_RISE + ACT_PERIOD + ACT_PERIOD / 8
ENABLE_RISE = RESET_RELEASE + 50e-9
WINDOW_OPEN = 4.5e-6
LAST_RESULT = WINDOW_OPEN + 2 * PERIODS * ACT_PERIOD + 1.6e-6
STOP = LAST_RESULT + 0.4e-6
TIMING = cosim.Timing(stop=STOP, enable_rise=ENABLE_RISE, enable_fall=LAST_RESULT + 0.1e-6,
                      act_period=ACT_PERIOD, act_first_rise=ACT_FIRST_RISE,
                      reset_release=RESET_RELEASE)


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


def model_error(params, count):
    """Print the model's error against the count, or say on stderr why not.

    The count rows are judged whatever the model does, so a missing or
    failing model leaves model_error_pct unprinted and the exit status alone.
    """
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root))
    sys.path.insert(0, str(root / "model"))
    try:
        from figures import predict_system
        predicted = predict_system(params, TIMING, gauge_steps(TIMING))
        error = 100 * (predicted - count) / count
    except Exception as problem:
        print(f"system: no model prediction, {type(problem).__name__}: {problem}", file=sys.stderr)
        return
    print(f"model_count = {predicted:.2f}")
    print(f"model_error_pct = {error:.2f}")


def chop_pairs(t, chop, valid, vdd):
    """Fewest chop rises in a counted half, between the window's first boundary and its last result."""
    rises = measure.crossings(t, chop, vdd / 2, "rise")
    halves = np.arange(WINDOW_OPEN, WINDOW_OPEN + 2 * PERIODS * ACT_PERIOD, ACT_PERIOD)
    counted = halves[halves + ACT_PERIOD <= valid[PERIODS - 1]]
    return min(np.count_nonzero((rises > start) & (rises < start + ACT_PERIOD)) for start in counted)


def main():
    env = cosim.environment()
    vdd = float(env["SIGNOFF_VDD"])
    chop_edges = int(os.environ.get("SIGNOFF_CHOP_EDGES", CHOP_EDGES))
    params = block_params(env, chop_edges)
    # An open or shorted gauge is run by hand with --at rgauge=...
    rgauge = float(os.environ.get("SIGNOFF_RGAUGE", "4000"))
    saved = ["osc_out", "a_chop", "a_valid", "a_done", "a_overflow", "a_osc_dead"] + \
            [f"a_result{k}" for k in range(16)]
    data = cosim.simulate(env, cosim.deck(env, TIMING, gauge_steps(TIMING), saved, rgauge),
                          chop_edges)

    t = data["time"]
    valid = measure.crossings(t, data["v(a_valid)"], vdd / 2, "rise")
    flags = {name: int(data[f"v(a_{name})"].max() > vdd / 2)
             for name in ("done", "overflow", "osc_dead")}
    counts = [measure.decode_count(cosim.word(data, "a_result", moment + 5e-9, 16, vdd))
              for moment in valid]
    print(f"periods_latched = {len(counts)}")
    for index in (0, PERIODS - 1):
        if index < len(counts):
            print(f"result{index + 1}_us = {valid[index] * 1e6:.3f}")
    for name, seen in flags.items():
        print(f"{name}_seen = {seen}")
    if len(counts) < PERIODS:
        raise SystemExit(f"system: {len(counts)} results latched, {PERIODS} needed")
    if valid[PERIODS - 1] > TIMING.enable_fall:
        raise SystemExit("system: the 20th result latched after enable fell")

    pairs = chop_pairs(t, data["v(a_chop)"], valid, vdd)
    print(f"chop_edges = {chop_edges}")
    print(f"chop_pairs_min = {pairs}")
    if chop_edges > 0 and pairs == 0:
        raise SystemExit("system: chop did not toggle in every counted half")

    f0 = measure.frequency(t, data["v(osc_out)"], vdd / 2, settle=0.0)
    print(f"osc_mean_mhz = {f0 / 1e6:.4f}")
    print(f"count = {counts[PERIODS - 1]}")
    model_error(params, counts[PERIODS - 1])


if __name__ == "__main__":
    main()
