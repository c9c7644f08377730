# ----------------------------------------------------------------------------
# tdc.py
# Interpolator transfer over a swept act_clk phase
# ----------------------------------------------------------------------------

import numpy as np

import cosim
import measure

# act_clk slightly off 2 MHz walks the boundary through the oscillator
# period, so the conversions of one window cover the whole transfer.
ACT_PERIOD = 503e-9
ENABLE_RISE = 1.1e-6
BOUNDARIES = 24
MIN_PHASE_SPAN = 0.3
STOP = ENABLE_RISE + 4e-6 + BOUNDARIES * ACT_PERIOD
TIMING = cosim.Timing(stop=STOP, enable_rise=ENABLE_RISE, enable_fall=STOP,
                      act_period=ACT_PERIOD)


def conversions(data, vdd, channel):
    """Code, kind and ramp interval of every conversion of one channel.

    A conversion ends where the controller clears the channel again. Its ramp
    was a calibration ramp if tdc_cal pulsed while the channel was armed, a
    boundary ramp if act_clk fell while it was armed in measurement mode, and
    no ramp otherwise.
    """
    t = data["time"]
    level = vdd / 2
    clear_rise = measure.crossings(t, data[f"v(a_tdc_clr{channel})"], level, "rise")
    clear_fall = measure.crossings(t, data[f"v(a_tdc_clr{channel})"], level, "fall")
    act_fall = measure.crossings(t, data["v(act_clk)"], level, "fall")
    cal_rise = measure.crossings(t, data["v(a_tdc_cal)"], level, "rise")
    armed = data[f"v(a_tdc_arm{channel})"] > level
    meas = data["v(a_tdc_meas)"] > level

    def at(mask, moment):
        return bool(mask[min(np.searchsorted(t, moment), t.size - 1)])

    found = []
    for start in clear_fall:
        later = clear_rise[clear_rise > start]
        if later.size == 0:
            break
        end = later[0]
        # The last trial bit is still set when the clear begins, so bit 0 is
        # the comparator's decision at that edge.
        bits = cosim.word(data, f"a_tdc_d{channel}_", end - 1e-9, 8, vdd)
        decision = measure.logic_levels([data[f"v(dec{channel})"][
            min(np.searchsorted(t, end - 1e-9), t.size - 1)]], vdd)[0]
        code = sum(bit << j for j, bit in enumerate(bits[1:], start=1)) + decision
        kind, ramp = "zero", None
        for moment in cal_rise[(cal_rise > start) & (cal_rise < end)]:
            if at(armed, moment + 1e-9):
                kind = "cal"
        for moment in act_fall[(act_fall > start) & (act_fall < end)]:
            if at(armed, moment) and at(meas, moment):
                kind, ramp = "boundary", moment
        found.append((kind, code, ramp))
    return found


SAVED = (["osc_out", "act_clk", "a_tdc_sync", "a_tdc_cal", "a_tdc_meas"]
         + [f"a_tdc_arm{c}" for c in range(3)] + [f"a_tdc_clr{c}" for c in range(3)]
         + [f"dec{c}" for c in range(3)]
         + [f"a_tdc_d{c}_{j}" for c in range(3) for j in range(8)])


def edges(data, vdd, enable_rise):
    """Oscillator rises, synchroniser falls and the median period after enable."""
    t = data["time"]
    osc_edges = measure.crossings(t, data["v(osc_out)"], vdd / 2, "rise")
    sync_fall = measure.crossings(t, data["v(a_tdc_sync)"], vdd / 2, "fall")
    period = np.median(np.diff(osc_edges[osc_edges > enable_rise]))
    return osc_edges, sync_fall, period


def channel_transfer(data, vdd, channel, osc_edges, sync_fall, period):
    """Fitted gain, offset and residual of one channel against the measured phase."""
    found = conversions(data, vdd, channel)
    zero = [code for kind, code, _ in found if kind == "zero"]
    cal = [code for kind, code, _ in found if kind == "cal"]
    boundary = [(code, ramp) for kind, code, ramp in found if kind == "boundary"]
    if not zero or not cal or len(boundary) < 3:
        raise SystemExit(f"tdc: channel {channel} has {len(zero)} zero, {len(cal)} "
                         f"calibration and {len(boundary)} boundary conversions")
    codes = np.array([code for code, _ in boundary], dtype=float)
    starts = np.array([ramp for _, ramp in boundary])
    stops = sync_fall[np.searchsorted(sync_fall, starts)]
    phase = (measure.last_before(osc_edges, stops) - starts) / period
    # An act_clk period near a whole number of oscillator periods leaves
    # the boundary standing, and the fit then reads noise as gain.
    if np.ptp(phase) < MIN_PHASE_SPAN:
        raise SystemExit(f"tdc: channel {channel} phases span only {np.ptp(phase):.3f} "
                         f"of a period, {MIN_PHASE_SPAN} needed")
    gain, offset, residual = measure.transfer_fit(phase, codes)
    calibrated = cal[0] - zero[0]
    return {"codes_per_period": gain,
            "offset_periods": (offset - zero[0]) / gain,
            "zero_code": zero[0],
            "calibrated_codes": calibrated,
            "residual_codes": float(np.max(np.abs(residual))),
            "gain_error_pct": 100 * (calibrated / gain - 1),
            "phases": phase.tolist(),
            "codes": codes.tolist()}


def main():
    env = cosim.environment()
    vdd = float(env["SIGNOFF_VDD"])
    data = cosim.simulate(env, cosim.deck(env, TIMING, [(0.0, 0.0)], SAVED))
    osc_edges, sync_fall, period = edges(data, vdd, ENABLE_RISE)

    channels = []
    for channel in range(3):
        fit = channel_transfer(data, vdd, channel, osc_edges, sync_fall, period)
        channels.append(fit)
        print(f"channel{channel}_codes_per_period = {fit['codes_per_period']:.2f}")
        print(f"channel{channel}_calibrated_codes = {fit['calibrated_codes']}")
        print(f"channel{channel}_zero_code = {fit['zero_code']}")
        print(f"channel{channel}_offset_periods = {fit['offset_periods']:.4f}")

    errors = [fit["gain_error_pct"] for fit in channels]
    offsets = [fit["offset_periods"] for fit in channels]
    worst = int(np.argmax(np.abs(errors)))
    print(f"oscillator_period_ns = {period * 1e9:.3f}")
    print(f"tdc_gain_error_pct = {errors[worst]:.3f}")
    print(f"tdc_residual_codes = {max(fit['residual_codes'] for fit in channels):.3f}")
    print(f"tdc_offset_periods = {np.mean(offsets):.4f}")
    print(f"tdc_channel_offset_spread_periods = {np.ptp(offsets):.4f}")


if __name__ == "__main__":
    main()
