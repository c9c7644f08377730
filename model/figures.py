# ----------------------------------------------------------------------------
# figures.py
# Model figures of one corner from its block runs
# ----------------------------------------------------------------------------

import math

import numpy as np

import oscillator
import replay

RESONANCE    = 8.6e3      # Hz
SINE_PEAK    = 0.00023    # peak dR/R of the reference chain
RAMP         = 10.0       # C across the window
WINDOW       = 1.0        # s
GRID         = 64         # phase steps an act_clk period
SYSTEM_STEP  = 0.10
SYSTEM_LATCH = 20
CHOP_EDGES   = 32         # edges a chop state, in the product
CHOP_TEST_E  = 0.01


# ---------------------------------------------------------------- runs
def _channels(params):
    return [replay.channel_from_record(c) for c in params["channels"]]


def chop_factors(params):
    """e of each chop state against the mean, at 4 kOhm and the corner temperature.

    A record without the states' runs gives None, and the model then runs
    the oscillator at the mean frequency throughout.
    """
    if "freq_states" not in params:
        return None
    means = {(rgauge, temp): freq for rgauge, temp, freq in params["freq"]}
    for rgauge, temp, state0, state1 in params["freq_states"]:
        if rgauge == oscillator.NOMINAL and temp == params["temp"]:
            mean = means[(rgauge, temp)]
            return (state0 / mean - 1, state1 / mean - 1)
    raise ValueError(f"no chop states at {oscillator.NOMINAL:g} Ohm and {params['temp']:g} C")


def chop_of(params, chop_edges):
    """Chop edges and state factors of a replay, or None for an unchopped one."""
    factors = chop_factors(params)
    if chop_edges == 0 or factors is None:
        return None
    return chop_edges, factors


def chopped(table, falls, chop):
    if chop is None:
        return table
    return replay.chop_table(table, falls, chop[0], chop[1])


def act_for_half(f0, half_edges, chop):
    """act_clk frequency at which a half holds half_edges oscillator edges.

    With chop, P M of the edges run in state 1 and the rest in state 0.
    """
    if chop is None:
        return f0 / half_edges
    chop_edges, factors = chop
    state1 = replay.chop_pairs(int(half_edges), chop_edges) * chop_edges
    return f0 / (state1 / (1 + factors[1]) + (half_edges - state1) / (1 + factors[0]))


def window_count(params, osc, act_freq, relative, delta_temp, channels, jitter=True, seed=1,
                 window=WINDOW, chop=None):
    """Latched count of one window opening at t = 0 on an act_clk fall.

    relative and delta_temp are functions of time. The window's last result
    closes the up half that ends one window after the opening boundary.
    channels None takes an exact interpolator. chop, as chop_of gives it,
    runs the oscillator through the chop pattern.
    """
    act_period = 1 / act_freq
    results = int(round(window * act_freq / 2))
    falls = act_period * np.arange(2 * results + 2)
    grid = np.linspace(-act_period, falls[-1] + act_period, GRID * (falls.size + 2) + 1)

    def frequency_at(t):
        temp = osc["temp"] + delta_temp(t)
        resistance = oscillator.gauge(oscillator.NOMINAL, params["gauge_tc"], delta_temp(t),
                                      relative(t))
        return oscillator.frequency(osc, resistance, temp)

    table = chopped(replay.phase_from_waveform(grid, frequency_at, phase0=0.25), falls, chop)
    jitter_s = params["jitter_s"] if jitter else 0.0
    return int(replay.replay(table, falls, channels, jitter_s, seed)[-1])


def still_count(f0, act_freq, chop, window=WINDOW):
    """Count of a window at a constant frequency, exact interpolator, no jitter."""
    act_period = 1 / act_freq
    falls = act_period * np.arange(2 * int(round(window * act_freq / 2)) + 2)
    table = replay.phase_from_segments([-act_period], [f0], phase0=0.25)
    return int(replay.replay(chopped(table, falls, chop), falls, None)[-1])


def chop_figures(f0, chop, act_freq):
    """Counts at halves of 2 M k + d + 1/2 edges, d = 0, 1, 2, with e as run and at 1 %.

    k puts the half nearest to the one at act_freq. The captures alternate
    between 2 M k + d and 2 M k + d + 1 edges, where a pattern that does not
    end in state 0 before the boundary leaves about 2 e a period.
    """
    chop_edges, factors = chop
    pair = 2 * chop_edges
    base = pair * round(f0 / act_freq / pair)
    found = {"chop_e_pct": 50 * (factors[0] - factors[1]),
             "chop_edges": chop_edges,
             "chop_pairs": replay.chop_pairs(int(f0 / act_freq), chop_edges),
             "chop_multiple_edges": base}
    for name, case in (("chop_multiple_count", chop),
                       ("chop_multiple_count_e1pct", (chop_edges, (CHOP_TEST_E, -CHOP_TEST_E)))):
        for extra in range(3):
            act = act_for_half(f0, base + extra + 0.5, case)
            found[f"{name}_{extra}"] = still_count(f0, act, case)
    return found


def still(t):
    return np.zeros_like(t)


