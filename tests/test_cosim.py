# ----------------------------------------------------------------------------
# test_cosim.py
# Gauge phase rule of the whole-circuit bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402


def timing(release):
    return cosim.Timing(stop=6e-6, enable_rise=release + 50e-9, enable_fall=5e-6,
                        reset_release=release)


def test_release_with_act_clk_high_skips_the_rise_before_it():
    # act_clk rises at 1.25 us and falls at 1.5 us; release at 1.3125 us
    halves = cosim.up_halves(timing(1.3125e-6))
    assert halves[0] == pytest.approx(2.0e-6)
    assert halves[1] - halves[0] == pytest.approx(1.0e-6)


def test_release_with_act_clk_low_takes_the_next_rise():
    # release at 0.80 us with act_clk low, next rise at 1.25 us
    assert cosim.up_halves(timing(0.80e-6))[0] == pytest.approx(1.5e-6)


def test_rise_while_the_synchronisers_fill_is_refused():
    with pytest.raises(SystemExit):
        cosim.up_halves(timing(1.05e-6))


# ---------------------------------------------------------------- shim time reversals

def shim_line(ahead, behind):
    return f"Error: time reversal ({ahead}->{behind}) in Icarus Shim VPI!"


def test_reversals_are_counted_and_removed_from_the_log():
    log = "\n".join(["Note: tran", shim_line("2.96413e-07", "2.964059351e-07"),
                     "Warning: Eta0 is negative", shim_line("5.21839e-07", "5.218369530e-07")])
    steps, rest = cosim.shim_reversals(log)
    assert steps * 1e12 == pytest.approx([7.0649, 2.047], abs=1e-3)
    assert "reversal" not in rest and "Eta0" in rest


def test_a_garbled_reversal_line_fails():
    with pytest.raises(SystemExit):
        cosim.shim_reversals("Error: time reversal (2.9e-07 to 2.8e-07) in Icarus Shim VPI!")


def test_a_log_without_reversals_gives_none():
    steps, rest = cosim.shim_reversals("Note: tran\nDone")
    assert steps.size == 0 and rest == "Note: tran\nDone"
