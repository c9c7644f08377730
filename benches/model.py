# ----------------------------------------------------------------------------
# model.py
# Block runs of one corner and the model's figures
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import blocks
import cosim
import measure

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = 4000.0
GAUGE_STEP = 0.01
TEMP_STEP = 5.0

# The probe's fractional change over 2 * TEMP_STEP must match the card's
# coefficient this closely, or the runs off the corner temperature did not
# move the devices.
PROBE_TOLERANCE = 0.1

# chop edges of the product, the controller's default
CHOP_EDGES = 32


def freq_points(temp):
    return [(NOMINAL, temp), (NOMINAL * (1 - GAUGE_STEP), temp), (NOMINAL * (1 + GAUGE_STEP), temp),
            (NOMINAL, temp - TEMP_STEP), (NOMINAL, temp + TEMP_STEP)]


def frequency(params, rgauge, temp):
    for point_gauge, point_temp, freq in params["freq"]:
        if point_gauge == rgauge and point_temp == temp:
            return freq
    raise KeyError(f"no frequency at {rgauge:g} Ohm and {temp:g} C")


def print_params(params):
    temp = params["temp"]
    nominal = frequency(params, NOMINAL, temp)
    low = frequency(params, NOMINAL * (1 - GAUGE_STEP), temp)
    high = frequency(params, NOMINAL * (1 + GAUGE_STEP), temp)
    cold = frequency(params, NOMINAL, temp - TEMP_STEP)
    hot = frequency(params, NOMINAL, temp + TEMP_STEP)
    gauges = (NOMINAL * (1 - GAUGE_STEP), NOMINAL * (1 + GAUGE_STEP))
    states = next(row[2:] for row in params["freq_states"] if row[0] == NOMINAL and row[1] == temp)
    rows = [("temp_c",                   f"{temp:g}"),
            ("vdd",                      f"{params['vdd']:g}"),
            ("freq_nominal_mhz",         f"{nominal / 1e6:.5f}"),
            ("freq_state0_mhz",          f"{states[0] / 1e6:.5f}"),
            ("freq_state1_mhz",          f"{states[1] / 1e6:.5f}"),
            ("freq_gauge_low_mhz",       f"{low / 1e6:.5f}"),
            ("freq_gauge_high_mhz",      f"{high / 1e6:.5f}"),
            ("freq_cold_mhz",            f"{cold / 1e6:.5f}"),
            ("freq_hot_mhz",             f"{hot / 1e6:.5f}"),
            ("block_slope",              f"{measure.slope(gauges[0], low, gauges[1], high):.4f}"),
            ("freq_tempco_ppm_per_k",    f"{1e6 * (hot - cold) / (nominal * 2 * TEMP_STEP):.1f}"),
            ("gauge_tc_ppm_per_k",       f"{params['gauge_tc'] * 1e6:.1f}"),
            ("jitter_ps_estimate",       f"{params['jitter_s'] * 1e12:.3f}"),
            ("y_8k6_estimate",           f"{params['y_8k6']:.4e}")]
    for channel, fit in enumerate(params["channels"]):
        rows += [(f"channel{channel}_codes_per_period", f"{fit['codes_per_period']:.2f}"),
                 (f"channel{channel}_offset_periods",   f"{fit['offset_periods']:.4f}"),
                 (f"channel{channel}_zero_code",        f"{fit['zero_code']}"),
                 (f"channel{channel}_calibrated_codes", f"{fit['calibrated_codes']}"),
                 (f"channel{channel}_residual_codes",   f"{fit['residual_codes']:.3f}")]
    # the interpolator's own figures, the worst channel
    errors = [fit["gain_error_pct"] for fit in params["channels"]]
    rows += [("tdc_gain_error_pct",  f"{max(errors, key=abs):.3f}"),
             ("tdc_residual_codes",  f"{max(fit['residual_codes'] for fit in params['channels']):.3f}")]
    for name, value in rows:
        print(f"{name} = {value}")


def corner_params(env):
    temp = float(os.environ["SIGNOFF_TEMP"])
    params = {"corner": os.environ["SIGNOFF_CORNER"], "temp": temp, "vdd": float(env["SIGNOFF_VDD"]),
              "gauge_tc": blocks.gauge_tc(env["SIGNOFF_HEADER"], temp)}

    # oscillator in both chop states, the interpolator sweep beside it once
    # the nominal frequency is known
    params["freq"], params["freq_states"], probes = [], [], {}
    params["chop_edges"] = CHOP_EDGES
    with ThreadPoolExecutor(max_workers=1) as pool:
        for rgauge, point_temp in freq_points(temp):
            found = blocks.freq_states(env, rgauge, point_temp)
            params["freq"].append([rgauge, point_temp, found["mean"]])
            params["freq_states"].append([rgauge, point_temp, found["state0"], found["state1"]])
            probes[point_temp] = found["probe"]
            if len(params["freq"]) == 1:
                sweep = pool.submit(blocks.tdc_channels, env, 1 / frequency(params, NOMINAL, temp))

        # noise, estimates
        params["jitter_s"], params["y_8k6"] = blocks.noise(env)
        timing, period, channels = sweep.result()

    probe_tc = math.log(probes[temp + TEMP_STEP] / probes[temp - TEMP_STEP]) / (2 * TEMP_STEP)
    print(f"probe_tc_ppm_per_k = {probe_tc * 1e6:.1f}")
    if abs(probe_tc / params["gauge_tc"] - 1) > PROBE_TOLERANCE:
        raise SystemExit(f"model: the res_high_po probe moves {probe_tc * 1e6:.1f} ppm/K against "
                         f"{params['gauge_tc'] * 1e6:.1f} ppm/K of the card")

    # interpolator
    print(f"sweep_act_period_ns = {timing.act_period * 1e9:.3f}")
    print(f"sweep_oscillator_period_ns = {period * 1e9:.3f}")
    params["channels"] = [{key: fit[key] for key in ("codes_per_period", "offset_periods", "zero_code",
                                                      "calibrated_codes", "residual_codes",
                                                      "gain_error_pct", "phases", "codes")}
                          for fit in channels]
    return params


def main():
    env = cosim.environment()
    params = corner_params(env)
    (Path(env["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    print_params(params)

    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "model"))
    if importlib.util.find_spec("figures") is None:
        raise SystemExit("model: model/figures.py is missing, so no model figure is printed")
    import figures
    import reference
    reference.chain()
    figures.corner_figures(params, seed=1)


if __name__ == "__main__":
    main()