def show_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def sine_figures(params, transfer=None, seed=1, show=True):
    """Sensitivity of one corner, from the model, with an exact interpolator.

    The oscillator runs only at the corner temperature, which the window
    keeps, and follows the product's chop pattern. transfer, a list of
    measured channel records, gives the count that the interpolator's
    measured transfer would read instead.
    """
    osc = oscillator.fit(params["freq"], params["temp"], with_temp=False)
    f0 = oscillator.frequency(osc, oscillator.NOMINAL, params["temp"])
    slope = oscillator.slope(osc)
    act_freq = 2 * RESONANCE
    chop = chop_of(params, params.get("chop_edges", CHOP_EDGES))

    # The gauge falls in every up half, as in the system bench, so the
    # count is positive.
    def sine(t):
        return -SINE_PEAK * np.sin(math.pi * act_freq * t)

    found = {
        "f0_mhz": f0 / 1e6,
        "slope": slope,
        "count_ideal": 2 / math.pi * slope * f0 * SINE_PEAK * WINDOW,
        "count_sine": window_count(params, osc, act_freq, sine, still, None, seed=seed,
                                   chop=chop),
        "count_noise_rms_estimate": 2 / math.pi * f0 * params["y_8k6"] * math.sqrt(WINDOW),
    }
    if chop is not None:
        found["chop_e_pct"] = 50 * (chop[1][0] - chop[1][1])
    if transfer is not None:
        channels = [replay.channel_from_record(c) for c in transfer]
        found["count_sine_tt_transfer"] = window_count(params, osc, act_freq, sine, still,
                                                       channels, seed=seed, chop=chop)
        found["tdc_transfer_move_counts"] = found["count_sine_tt_transfer"] - found["count_sine"]
    if show:
        show_figures(found)
    return found


def corner_figures(params, seed=1, show=True):
    """Offset, noise and odd-ratio figures of one corner, from the model.

    The oscillator follows the product's chop pattern, and the odd ratio is
    that of the chopped oscillator.
    """
    osc = oscillator.fit(params["freq"], params["temp"])
    f0 = oscillator.frequency(osc, oscillator.NOMINAL, params["temp"])
    act_freq = 2 * RESONANCE
    channels = _channels(params)
    chop = chop_of(params, params.get("chop_edges", CHOP_EDGES))

    def ramp(t):
        return RAMP * (t / WINDOW - 0.5)

    odd = 2 * math.floor(f0 / RESONANCE / 2) + 1
    odd_act = act_for_half(f0, odd / 2, chop)

    found = {
        "f0_mhz": f0 / 1e6,
        "count_ramp": window_count(params, osc, act_freq, still, ramp, channels, seed=seed,
                                   chop=chop),
        "count_noise_rms_estimate": 2 / math.pi * f0 * params["y_8k6"] * math.sqrt(WINDOW),
        "odd_ratio": odd,
        "odd_ratio_count": window_count(params, osc, odd_act, still, still, channels, seed=seed,
                                        chop=chop),
        "odd_ratio_quiet_count": window_count(params, osc, odd_act, still, still, channels,
                                              jitter=False, chop=chop),
        "odd_ratio_drift_count": window_count(params, osc, odd_act, still, ramp, channels,
                                              seed=seed, chop=chop),
    }
    if chop is not None:
        found.update(chop_figures(f0, chop, act_freq))
    if show:
        show_figures(found)
    return found


# ---------------------------------------------------------------- system bench
def system_table(params, timing, gauge_points):
    """Oscillator phase of the system bench, from the model.

    The oscillator is fitted to the runs at 3.6, 4.0 and 4.4 kOhm, since the
    bench steps the gauge by 10 %. The gauge follows the bench's own
    piecewise linear dR/R at the corner temperature.
    """
    osc = oscillator.fit(params["freq"], params["temp"], oscillator.WIDE, with_temp=False)
    points = np.asarray(gauge_points, dtype=float)
    stop = timing.stop

    breaks = points[:, 0][(points[:, 0] > 0) & (points[:, 0] < stop)]
    grid = np.unique(np.concatenate([np.linspace(0.0, stop, int(stop / 5e-9) + 1), breaks]))

    def frequency_at(t):
        relative = np.interp(t, points[:, 0], points[:, 1])
        return oscillator.frequency(osc, oscillator.NOMINAL * (1 + relative), params["temp"])

    return replay.phase_from_waveform(grid, frequency_at, phase0=0.25)


def predict_system(params, timing, gauge_points, seed=1, detail=False, latch=SYSTEM_LATCH):
    """Count that the system bench latches as its last result, the 20th, from the model.

    A record without channels or jitter, as the system bench writes it,
    takes an exact interpolator and no jitter. The chop pattern is that of
    the bench's own M, and a record without one is replayed unchopped.
    """
    mean = system_table(params, timing, gauge_points)
    chop = chop_of(params, params.get("chop_edges", 0))
    idle = mean if chop is None else replay.idle_table(mean, chop[1])
    start = replay.window_start(idle, timing.act_period, timing.act_first_rise,
                                timing.reset_release, timing.enable_rise)
    falls = start + timing.act_period * np.arange(2 * latch + 2)
    table = chopped(mean, falls, chop)
    channels = _channels(params) if "channels" in params else None
    results = replay.replay(table, falls, channels, params.get("jitter_s", 0.0), seed)
    if detail:
        return {"count": int(results[latch - 1]), "results": results,
                "table": table, "mean_table": mean, "chop": chop, "start": start}
    return int(results[latch - 1])


def system_closed_form(params):
    osc = oscillator.fit(params["freq"], params["temp"], oscillator.WIDE, with_temp=False)
    f0 = oscillator.frequency(osc, oscillator.NOMINAL, params["temp"])
    return SYSTEM_LATCH * 0.5e-6 * f0 * 2 * SYSTEM_STEP * oscillator.slope(osc)
