# ----------------------------------------------------------------------------
# system.py
# Whole-circuit bench with +-10 % gauge steps
# ----------------------------------------------------------------------------

import os

import cosim
import measure

PERIODS = 20
STEP = 0.10

# Reset is released while act_clk is high, an eighth of a period after its
# rise, so the next rise comes well after the synchronisers have filled.
# After the calibration the first result is latched about 6 us after
# enable (5.9 us at tt, 6.0 us at ss_hot), so this record holds 20 periods
# and the closing conversion at every corner.
ACT_PERIOD = 500e-9
ACT_FIRST_RISE = 250e-9
RESET_RELEASE = ACT_FIRST_RISE + 2 * ACT_PERIOD + ACT_PERIOD / 8
ENABLE_RISE = RESET_RELEASE + 50e-9
STOP = ENABLE_RISE + 5.5e-6 + PERIODS * 1e-6 + 1.5e-6
TIMING = cosim.Timing(stop=STOP, enable_rise=ENABLE_RISE, enable_fall=STOP - 1.2e-6,
                      act_period=ACT_PERIOD, act_first_rise=ACT_FIRST_RISE,
                      reset_release=RESET_RELEASE)


def gauge_steps(timing):
    """-STEP in every up half and +STEP in every down half, from act_clk."""
    points = [(0.0, STEP)]
    for start in cosim.up_halves(timing):
        points += [(start, STEP), (start + timing.edge, -STEP),
                   (start + timing.act_period, -STEP),
                   (start + timing.act_period + timing.edge, STEP)]
    return points


def main():
    env = cosim.environment()
    vdd = float(env["SIGNOFF_VDD"])
    # An open or shorted gauge is run by hand with --at rgauge=...
    rgauge = float(os.environ.get("SIGNOFF_RGAUGE", "4000"))
    saved = ["osc_out", "a_valid", "a_done", "a_overflow", "a_osc_dead"] + \
            [f"a_result{k}" for k in range(16)]
    data = cosim.simulate(env, cosim.deck(env, TIMING, gauge_steps(TIMING), saved, rgauge))

    t = data["time"]
    valid = measure.crossings(t, data["v(a_valid)"], vdd / 2, "rise")
    flags = {name: int(data[f"v(a_{name})"].max() > vdd / 2)
             for name in ("done", "overflow", "osc_dead")}
    counts = [measure.decode_count(cosim.word(data, "a_result", moment + 5e-9, 16, vdd))
              for moment in valid]
    print(f"periods_latched = {len(counts)}")
    for name, seen in flags.items():
        print(f"{name}_seen = {seen}")
    if len(counts) < PERIODS:
        raise SystemExit(f"system: {len(counts)} results latched, {PERIODS} needed")

    f0 = measure.frequency(t, data["v(osc_out)"], vdd / 2, settle=0.0)
    print(f"osc_mean_mhz = {f0 / 1e6:.4f}")
    print(f"count = {counts[PERIODS - 1]}")


if __name__ == "__main__":
    main()
