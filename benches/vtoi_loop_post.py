# ----------------------------------------------------------------------------
# vtoi_loop_post.py
# Phase margin of the V-to-I loop in both chop states
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure  # noqa: E402


def state_loop(state):
    name = f"vtoi_loop_chop{state}.txt"
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], name))
    for column in ("frequency", "tv_re", "tv_im", "ti_re", "ti_im"):
        if column not in record:
            raise ValueError(f"{name} has no column {column}")

    f = record["frequency"]
    tv = record["tv_re"] + 1j * record["tv_im"]
    ti = record["ti_re"] + 1j * record["ti_im"]
    gain = measure.loop_gain(tv, ti)
    return (measure.phase_margin(f, gain),
            measure.unity_gain_frequency(f, gain),
            20 * np.log10(abs(gain[0])))


def main():
    states = [state_loop(state) for state in (0, 1)]
    for state, (pm, ugf, dc_gain) in enumerate(states):
        print(f"pm_chop{state}_deg = {pm:.2f}")
        print(f"ugf_chop{state}_mhz = {ugf / 1e6:.3f}")
        print(f"dc_gain_chop{state}_db = {dc_gain:.1f}")

    # The row takes the worse state.
    print(f"pm_deg = {min(state[0] for state in states):.2f}")
    print(f"ugf_mhz = {min(state[1] for state in states) / 1e6:.3f}")
    print(f"dc_gain_db = {min(state[2] for state in states):.1f}")


if __name__ == "__main__":
    main()
