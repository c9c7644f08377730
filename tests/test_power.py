# ----------------------------------------------------------------------------
# test_power.py
# Known-answer tests of the power bench's measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_power  # noqa: E402
import power_post  # noqa: E402


def oscillator_record(frequency=20e6, early=1e-3, late=0.8e-3, reference=1e-6, length=1.0e-6):
    """A square osc_out with a supply current that steps down at 0.3 us, stopped by en at 0.8 us."""
    t = np.linspace(0, length, round(length / 0.05e-9) + 1)
    clock = np.where(((t * frequency) % 1 < 0.5) & (t < 0.8e-6), 1.8, 0.0)
    supply = np.where(t < 0.3e-6, early, np.where(t < 0.8e-6, late, 1e-6))
    return {"time": t, "osc_out": clock, "isupply": supply,
            "iref": np.full_like(t, reference), "ith": np.full_like(t, 2 * reference)}


# ---------------------------------------------------------------- oscillator
def test_oscillator_power_of_a_known_current():
    freq, supply, references = power_post.oscillator_power(oscillator_record(), 1.8)
    assert freq == pytest.approx(20e6, rel=1e-3)
    assert supply == pytest.approx(1.8 * 0.8e-3, rel=1e-4)
    assert references == pytest.approx(0.4 * 3e-6, rel=1e-4)


def test_oscillator_power_leaves_out_the_settling_part():
    """The higher current before 0.3 us lies before the settle time and does not count."""
    _, supply, _ = power_post.oscillator_power(oscillator_record(early=5e-3), 1.8)
    assert supply == pytest.approx(1.8 * 0.8e-3, rel=1e-4)
    _, unsettled, _ = power_post.oscillator_power(oscillator_record(early=5e-3), 1.8, settle=0.0)
    assert unsettled > 1.5 * supply


def test_power_down_current_after_en_falls():
    """1 uA of supply and 3 uA of reference current flow once en is low."""
    assert power_post.power_down_current(oscillator_record()) == pytest.approx(4e-6, rel=1e-6)


def test_oscillator_power_refuses_missing_columns_and_short_records():
    record = oscillator_record()
    del record["ith"]
    with pytest.raises(ValueError, match="ith"):
        power_post.oscillator_power(record, 1.8)
    with pytest.raises(ValueError, match="whole periods"):
        power_post.oscillator_power(oscillator_record(frequency=2e6), 1.8)


# ---------------------------------------------------------------- controller
POWER_LOG = """
Group                    Internal    Switching      Leakage        Total
total_internal_w = 3.9e-05
total_switching_w = 2.4e-05
total_leakage_w = 2.0e-08
total_power_w = 6.4e-05
sequential_internal_w = 2.5e-05
sequential_switching_w = 1.6e-06
sequential_leakage_w = 7.2e-09
sequential_power_w = 2.6e-05
combinational_internal_w = 6.0e-06
combinational_switching_w = 5.2e-06
combinational_leakage_w = 1.2e-08
combinational_power_w = 1.1e-05
clock_internal_w = 9.2e-06
clock_switching_w = 1.7e-05
clock_leakage_w = 7.1e-10
clock_power_w = 2.7e-05
instances = 5657
clock_gates = 7
"""


def test_power_figures_read_every_group():
    found = ctrl_power.power_figures(POWER_LOG)
    assert found["total_power_w"] == pytest.approx(6.4e-5)
    assert found["clock_power_w"] == pytest.approx(2.7e-5)
    assert found["clock_gates"] == 7


def test_power_figures_refuse_groups_that_miss_the_total():
    with pytest.raises(ctrl_power.PowerError, match="add up"):
        ctrl_power.power_figures(POWER_LOG.replace("total_power_w = 6.4e-05", "total_power_w = 1.28e-04"))


def test_power_figures_refuse_missing_twice_printed_and_garbled_lines():
    with pytest.raises(ctrl_power.PowerError, match="not printed: clock_power_w"):
        ctrl_power.power_figures(POWER_LOG.replace("clock_power_w = 2.7e-05\n", ""))
    with pytest.raises(ctrl_power.PowerError, match="twice"):
        ctrl_power.power_figures(POWER_LOG + "clock_gates = 7\n")
    with pytest.raises(ctrl_power.PowerError, match="not printed: total_power_w"):
        ctrl_power.power_figures(POWER_LOG.replace("total_power_w = 6.4e-05", "total_power_w = nan?"))


def test_record_figures_hold_the_clocks_of_the_record():
    text = "record_ns = 1000.0\nrecord_clocks = 20\nverdict = PASS\n"
    assert ctrl_power.record_figures(text, 50.0)["record_clocks"] == 20
    # a clock at twice or half the period asked for
    with pytest.raises(ctrl_power.PowerError, match="clocks recorded"):
        ctrl_power.record_figures(text, 100.0)
    with pytest.raises(ctrl_power.PowerError, match="clocks recorded"):
        ctrl_power.record_figures(text, 25.0)


def test_record_figures_refuse_a_failed_or_doubled_verdict():
    with pytest.raises(ctrl_power.PowerError, match="failed"):
        ctrl_power.record_figures("record_ns = 1000.0\nrecord_clocks = 20\nverdict = FAIL\n", 50.0)
    with pytest.raises(ctrl_power.PowerError, match="2 verdicts"):
        ctrl_power.record_figures("verdict = PASS\nverdict = PASS\n", 50.0)
    with pytest.raises(ctrl_power.PowerError, match="0 verdicts"):
        ctrl_power.record_figures("record_ns = 1000.0\nrecord_clocks = 20\n", 50.0)


def test_estimate_refuses_a_clock_outside_the_oscillator_range(tmp_path):
    with pytest.raises(ctrl_power.PowerError, match="outside"):
        ctrl_power.estimate(5.0, tmp_path)
    with pytest.raises(ctrl_power.PowerError, match="outside"):
        ctrl_power.estimate(500.0, tmp_path)
