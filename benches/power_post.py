# ----------------------------------------------------------------------------
# power_post.py
# Supply power of the IP, oscillator and controller together
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_power  # noqa: E402
import measure  # noqa: E402

SETTLE = 0.4e-6
REFERENCE = 0.4
EN_FALL = 0.8e-6
POWER_DOWN = (0.9e-6, 1.0e-6)


def oscillator_power(record, vdd, settle=SETTLE, stop=EN_FALL):
    """Frequency and mean power from vdd and both references over whole periods from settle to stop."""
    for name in ("time", "osc_out", "isupply", "iref", "ith"):
        if name not in record:
            raise ValueError(f"the record holds no {name}")
    time = record["time"]
    edges = measure.crossings(time, record["osc_out"], vdd / 2, "rise")
    edges = edges[(edges >= settle) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"fewer than two whole periods after {settle * 1e6:g} us")
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    supply = measure.average_power(time, record["isupply"], vdd, edges[0], edges[-1])
    references = sum(measure.average_power(time, record[name], REFERENCE, edges[0], edges[-1])
                     for name in ("iref", "ith"))
    return freq, supply, references


def power_down_current(record, window=POWER_DOWN):
    """Mean current from vdd and both references with en low."""
    time = record["time"]
    return sum(measure.average_power(time, record[name], 1.0, *window)
               for name in ("isupply", "iref", "ith"))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        record = measure.read_wrdata(run / "power.txt")
        freq, supply, references = oscillator_power(record, vdd)
        idle = power_down_current(record)
    except (ValueError, OSError) as error:
        sys.exit(f"power: {error}")
    osc_mw = 1e3 * (supply + references)
    print(f"osc_power_down_ua = {idle * 1e6:.4f}")
    print(f"freq_mhz = {freq / 1e6:.4f}")
    print(f"osc_supply_mw = {supply * 1e3:.4f}")
    print(f"osc_reference_uw = {references * 1e6:.4f}")
    print(f"osc_power_mw = {osc_mw:.4f}")
    sys.stdout.flush()

    # controller at this frequency
    try:
        ctrl = ctrl_power.estimate(1e9 / freq, run / "ctrl")
    except (ctrl_power.PowerError, OSError) as error:
        sys.exit(f"power: {error}")
    for name, value in ctrl.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"power_mw = {osc_mw + ctrl['ctrl_power_mw_estimate']:.4f}")


if __name__ == "__main__":
    main()
