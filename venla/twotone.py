"""Two-tone transients of the whole LNA at 2.40 and 2.48 GHz, run side by side."""

from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from venla.spice import check, lna_deck, start

F1, F2 = 2.40e9, 2.48e9
BEAT = 1 / (F2 - F1)

# Two beat periods after 30 ns of settling, on a 1 ps grid. The step and
# tolerances put the numerical floor 126 dB under the tones at tt, where
# one time step of the whole LNA takes about 2.5 ms.
SETTLE = 30e-9
RECORD = 2 * BEAT
STEP = 1e-12
OPTIONS = "method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18"


def deck(code, pin, auxen, output, step=STEP):
    vemf = (8 * 50 * 1e-3 * 10 ** (pin / 10)) ** 0.5
    return lna_deck(f"VENLA two-tone, {pin} dBm a tone, code {code}, auxen {auxen}", code, auxen, f"""* two tones of {pin} dBm available power each from 50 ohm
vtone1 src1 0 dc 0 sin(0 {vemf:.9e} {F1:.6e} 0 0 0)
vtone2 src src1 dc 0 sin(0 {vemf:.9e} {F2:.6e} 0 0 0)
rsource src rfin 50
rload rfout 0 50

.options {OPTIONS}
.control
save v(rfout)
tran {step:.3e} {SETTLE + RECORD:.6e} {SETTLE:.6e} {step:.3e}
rusage trantime tranpoints
linearize v(rfout)
wrdata {output} v(rfout)
.endc
""")


def name(code, pin, auxen, step=STEP):
    half = "_half" if step != STEP else ""
    return f"twotone_code{code}_{'on' if auxen else 'off'}_{-pin}{half}"


def run(folder: Path, runs, parallel: int, step=STEP) -> dict:
    """Run (code, pin, auxen) transients, at most `parallel` at once.

    Returns the record of each run by its (code, pin, auxen); raises
    SimulationError when any run fails.
    """
    queue = list(runs)
    running = []
    records = {}
    while queue or running:
        while queue and len(running) < parallel:
            code, pin, auxen = queue.pop(0)
            title = name(code, pin, auxen, step)
            process = start(folder, title, deck(code, pin, auxen, folder / f"{title}.txt", step))
            running.append(((code, pin, auxen), title, time.monotonic(), process))
        key, title, began, process = running.pop(0)
        text = check(folder, title, process, [f"{title}.txt"])
        seconds = re.search(r"(?im)^transient analysis time\s*=\s*(\S+)", text)
        points = re.search(r"(?im)^transient timepoints\s*=\s*(\S+)", text)
        if seconds and points:
            each = float(seconds[1]) / float(points[1])
            print(f"{title}: {time.monotonic() - began:.0f} s, {each * 1e3:.2f} ms a time step", file=sys.stderr)
        records[key] = folder / f"{title}.txt"
    return records
