# ----------------------------------------------------------------------------
# freq_post.py
# Frequency of the freq bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
record = measure.read_wrdata(run / "freq.txt")
time = record["time"]
clock = record["osc_out"]

# ---------------------------------------------------------------- frequency of each chop state
freq_state0, freq_state1 = measure.state_frequencies(time, clock, record["chop"], vdd / 2)
freq = 0.5 * (freq_state0 + freq_state1)

print(f"freq_mhz = {freq / 1e6:.4f}")
print(f"freq_state0_mhz = {freq_state0 / 1e6:.4f}")
print(f"freq_state1_mhz = {freq_state1 / 1e6:.4f}")
print(f"chop_step_pct = {100 * (freq_state1 - freq_state0) / freq:.4f}")
