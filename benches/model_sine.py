# ----------------------------------------------------------------------------
# model_sine.py
# Model sensitivity of one corner from its own block runs
# ----------------------------------------------------------------------------

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import blocks
import cosim
import figures
import oscillator

ROOT = Path(__file__).resolve().parent.parent
TRANSFER = ROOT / "model/tdc_transfer_tt.json"


def corner_params(env):
    """Oscillator in both chop states at 3.96 to 4.04 kOhm and the noise deck, at the corner."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    params = {"corner": os.environ["SIGNOFF_CORNER"], "temp": temp, "vdd": float(env["SIGNOFF_VDD"]),
              "gauge_tc": blocks.gauge_tc(env["SIGNOFF_HEADER"], temp), "freq": [],
              "freq_states": [], "chop_edges": figures.CHOP_EDGES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise = pool.submit(blocks.noise, env)
        for found in pool.map(lambda rgauge: blocks.freq_states(env, rgauge, temp), oscillator.LOCAL):
            params["freq"].append([found["rgauge"], temp, found["mean"]])
            params["freq_states"].append([found["rgauge"], temp, found["state0"], found["state1"]])
        params["jitter_s"], params["y_8k6"] = noise.result()
    return params


def main():
    env = cosim.environment()
    params = corner_params(env)
    (Path(env["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    print(f"jitter_ps_estimate = {params['jitter_s'] * 1e12:.3f}")

    transfer = json.loads(TRANSFER.read_text())
    print(f"interpolator transfer of {transfer['source']}")
    figures.sine_figures(params, transfer["channels"], seed=1)


if __name__ == "__main__":
    main()
