# ----------------------------------------------------------------------------
# slope_post.py
# Frequency slope of the slope bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

# ---------------------------------------------------------------- both gauges, mean of both chop states
freq = {}
for name, resistance in (("lo", 3960.0), ("hi", 4040.0)):
    record = measure.read_wrdata(run / f"slope_{name}.txt")
    states = measure.state_frequencies(record["time"], record["osc_out"], record["chop"], vdd / 2)
    freq[name] = (resistance, 0.5 * sum(states))

slope = measure.slope(*freq["lo"], *freq["hi"])
print(f"freq_lo_mhz = {freq['lo'][1] / 1e6:.4f}")
print(f"freq_hi_mhz = {freq['hi'][1] / 1e6:.4f}")
print(f"slope = {slope:.4f}")
