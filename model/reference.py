# ----------------------------------------------------------------------------
# reference.py
# Reference chain from field to count
# ----------------------------------------------------------------------------

import math

CURRENT      = 80e-3      # A, drive current in the beam
FIELD        = 1e-3       # T
LENGTH       = 520e-6     # m
QUALITY      = 54
GAUGE_FACTOR = 0.0103e-2  # fractional gauge change per uN
SCALE        = 200e3      # Hz per percent of gauge change, f0 = 20 MHz at S = 1
WINDOW       = 1.0        # s


def chain(show=True):
    """Each step of the chain from the Lorentz force to the 1 s count."""
    force = CURRENT * FIELD * LENGTH
    resonant_force = QUALITY * force
    gauge_change = GAUGE_FACTOR * resonant_force * 1e6
    count = 2 / math.pi * SCALE * gauge_change * 100 * WINDOW
    steps = {
        "force_nn": force * 1e9,
        "resonant_force_un": resonant_force * 1e6,
        "gauge_change_pct": gauge_change * 100,
        "reference_count": count,
    }
    if show:
        for name, value in steps.items():
            print(f"{name} = {value:.4g}")
    return steps
