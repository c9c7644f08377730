# ----------------------------------------------------------------------------
# replay.py
# Numpy replay of fesga_ctrl and its interpolator
# ----------------------------------------------------------------------------

import numpy as np

FRACTION      = 10        # fractional bits of a phase
RECIP_SHIFT   = 20
HALF_WIDTH    = 14
PHASE_HIGH    = 2 ** (FRACTION + 1) - 1
PHASE_LOW     = -(2 ** (FRACTION + 1))
GAIN_MINIMUM  = 64
CODE_MAX      = 255
RESULT_HIGH   = 32767
RESULT_LOW    = -32768

# Clocks from the edge that acts on enable_rise to the first edge at which
# ARM_WAIT looks at act_clk: clear, zero conversions, three one-period ramps,
# the last conversion and the divider (rtl/fesga_ctrl.sv).
CALIBRATION_CLOCKS = 55


# ---------------------------------------------------------------- phase
def phase_from_segments(starts, freqs, phase0=0.0):
    """Oscillator phase at segment starts for a piecewise constant frequency.

    Rising edges of the oscillator lie at whole phases.
    """
    starts = np.asarray(starts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    phase = np.empty_like(starts)
    phase[0] = phase0
    phase[1:] = phase0 + np.cumsum(freqs[:-1] * np.diff(starts))
    return {"time": starts, "phase": phase, "freq": freqs}


def phase_from_waveform(grid, frequency_at, phase0=0.0):
    """Phase by Simpson's rule over each step of a grid, for a continuous f(t).

    Every break of the waveforms must be a grid point. Between points the
    frequency is taken linear in time, which the grid must make fine enough.
    """
    grid = np.asarray(grid, dtype=float)
    ends = frequency_at(grid)
    middles = frequency_at(0.5 * (grid[:-1] + grid[1:]))
    steps = np.diff(grid) * (ends[:-1] + 4 * middles + ends[1:]) / 6
    phase = np.concatenate([[phase0], phase0 + np.cumsum(steps)])
    slopes = np.diff(phase) / np.diff(grid)
    return {"time": grid, "phase": phase, "freq": np.append(slopes, slopes[-1])}


def phase_at(table, moments):
    index = np.clip(np.searchsorted(table["time"], moments, side="right") - 1,
                    0, table["time"].size - 1)
    return table["phase"][index] + table["freq"][index] * (moments - table["time"][index])


def freq_at(table, moments):
    index = np.clip(np.searchsorted(table["time"], moments, side="right") - 1,
                    0, table["time"].size - 1)
    return table["freq"][index]


def time_of_phase(table, phase):
    index = np.clip(np.searchsorted(table["phase"], phase, side="right") - 1,
                    0, table["phase"].size - 1)
    return table["time"][index] + (phase - table["phase"][index]) / table["freq"][index]


def jitter_phase(boundary_phase, boundary_freq, jitter_s, seed):
    """Phase lost to white period jitter up to each boundary.

    The period errors are independent Gaussians, so the sum over the n
    periods between two boundaries is drawn as one Gaussian of rms
    jitter_s sqrt(n). That keeps a 1 s window to one draw a boundary.
    """
    if jitter_s == 0:
        return np.zeros_like(boundary_phase)
    periods = np.diff(boundary_phase, prepend=boundary_phase[0])
    draws = np.random.default_rng(seed).standard_normal(boundary_phase.size)
    delay = np.cumsum(jitter_s * np.sqrt(np.abs(periods)) * draws)
    return delay * boundary_freq


# ---------------------------------------------------------------- interpolator
def sar(value):
    """8-bit code of the SAR: the largest code below the held value."""
    return np.clip(np.ceil(value) - 1, 0, CODE_MAX).astype(np.int64)


def channel_from_record(record):
    """Channel of a tdc sweep record.

    The fit runs through the codes, which the SAR truncates, so the held
    value sits half a code above the fitted line.
    """
    gain = record["codes_per_period"]
    zero = int(record["zero_code"])
    return {"gain": gain,
            "pedestal": zero + gain * record["offset_periods"] + 0.5,
            "stop_delay": 0.0,
            "zero_code": zero,
            "cal_code": zero + int(record["calibrated_codes"])}


def channel_from_pedestal(gain, pedestal, stop_delay):
    """Channel of the behavioural interpolator, calibrated on an exact period."""
    return {"gain": gain, "pedestal": pedestal, "stop_delay": stop_delay,
            "zero_code": int(sar(pedestal)), "cal_code": int(sar(pedestal + gain))}


def reciprocal(channel):
    """2^20 / G as the controller's restoring divider gives it."""
    gain = max(channel["cal_code"] - channel["zero_code"], GAIN_MINIMUM)
    return (2 ** RECIP_SHIFT + gain // 2) // gain


# ---------------------------------------------------------------- chop
def chop_pairs(edges, chop_edges):
    """Chop pairs that the controller fits in a half of the given edges."""
    if chop_edges == 0:
        return 0
    return max(0, (edges - (edges >> 5) - 4) // (2 * chop_edges))


class _Pattern:
    """Oscillator phase against mean phase over one chop pattern from its restart.

    The pattern starts in state 0 and toggles every M edges for 2P toggles,
    then holds state 0. Knots lie at whole phases of the oscillator, since
    chop moves only on its rising edges. Every half of a window runs the
    same pattern, so one is shared and placed by its restart point.
    """

    def __init__(self, pairs, chop_edges, ratio):
        self.state = np.arange(2 * pairs + 1) % 2
        self.ratio = ratio[self.state]
        self.phase_steps = chop_edges * np.arange(2 * pairs + 1, dtype=float)
        self.mean_steps = np.concatenate([[0.0], np.cumsum(chop_edges / self.ratio[:-1])])

    def forward(self, restart, mean):
        offset = mean - restart[0]
        knot = max(np.searchsorted(self.mean_steps, offset, side="right") - 1, 0)
        offset -= self.mean_steps[knot]
        return restart[1] + self.phase_steps[knot] + self.ratio[knot] * offset

    def inverse(self, restart, phase):
        offset = phase - restart[1]
        knot = max(np.searchsorted(self.phase_steps, offset, side="right") - 1, 0)
        offset -= self.phase_steps[knot]
        return restart[0] + self.mean_steps[knot] + offset / self.ratio[knot]


def idle_table(table, factors):
    """Phase table of an oscillator held in chop state 0 from the table's start."""
    ratio = 1.0 + factors[0]
    start = table["phase"][0]
    return {"time": table["time"], "phase": start + ratio * (table["phase"] - start),
            "freq": ratio * table["freq"]}


def chop_table(table, falls, chop_edges, factors):
    """Phase table of an oscillator that follows the chop pattern of a window.

    table holds the phase at the mean frequency of both states, whose ratio
    to state s is 1 + factors[s]. falls holds every act_clk fall from the
    window's first boundary on, spaced evenly, and chop stays 0 before the
    first and after the last. The pattern is anchored on the captures
    without jitter. Jitter moves a capture by an edge at most, which shifts
    the pattern but leaves each half's edges in state 1 unchanged.
    """
    falls = np.asarray(falls, dtype=float)
    ratio = 1.0 + np.asarray(factors, dtype=float)
    idle = _Pattern(0, chop_edges, ratio)
    origin = (table["phase"][0], table["phase"][0])

    # pairs from the two halves that end at the first boundary
    act_period = falls[1] - falls[0]
    before = phase_at(table, falls[0] - act_period * np.array([2.0, 1.0, 0.0]))
    capture = np.ceil([idle.forward(origin, mean) for mean in before])
    pattern = _Pattern(chop_pairs(int(min(np.diff(capture))), chop_edges), chop_edges, ratio)

    # restart at every boundary clock, two edges after the capture
    restarts, current = [origin], idle
    for mean in phase_at(table, falls):
        phase = np.ceil(current.forward(restarts[-1], mean)) + 2
        restarts.append((current.inverse(restarts[-1], phase), phase))
        current = pattern
    restarts = np.array(restarts)

    # knots of every pattern up to the next restart
    mean_knots = restarts[1:-1, :1] + pattern.mean_steps
    phase_knots = restarts[1:-1, 1:] + pattern.phase_steps
    kept = phase_knots < restarts[2:, 1:]
    knot_mean = np.concatenate([[origin[0]], mean_knots[kept], [restarts[-1, 0]]])
    knot_phase = np.concatenate([[origin[1]], phase_knots[kept], [restarts[-1, 1]]])
    knot_state = np.concatenate([[0], np.broadcast_to(pattern.state, kept.shape)[kept], [0]])
    knot_ratio = ratio[knot_state]

    # table at the grid and knot times
    later = knot_mean > table["phase"][0]
    moments = np.union1d(table["time"], time_of_phase(table, knot_mean[later]))
    mean = phase_at(table, moments)
    middle = np.append(0.5 * (mean[:-1] + mean[1:]), mean[-1])
    knot = np.clip(np.searchsorted(knot_mean, mean, side="right") - 1, 0, None)
    phase = knot_phase[knot] + knot_ratio[knot] * (mean - knot_mean[knot])
    state = np.clip(np.searchsorted(knot_mean, middle, side="right") - 1, 0, None)
    return {"time": moments, "phase": phase, "freq": freq_at(table, moments) * knot_ratio[state],
            "chop_phase": knot_phase, "chop_state": knot_state}


# ---------------------------------------------------------------- window
def window_start(table, act_period, act_first_rise, reset_release, enable_rise):
    """act_clk fall that opens the window, as the controller's sequencer picks it.

    Edges act two clocks after the clock that first samples them. The
    synchronisers count an edge only after the third clock from reset
    release, and ARM_WAIT waits for two counted falls, since the chop pairs
    are fixed from the two halves that end at the first boundary.
    """
    filled = np.ceil(phase_at(table, np.array([reset_release]))[0]) + 2
    filled_time = time_of_phase(table, filled)
    first = np.ceil((filled_time - act_first_rise) / act_period)
    first_fall = max(np.ceil((filled_time - act_first_rise) / act_period - 0.5), 0)
    enable_edge = np.ceil(phase_at(table, np.array([enable_rise]))[0]) + 2
    ready = max(enable_edge, filled + 1) + CALIBRATION_CLOCKS

    # vf leaves reset low, so every odd rise since release sets it
    rise = first
    while True:
        moment = act_first_rise + rise * act_period
        acted = np.ceil(phase_at(table, np.array([moment]))[0]) + 2
        falls_seen = rise - first_fall
        if acted >= ready and (rise - first) % 2 == 0 and falls_seen >= 2:
            return moment + act_period / 2
        rise += 1


def replay(table, falls, channels, jitter_s=0.0, seed=1, detail=False):
    """Latched results of a window whose first boundary is falls[0].

    falls holds every act_clk fall from the window's opening one on. The
    result m (from 1) is latched at boundary 2m + 1. With channels None the
    interpolator is exact to the controller's 10 fractional bits.
    """
    falls = np.asarray(falls, dtype=float)
    phase = phase_at(table, falls)
    freq = freq_at(table, falls)
    phase = phase - jitter_phase(phase, freq, jitter_s, seed)

    # capture edge and ramp
    capture = np.ceil(phase)
    if channels is None:
        return _count(capture, np.round((capture - phase) * 2 ** FRACTION).astype(np.int64),
                      detail, {"phase": phase})
    channel = np.arange(falls.size) % 3
    gain = np.array([c["gain"] for c in channels])[channel]
    pedestal = np.array([c["pedestal"] for c in channels])[channel]
    stop_delay = np.array([c["stop_delay"] for c in channels])[channel]
    # The stop delay is followed through the table, since a gauge step can
    # land inside it.
    stop = time_of_phase(table, capture + (phase_at(table, falls) - phase)) + stop_delay
    ramp = capture - phase + (phase_at(table, stop) - phase_at(table, stop - stop_delay))
    codes = sar(pedestal + gain * ramp)

    # fixed-point phase
    zero = np.array([c["zero_code"] for c in channels])[channel]
    inverse = np.array([reciprocal(c) for c in channels])[channel]
    fixed = ((codes - zero) * inverse) >> (RECIP_SHIFT - FRACTION)

    return _count(capture, fixed, detail, {"phase": phase, "codes": codes})


def _count(capture, fixed, detail, extra):
    """Weighted sum of the closed halves and the latched results."""
    fixed = np.clip(fixed, PHASE_LOW, PHASE_HIGH)

    # cycles of each closed half
    edges = (capture[1:] - capture[:-1]).astype(np.int64) % (2 ** HALF_WIDTH)
    cycles = (edges << FRACTION) + fixed[:-1] - fixed[1:]

    # weights 1, -2, 2, ..., -2, 1
    weight = np.where(np.arange(cycles.size) % 2 == 0, 2, -2)
    weight[0] = 1
    before = np.concatenate([[0], np.cumsum(weight * cycles)[:-1]])
    closing = (before + cycles)[2::2]
    results = np.clip((closing + (1 << FRACTION)) >> (FRACTION + 1), RESULT_LOW, RESULT_HIGH)

    if not detail:
        return results
    return {"results": results, "fixed": fixed, "cycles": cycles, "capture": capture,
            "unrounded": closing / 2 ** (FRACTION + 1), **extra}
