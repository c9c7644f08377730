# ----------------------------------------------------------------------------
# plots.py
# Datasheet curves from the system and tdc bench runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import measure  # noqa: E402

SYSTEM_RUN = ROOT / "build/signoff/fesga/spec/system/tt"
TDC_RUN = ROOT / "build/signoff/fesga/spec/tdc/tt"
VDD = 1.8


def system_curve(run, target):
    data = measure.drop_repeated_times(measure.read_wrdata(Path(run) / "cosim.dat"))
    t = data["time"]
    edges = measure.crossings(t, data["v(osc_out)"], VDD / 2, "rise")
    valid = measure.crossings(t, data["v(a_valid)"], VDD / 2, "rise")
    counts = [measure.decode_count(cosim.word(data, "a_result", moment + 5e-9, 16, VDD))
              for moment in valid]

    figure, upper = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    upper.plot(edges[1:] * 1e6, 1e-6 / np.diff(edges), lw=0.6, color="tab:blue")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("osc_out frequency (MHz)", color="tab:blue")
    lower = upper.twinx()
    lower.step(valid * 1e6, counts, where="post", color="tab:red")
    lower.set_ylabel("result (counts)", color="tab:red")
    upper.set_title("System bench at tt, +-10 % gauge steps (extracted core)")
    figure.tight_layout()
    figure.savefig(target)


def tdc_curve(run, target):
    import tdc

    data = measure.drop_repeated_times(measure.read_wrdata(Path(run) / "cosim.dat"))
    t = data["time"]
    edges = measure.crossings(t, data["v(osc_out)"], VDD / 2, "rise")
    sync_fall = measure.crossings(t, data["v(a_tdc_sync)"], VDD / 2, "fall")
    period = np.median(np.diff(edges[edges > tdc.ENABLE_RISE]))

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for channel in range(3):
        boundary = [(code, ramp) for kind, code, ramp in tdc.conversions(data, VDD, channel)
                    if kind == "boundary"]
        codes = np.array([code for code, _ in boundary])
        starts = np.array([ramp for _, ramp in boundary])
        stops = sync_fall[np.searchsorted(sync_fall, starts)]
        phase = (measure.last_before(edges, stops) - starts) / period
        axis.plot(phase, codes, "o", ms=4, label=f"channel {channel}")
    axis.set_xlabel("act_clk fall to capturing osc_out edge (periods)")
    axis.set_ylabel("code")
    axis.set_title("Interpolator transfer at tt (extracted core)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    runs = sys.argv[1:] or [SYSTEM_RUN, TDC_RUN]
    if len(runs) != 2:
        raise SystemExit("usage: plots.py [SYSTEM_RUN TDC_RUN]")
    system_curve(runs[0], ROOT / "doc/system_tt.png")
    tdc_curve(runs[1], ROOT / "doc/tdc_tt.png")
