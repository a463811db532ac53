"""gm/ID tables and Taylor coefficients of sg13_lv devices from DC sweeps."""

from dataclasses import dataclass
from math import factorial

import numpy as np
from scipy.signal import savgol_filter

from kit import columns, run

STEP = 2e-3
# At ngspice's default reltol of 1e-3 the fifth derivative of a finger's
# current changes sign at random and g4 is barely better; at reltol 1e-7 the
# 2 mV sweep gives a smooth g5. abstol 1e-16 fails Newton (gmin and source
# stepping) once the sweep's top reaches milliamperes, and 1e-15 at Mcas's
# 0.26 A; 1e-14 runs clean everywhere and gives the same g5/g3 to three
# decimals as 1e-16 where 1e-16 converges (a 2 um finger, and 64 um, at tt).
OPTIONS = "reltol=1e-7 abstol=1e-14 vntol=1e-10"


@dataclass
class Sweep:
    vgs: np.ndarray
    current: np.ndarray
    coefficients: list  # g1 .. g5, with g_k = (1/k!) d^k I / dV^k

    def at_current(self, current, order):
        """g_order where the device carries this current."""
        return float(np.interp(current, self.current, self.coefficients[order - 1]))

    def vgs_at(self, current):
        return float(np.interp(current, self.current, self.vgs))

    def gm_over_id(self, current):
        return self.at_current(current, 1) / current


def sweep(corner, device, width, length, fingers, vds, vsb=0.0):
    """Drain current against Vgs with the source at vsb above the body."""
    polarity = -1 if "pmos" in device else 1
    body = f"""
vd d 0 {polarity * (vds + vsb)}
vg g 0 0
vs s 0 {polarity * vsb}
xm d g s 0 {device} w={width} l={length} ng={fingers}
.options {OPTIONS}
.control
dc vg {polarity * vsb} {polarity * (1.3 + vsb)} {polarity * STEP}
wrdata sweep.txt {'-' if polarity > 0 else ''}i(vd)
.endc
"""
    _, folder = run(body, corner)
    gate, current = columns(folder / "sweep.txt")
    vgs = polarity * (gate - polarity * vsb)
    current = current[:, 0]

    # Savitzky-Golay derivatives over 51 points (100 mV), smooth enough for g5
    coefficients = [savgol_filter(current, 51, 7, deriv=order, delta=STEP) / factorial(order) for order in range(1, 6)]
    keep = current > 1e-9
    return Sweep(vgs[keep], current[keep], [c[keep] for c in coefficients])

