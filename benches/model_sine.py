# ----------------------------------------------------------------------------
# model_sine.py
# Model sensitivity of one corner from its own block runs
# ----------------------------------------------------------------------------

import json
import os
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
    for rgauge in oscillator.LOCAL:
        found = blocks.freq_states(env, rgauge, temp)
        params["freq"].append([rgauge, temp, found["mean"]])
        params["freq_states"].append([rgauge, temp, found["state0"], found["state1"]])
    params["jitter_s"], params["y_8k6"] = blocks.noise(env)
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
