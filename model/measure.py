# ----------------------------------------------------------------------------
# measure.py
# Waveform measurements of the FESGA benches
# ----------------------------------------------------------------------------

import numpy as np


def _as_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D records of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


# ---------------------------------------------------------------- files
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    return {name: rows[:, k] for k, name in enumerate(names)}


# ---------------------------------------------------------------- edges
def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _as_record(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level):
    edges = crossings(t, v, level, "rise")
    return edges[:-1], np.diff(edges)


def frequency(t, v, level, settle=0.5):
    """Mean frequency over whole periods after the first settle fraction of the record."""
    t, v = _as_record(t, v)
    if not 0 <= settle < 1:
        raise ValueError("settle must lie in [0, 1)")
    start = t[0] + settle * (t[-1] - t[0])
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError("fewer than two whole periods after settling")
    return (edges.size - 1) / (edges[-1] - edges[0])


def state_frequencies(t, v, chop, level, start=0.5e-6, settle=0.1e-6):
    """Frequencies of chop state 0 and state 1 in a record that toggles chop once.

    State 0 is counted from start to the toggle, state 1 from settle after
    the toggle to the end, both over whole periods. The defaults are those
    of the freq and slope decks. The V-to-I loop settles within 60 ns of a
    toggle under mismatch (vtoi_loop bench).
    """
    t, v = _as_record(t, v)
    toggles = crossings(t, chop, level, "rise")
    if toggles.size != 1:
        raise ValueError(f"chop rises {toggles.size} times in the record, once expected")
    edges = crossings(t, v, level, "rise")
    found = []
    for low, high in ((start, toggles[0]), (toggles[0] + settle, t[-1])):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 3:
            raise ValueError("fewer than two whole periods in a chop state")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found[0], found[1]


def startup_time(t, v, level, t_en, tol=0.01):
    """Time from t_en to the start of the first period after which every period is settled.

    The settled period is the median of the last quarter of the periods.
    """
    starts, length = periods(t, v, level)
    if length.size < 8:
        raise ValueError("fewer than eight periods in the record")
    settled = np.median(length[-(length.size // 4):])
    bad = np.flatnonzero(np.abs(length / settled - 1) > tol)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= length.size - length.size // 4:
        raise ValueError("oscillation does not settle within the record")
    if starts[first] < t_en:
        raise ValueError("settled periods begin before enable")
    return starts[first] - t_en


def average_power(t, i, vdd, t0, t1):
    """Mean of vdd * i over [t0, t1], i positive into the circuit."""
    t, i = _as_record(t, i)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("averaging interval lies outside the record")
    grid = np.linspace(t0, t1, 20001)
    return vdd * np.trapezoid(np.interp(grid, t, i), grid) / (t1 - t0)


# ---------------------------------------------------------------- gain
def slope(r_lo, f_lo, r_hi, f_hi):
    """Magnitude of d ln f / d ln R between two gauge values."""
    values = np.array([r_lo, f_lo, r_hi, f_hi], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("resistances and frequencies must be positive")
    if r_lo == r_hi:
        raise ValueError("the two gauge values are equal")
    return abs(np.log(f_hi / f_lo) / np.log(r_hi / r_lo))


# ---------------------------------------------------------------- loop stability
def loop_gain(voltage_ratio, current_ratio):
    """Return ratio T from Middlebrook's two injections at one break point.

    With the loop broken at a node between the driving side x and the driven
    side y, voltage_ratio is -v(x)/v(y) under a series voltage injection and
    current_ratio is i(x)/i(y) under a shunt current injection, where i(x)
    and i(y) flow from the injection point into each side.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise ValueError("the two injection ratios must be equal non-empty arrays")
    return (tv * ti - 1) / (2 + tv + ti)


def _unity_crossing(f, loop_gain):
    """Index and log weight of the first fall of |loop_gain| through one."""
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or f.shape != loop_gain.shape or f.size < 2:
        raise ValueError("frequency and loop gain must be equal 1-D arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain holds NaN or infinite values")
    magnitude = np.abs(loop_gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError("loop gain has no unity crossing in the sweep")
    k = below[0]
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return f, loop_gain, k, weight


def phase_margin(f, loop_gain):
    """Phase margin in degrees at the first unity crossing of |loop_gain|.

    loop_gain is the return ratio T, so the closed loop is stable for
    arg(T) above -180 degrees at the crossing.
    """
    f, loop_gain, k, weight = _unity_crossing(f, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")
    return 180 + phase[k] + weight * (phase[k + 1] - phase[k])


def unity_gain_frequency(f, loop_gain):
    f, loop_gain, k, weight = _unity_crossing(f, loop_gain)
    return np.exp(np.log(f[k]) + weight * (np.log(f[k + 1]) - np.log(f[k])))


# ---------------------------------------------------------------- logic
def decode_count(bits):
    """Signed value of a 16-bit two's-complement word given LSB first."""
    bits = list(bits)
    if len(bits) != 16:
        raise ValueError(f"need 16 bits, got {len(bits)}")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be 0 or 1")
    value = sum(b << k for k, b in enumerate(bits))
    return value - (1 << 16) if bits[15] else value


def logic_levels(values, vdd, margin=0.2):
    """Bits from sampled voltages; a level within margin*vdd of mid-rail is garbled."""
    values = np.asarray(values, dtype=float)
    if np.any(np.abs(values - vdd / 2) < (0.5 - margin) * vdd):
        raise ValueError("a sampled voltage is not a valid logic level")
    return [int(v > vdd / 2) for v in values]


# ---------------------------------------------------------------- interpolator
def last_before(edges, moments):
    """For each moment, the latest edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be a non-empty rising list")
    index = np.searchsorted(edges, moments, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a moment lies before the first edge")
    return edges[index]


def transfer_fit(phase, code):
    """Straight line code = offset + gain * phase, with its residual."""
    phase = np.asarray(phase, dtype=float)
    code = np.asarray(code, dtype=float)
    if phase.shape != code.shape or phase.size < 3:
        raise ValueError("need at least three equal pairs of phase and code")
    if np.ptp(phase) <= 0:
        raise ValueError("the phases do not spread")
    gain, offset = np.polyfit(phase, code, 1)
    residual = code - (offset + gain * phase)
    return gain, offset, residual


def drop_repeated_times(record):
    """Record without the repeated time points that ngspice writes at breakpoints.

    The last sample of a repeated time is kept. Time that runs backwards is
    garbled and refused.
    """
    t = np.asarray(record["time"], dtype=float)
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("time runs backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values)[keep] for name, values in record.items()}
