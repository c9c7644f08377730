# ----------------------------------------------------------------------------
# test_blocks.py
# Parsers and timing of the model's block runs
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

CARD = ROOT / "tests/cases/res_card_blocks.spice"


# ---------------------------------------------------------------- printed figures
def test_printed_reads_a_figure():
    log = "Circuit: noise\njitter_ps_estimate = 7.7828e+00\ntotal_y_estimate = 2.0412e-07\n"
    assert blocks.printed(log, "jitter_ps_estimate") == pytest.approx(7.7828)
    assert blocks.printed(log, "total_y_estimate") == pytest.approx(2.0412e-7)


def test_printed_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        blocks.printed("total_y_estimate = 2e-07\n", "jitter_ps_estimate")


def test_printed_refuses_a_figure_given_twice():
    with pytest.raises(ValueError):
        blocks.printed("a_estimate = 1\na_estimate = 2\n", "a_estimate")


@pytest.mark.parametrize("value", ["nan", "inf", "garbled"])
def test_printed_refuses_a_garbled_figure(value):
    with pytest.raises(ValueError):
        blocks.printed(f"total_y_estimate = {value}\n", "total_y_estimate")


def test_printed_does_not_take_a_longer_name():
    log = "counts_rms_estimate = 2.5\nrms_estimate = 1.5\n"
    assert blocks.printed(log, "rms_estimate") == 1.5


# ---------------------------------------------------------------- deck edits
def test_replace_once_refuses_zero_or_two_matches():
    assert blocks.replace_once("a rnom=4000 b", "rnom=4000", "rnom=3960") == "a rnom=3960 b"
    with pytest.raises(SystemExit):
        blocks.replace_once("a b", "rnom=4000", "rnom=3960")
    with pytest.raises(SystemExit):
        blocks.replace_once("rnom=4000 rnom=4000", "rnom=4000", "rnom=3960")


def test_freq_text_finds_its_anchors_in_the_freq_deck():
    """The block runs edit benches/freq.sp as it stands."""
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    name = blocks.run_name(3960, 27)
    text = blocks.freq_text(env, 3960, 27, name)
    assert f"wrdata {name}.txt osc_out chop probe" in text
    assert "xgauge g_force g_sense 0 rel gauge rnom=3960" in text
    assert "xprobe probe 0 0 sky130_fd_pr__res_high_po" in text


def test_run_names_differ_in_sign_of_temperature():
    assert blocks.run_name(4000, -35) != blocks.run_name(4000, 35)
    assert "-" not in blocks.run_name(4000, -35)


# ---------------------------------------------------------------- res_high_po card
def test_body_model_takes_the_body_and_skips_comments():
    model = blocks.body_model(CARD.read_text())
    assert model == {"tc1": "tc1body", "tc2": "tc2body", "tnom": "30"}


def test_body_model_of_a_file_without_the_cell_is_none():
    assert blocks.body_model(".subckt other a b\n.ends other\n") is None


def test_body_model_without_a_coefficient_fails():
    text = CARD.read_text().replace("tc2 = {tc2body} ", "")
    with pytest.raises(ValueError):
        blocks.body_model(text)


def test_local_tc_at_and_away_from_tnom():
    assert blocks.local_tc(0.5e-3, 1e-6, 30, 30) == pytest.approx(0.5e-3)
    # (0.5e-3 + 2e-6 * 95) / (1 + 0.5e-3 * 95 + 1e-6 * 95^2)
    assert blocks.local_tc(0.5e-3, 1e-6, 30, 125) == pytest.approx(0.69e-3 / 1.056525)
    assert blocks.local_tc(0.5e-3, 1e-6, 30, -40) == pytest.approx(0.36e-3 / 0.9699)


def write_header(folder, files):
    header = folder / "header.spice"
    header.write_text("* tt\n" + "".join(f".include {path}\n" for path in files) + ".temp 27\n")
    return header


def test_gauge_tc_from_a_header(tmp_path):
    header = write_header(tmp_path, [CARD])
    assert blocks.gauge_tc(header, 30) == pytest.approx(0.5e-3)
    assert blocks.gauge_tc(header, 125) > blocks.gauge_tc(header, -40)


def test_gauge_tc_takes_parameters_from_an_earlier_file(tmp_path):
    params = tmp_path / "params.spice"
    params.write_text(".param tc1body = 0.3e-3\n.param tc2body = 0\n")
    card = tmp_path / "card.spice"
    card.write_text("\n".join(line for line in CARD.read_text().splitlines()
                              if not line.startswith(".param")))
    assert blocks.gauge_tc(write_header(tmp_path, [params, card]), 30) == pytest.approx(0.3e-3)


def test_gauge_tc_without_the_card_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".param tc1body = 0.3e-3\n")
    with pytest.raises(ValueError):
        blocks.gauge_tc(write_header(tmp_path, [other]), 27)


def test_gauge_tc_with_an_unset_parameter_fails(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(CARD.read_text().replace(".param tc1body = 0.5e-3", ""))
    with pytest.raises(ValueError):
        blocks.gauge_tc(write_header(tmp_path, [card]), 27)


def test_gauge_tc_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.gauge_tc(write_header(tmp_path, [tmp_path / "gone.spice"]), 27)


# ---------------------------------------------------------------- interpolator sweep
@pytest.mark.parametrize("period", [1 / 17e6, 51.2e-9, 1 / 23e6, 1 / 24.34e6])
def test_sweep_steps_each_boundary_by_a_fixed_fraction(period):
    timing = blocks.sweep_timing(period)
    advance = timing.act_period / period % 1
    assert advance == pytest.approx(1 / blocks.SWEEP_STEPS)
    assert abs(timing.act_period - blocks.ACT_TARGET) < period


def test_sweep_gives_each_channel_phases_over_the_whole_period():
    period = 51.2e-9
    timing = blocks.sweep_timing(period)
    for channel in range(3):
        boundaries = range(channel, blocks.SWEEP_STEPS, 3)
        phases = sorted(k * timing.act_period / period % 1 for k in boundaries)
        gaps = [b - a for a, b in zip(phases, phases[1:])] + [1 + phases[0] - phases[-1]]
        assert len(phases) == blocks.SWEEP_STEPS // 3
        assert max(gaps) == pytest.approx(3 / blocks.SWEEP_STEPS)


def test_sweep_record_holds_every_boundary():
    timing = blocks.sweep_timing(51.2e-9)
    span = timing.stop - timing.enable_rise - blocks.SWEEP_CALIBRATION
    assert math.floor(span / timing.act_period + 1e-9) == blocks.SWEEP_STEPS
