# ----------------------------------------------------------------------------
# oscillator.py
# Half period, slope and drift of the relaxation oscillator
# ----------------------------------------------------------------------------

import numpy as np

NOMINAL = 4000.0   # Ohm
LOCAL   = (3960.0, 4000.0, 4040.0)
WIDE    = (3600.0, 4000.0, 4400.0)


# ---------------------------------------------------------------- fit
def fit(freq, temp, resistances=LOCAL, with_temp=True):
    """Delay, charge time per ohm and temperature coefficient from block runs.

    The half period is taken as T/2 = t_d + t_c with t_c = b R, linear in R at
    the corner temperature. The runs at T-5 and T+5 hold the gauge at 4 kOhm,
    so they give the temperature coefficient of the sum t_c + t_d alone and
    cannot split it between the two. Both terms get the same relative
    coefficient, so the slope does not move with temperature. A fit
    without temperature leaves the coefficient at zero.
    """
    points = np.asarray(freq, dtype=float)
    resistance, temperature, frequency = points.T
    half = 1 / (2 * frequency)

    at_temp = np.isclose(temperature, temp) & np.isin(resistance, resistances)
    if np.count_nonzero(at_temp) < 2:
        raise ValueError(f"fewer than two runs at {temp} C among {resistances}")
    per_ohm, delay = np.polyfit(resistance[at_temp], half[at_temp], 1)

    if not with_temp:
        return {"delay": delay, "per_ohm": per_ohm, "temp_coeff": 0.0, "temp": temp}

    nominal = np.isclose(resistance, NOMINAL)
    if np.unique(temperature[nominal]).size < 2:
        raise ValueError("runs at 4 kOhm cover fewer than two temperatures")
    per_kelvin, _ = np.polyfit(temperature[nominal] - temp, half[nominal], 1)
    temp_coeff = per_kelvin / (delay + per_ohm * NOMINAL)

    return {"delay": delay, "per_ohm": per_ohm, "temp_coeff": temp_coeff, "temp": temp}


# ---------------------------------------------------------------- equations
def charge_time(osc, resistance, temp):
    return osc["per_ohm"] * resistance * (1 + osc["temp_coeff"] * (temp - osc["temp"]))


def delay_time(osc, temp):
    return osc["delay"] * (1 + osc["temp_coeff"] * (temp - osc["temp"]))


def frequency(osc, resistance, temp):
    return 1 / (2 * (charge_time(osc, resistance, temp) + delay_time(osc, temp)))


def slope(osc, resistance=NOMINAL):
    """S = -d ln f / d ln R = t_c / (t_c + t_d)."""
    t_c = osc["per_ohm"] * resistance
    return t_c / (t_c + osc["delay"])


def gauge(resistance, gauge_tc, delta_temp, relative):
    """Gauge with its own temperature coefficient and the signal dR/R."""
    return resistance * (1 + gauge_tc * np.asarray(delta_temp)) * (1 + np.asarray(relative))
