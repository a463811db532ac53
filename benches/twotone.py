#!/usr/bin/env python3
"""VENLA two-tone bench: five transients in parallel, then IIP3 and slope."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla.iip3 import ExtractionError, fit_files  # noqa: E402
from venla.spice import SimulationError, check, lna_deck, start  # noqa: E402

F1, F2 = 2.40e9, 2.48e9
BEAT = 1 / (F2 - F1)
CODE = 4

# Two beat periods after 30 ns of settling, on a 1 ps grid. The step and
# tolerances put the numerical floor 126 dB under the tones at tt, where
# one time step of the whole LNA takes about 2.5 ms.
SETTLE = 30e-9
RECORD = 2 * BEAT
STEP = 1e-12
OPTIONS = "method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18"

RUNS = [(-38, 1), (-35, 1), (-32, 1), (-35, 0), (-32, 0)]

def deck(pin, auxen, output):
    vemf = (8 * 50 * 1e-3 * 10 ** (pin / 10)) ** 0.5
    return lna_deck(f"VENLA two-tone, {pin} dBm a tone, auxen {auxen}", CODE, auxen, f"""* two tones of {pin} dBm available power each from 50 ohm
vtone1 src1 0 dc 0 sin(0 {vemf:.9e} {F1:.6e} 0 0 0)
vtone2 src src1 dc 0 sin(0 {vemf:.9e} {F2:.6e} 0 0 0)
rsource src rfin 50
rload rfout 0 50

.options {OPTIONS}
.control
save v(rfout)
tran {STEP:.3e} {SETTLE + RECORD:.6e} {SETTLE:.6e} {STEP:.3e}
rusage trantime tranpoints
linearize v(rfout)
wrdata {output} v(rfout)
.endc
""")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    jobs = []
    for pin, auxen in RUNS:
        name = f"twotone_{'on' if auxen else 'off'}_{-pin}"
        jobs.append((pin, auxen, name, time.monotonic(), start(folder, name, deck(pin, auxen, folder / f"{name}.txt"))))

    try:
        for pin, auxen, name, began, process in jobs:
            text = check(folder, name, process, [f"{name}.txt"])
            seconds = re.search(r"(?im)^transient analysis time\s*=\s*(\S+)", text)
            points = re.search(r"(?im)^transient timepoints\s*=\s*(\S+)", text)
            if seconds and points:
                step = float(seconds[1]) / float(points[1])
                print(f"{name}: {time.monotonic() - began:.0f} s, {step * 1e3:.2f} ms a time step", file=sys.stderr)
    except SimulationError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    try:
        on, off = (fit_files([(pin, folder / f"{name}.txt") for pin, auxen, name, _, _ in jobs if auxen == state], F1, F2)
                   for state in (1, 0))
    except ExtractionError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {on.iip3_dbm:.3f}")
    print(f"im3_slope = {on.im3_slope:.3f}")
    print(f"im3_slope = {on.im3_slope_lower:.3f}")
    print(f"im3_slope = {on.im3_slope_upper:.3f}")
    print(f"mgtr_gain_db = {on.iip3_dbm - off.iip3_dbm:.3f}")
    print(f"iip3_off_dbm = {off.iip3_dbm:.3f}")
    print(f"floor_below_tones_db = {min(on.floor_below_tones_db, off.floor_below_tones_db):.1f}")
    print(f"code = {CODE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
