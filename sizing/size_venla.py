#!/usr/bin/env python3
"""Sizes of the VENLA core and trim DAC from gm/ID sweeps of sg13_lv devices."""

import re
import sys
from pathlib import Path

import numpy as np

from gmid import sweep
from kit import CORNERS

ROOT = Path(__file__).resolve().parent.parent

MT_CURRENT = 5e-3        # power budget, 5 mA of the 6.7 mW
X_NODE = 0.42            # MT drain, Vdsat + 4kT/q + 50 mV at tt
MT_FINGER = 1.6e-6       # CTm is one such finger
ST_FINGER = 2e-6
CAS_FINGER = 4e-6
LENGTH = "0.13u"
G3_MARGIN = -15e-3       # MT's g3 must stay this negative at every corner
CAS_GM_ID = 13.5         # keeps vcas low at 1.08 V
IREF = 100e-6

# From the two-tone sweep over ST width at tt: 80 um tops out on its g3
# plateau before the optimum, 240 um costs 0.9 dB of gain in the match.
ST_WIDTH = 160e-6
ST_OPTIMUM = 130e-6      # best IIP3 of the eight-code sweep at tt, code 4
DAC_UNIT = 1e-6
DAC_K = 10               # ST over CTs
DAC_BASE, DAC_LSB = 5, 2  # units; code 4 lands on ST_OPTIMUM


def um(metres):
    return f"{metres * 1e6:.4g}u"


def netlist_sizes():
    text = (ROOT / "ip" / "venla_core.sp").read_text()
    sizes = {}
    for name, width, fingers in re.findall(r"(?m)^(x\w+) .*? w=([\d.]+)u .*?ng=(\d+)", text):
        sizes[name] = (float(width) * 1e-6, int(fingers))
    return sizes


def main_transistor():
    print("MT: widest 1.6 um-finger device whose g3 stays below "
          f"{G3_MARGIN * 1e3:.0f} mA/V3 at {MT_CURRENT * 1e3:.0f} mA at every corner")
    chosen = None
    for fingers in range(30, 81, 10):
        width = fingers * MT_FINGER
        g3 = {corner: sweep(corner, "sg13_lv_nmos", um(width), LENGTH, fingers, X_NODE).at_current(MT_CURRENT, 3)
              for corner in CORNERS}
        worst = max(g3.values())
        print(f"  {fingers:3d} fingers {um(width):>6}: " + " ".join(f"{c} {v * 1e3:6.1f}" for c, v in g3.items()))
        if worst < G3_MARGIN:
            chosen = fingers
    tt = sweep("tt", "sg13_lv_nmos", um(chosen * MT_FINGER), LENGTH, chosen, X_NODE)
    print(f"  chosen {chosen} fingers, gm/ID {tt.gm_over_id(MT_CURRENT):.2f}, Vgs {tt.vgs_at(MT_CURRENT):.3f} V at tt")
    print(f"  CTm: one finger, N = {chosen}, iref {MT_CURRENT / chosen * 1e6:.0f} uA")
    return chosen


def cascode():
    print(f"Mcas: gm/ID of at least {CAS_GM_ID} at {MT_CURRENT * 1e3:.0f} mA, source at {X_NODE} V")
    for fingers in range(100, 301, 50):
        device = sweep("tt", "sg13_lv_nmos", um(fingers * CAS_FINGER), LENGTH, fingers, 0.6, vsb=X_NODE)
        ratio = device.gm_over_id(MT_CURRENT)
        print(f"  {fingers:3d} fingers {um(fingers * CAS_FINGER):>6}: gm/ID {ratio:5.2f}, Vgs {device.vgs_at(MT_CURRENT):.3f} V")
        if ratio >= CAS_GM_ID:
            return fingers
    return None


def auxiliary(mt_fingers):
    fingers = round(ST_WIDTH / ST_FINGER)
    currents = np.array([20, 40, 60, 80, 100, 130, 160, 200, 300]) * 1e-6
    print(f"ST: {fingers} fingers of 2 um, g3 and g5 against its current (mA/V3, mA/V5)")
    print("  corner   " + " ".join(f"{i * 1e6:7.0f}uA" for i in currents) + "   |g3| of MT")
    needed = {}
    ratio_tt = None
    for corner in CORNERS:
        st = sweep(corner, "sg13_lv_nmos", um(ST_WIDTH), LENGTH, fingers, X_NODE)
        mt = sweep(corner, "sg13_lv_nmos", um(mt_fingers * MT_FINGER), LENGTH, mt_fingers, X_NODE)
        g3_mt = abs(mt.at_current(MT_CURRENT, 3))
        print(f"  {corner:8s} g3 " + " ".join(f"{st.at_current(i, 3) * 1e3:9.1f}" for i in currents) + f"   {g3_mt * 1e3:.1f}")
        print(f"  {'':8s} g5 " + " ".join(f"{st.at_current(i, 5) * 1e3:9.0f}" for i in currents))
        if ratio_tt is None:
            ratio_tt = st.at_current(ST_OPTIMUM, 3) / g3_mt
        grid = np.linspace(10e-6, 400e-6, 400)
        reached = [i for i in grid if st.at_current(i, 3) >= ratio_tt * g3_mt]
        needed[corner] = reached[0] if reached else None
    print(f"  ST current for g3_ST = {ratio_tt:.2f} |g3_MT| (the ratio at the tt optimum):")
    for corner, current in needed.items():
        print(f"    {corner:8s} " + (f"{current * 1e6:6.0f} uA" if current else "  not reached"))
    return needed


def dac_unit():
    print(f"DAC unit: sg13_lv_pmos 1u/1u at {DAC_UNIT * 1e6:.0f} uA, Vsd 0.5 V")
    for corner in CORNERS:
        unit = sweep(corner, "sg13_lv_pmos", "1u", "1u", 1, 0.5)
        print(f"  {corner:8s} Vsg {unit.vgs_at(DAC_UNIT):.3f} V, gm/ID {unit.gm_over_id(DAC_UNIT):.1f}")


def trim_dac(needed):
    print(f"DAC: K = {DAC_K}, unit {DAC_UNIT * 1e6:.0f} uA, base {DAC_BASE} units, LSB {DAC_LSB} units, "
          f"ST from {DAC_K * DAC_BASE:.0f} to {DAC_K * (DAC_BASE + 7 * DAC_LSB):.0f} uA")
    missing = [corner for corner, current in needed.items() if current is None]
    if missing:
        # The LNA's optimum sits far above g3 balance, because g_OB and the
        # cascode node add their own third order, so a g3 ratio can't set
        # the span. The netlist centres code 4 on the tt two-tone optimum.
        print(f"  the g3 ratio of the tt optimum is out of reach at {', '.join(missing)}, so the span is not derived here")


def main():
    mt_fingers = main_transistor()
    cas_fingers = cascode()
    needed = auxiliary(mt_fingers)
    dac_unit()
    trim_dac(needed)

    print("Sizes that ip/venla_core.sp carries:")
    sizes = netlist_sizes()
    for name, (width, fingers) in sizes.items():
        print(f"  {name:4s} w={um(width)} ng={fingers}")
    expected = {"xmt": mt_fingers, "xmc": cas_fingers, "xst": round(ST_WIDTH / ST_FINGER), "xcm": 1}
    differ = [name for name, fingers in expected.items() if sizes.get(name, (0, None))[1] != fingers]
    print("  the netlist differs in " + ", ".join(differ) if differ else "  the netlist carries these sizes")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
