#!/usr/bin/env python3
"""The Volterra model against two-tone transients, case by case (outside CI).

For each validation case of the model it runs the characterisation and the
model, and a two-tone transient of the same configuration (the deck of
benches/twotone.py at a 2 ps step, with the same holding sources as the
characterisation), and prints both IIP3 figures side by side with their
difference and the figure recorded in the design review.

The decks need $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as under signoff; run
`signoff sim signoff/venla.toml model --corner tt` once and point them at
build/signoff/venla.sim.model/spec/model/tt/header.spice and cells.spice
(with SPICE_USERINIT_DIR at build/signoff/venla.sim.model/spice), or let this
script find them there (--from-signoff).

    python3 benches/model_cases.py [--folder build/model_cases] [--only NAME ...]

A transient whose deck is unchanged and whose record exists is not rerun.
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla import characterise, model  # noqa: E402
from venla.iip3 import ExtractionError, fit_files  # noqa: E402
from venla.spice import SimulationError, check, lna_deck, start  # noqa: E402

F1, F2 = characterise.F1, characterise.F2
BEAT = 1 / (F2 - F1)
# two beat periods after 30 ns of settling; a 2 ps step leaves the floor about
# 140 dB under the tones at -35 dBm
SETTLE = 30e-9
RECORD = 2 * BEAT
STEP = 2e-12
OPTIONS = "method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18"
LEVELS = model.LEVELS_DBM
PARALLEL = 3  # ngspice runs at once


@dataclass
class Case:
    name: str
    group: str            # the characterisation it reads
    code: int             # the model's key in that characterisation
    review: float | None  # IIP3 in the design review, dBm (tt, -35 dBm)
    transient: dict = field(default_factory=dict)  # code, auxen, va, vcas_offset, x_held


# characterisations: name -> options of venla.characterise.run
GROUPS = {
    "lna": {"codes": [0, 4, 7]},
    "lna_off": {"codes": [4], "auxen": 0},
    "xheld": {"codes": [0, 4, 7], "x_held": True},
    "xheld_off": {"codes": [4], "auxen": 0, "x_held": True},
    "va": {"va": [0.28, 0.32, 0.35, 0.38, 0.40, 0.42, 0.45, 0.50]},
    "vcas1_off": {"codes": [4], "auxen": 0, "vcas_offset": 0.1},
    "vcas2_off": {"codes": [4], "auxen": 0, "vcas_offset": 0.2},
    "vcas2": {"codes": [4], "vcas_offset": 0.2},
}


def cases() -> list[Case]:
    out = []
    for code, review in ((0, 2.83), (4, 2.93), (7, 2.60)):
        out.append(Case(f"lna_code{code}", "lna", code, review, {"code": code}))
    out.append(Case("lna_auxen_low", "lna_off", 4, 0.78, {"code": 4, "auxen": 0}))
    for code, review in ((0, 1.9), (4, 1.0), (7, 1.4)):
        out.append(Case(f"xheld_code{code}", "xheld", code, review, {"code": code, "x_held": True}))
    out.append(Case("xheld_auxen_low", "xheld_off", 4, 3.3, {"code": 4, "auxen": 0, "x_held": True}))
    for key, (va, review) in enumerate(zip(GROUPS["va"]["va"], (1.2, 1.8, 2.5, 3.0, 3.0, 2.5, 1.4, 0.5))):
        out.append(Case(f"va_{va:.2f}", "va", key, review, {"code": 4, "va": va}))
    out.append(Case("vcas_0.1_auxen_low", "vcas1_off", 4, -1.8, {"code": 4, "auxen": 0, "vcas_offset": 0.1}))
    out.append(Case("vcas_0.2_auxen_low", "vcas2_off", 4, -3.5, {"code": 4, "auxen": 0, "vcas_offset": 0.2}))
    out.append(Case("vcas_0.2_code4", "vcas2", 4, -3.2, {"code": 4, "vcas_offset": 0.2}))
    return out


def transient_deck(t: dict, pin: float, record: Path) -> str:
    """Two tones of pin dBm available power each, the case's holds switched in."""
    vemf = (8 * 50 * 1e-3 * 10 ** (pin / 10)) ** 0.5
    n = characterise.NODES
    lines = []
    if t.get("va") is not None:
        lines += [f"alter vhold_va dc = {t['va']!r}", "alter rhold_va = 1e-3"]
    if t.get("vcas_offset"):
        lines += ["op", f"let held = v({n['vcas']}) + {t['vcas_offset']!r}",
                  "alter vhold_vcas dc = held", "alter rhold_vcas = 1e-3"]
    if t.get("x_held"):
        lines += ["op", f"let held = v({n['x']})", "alter vhold_x dc = held", "alter rhold_x = 1e-3"]
    output = "i(vhold_x)" if t.get("x_held") else "v(rfout)"
    # a source that holds a node near its own operating point carries almost no
    # current, which abstol 1e-15 cannot settle on (the operating point fails)
    options = OPTIONS.replace("abstol=1e-15", "abstol=1e-11") if lines else OPTIONS
    holds = "\n".join(f"vhold_{k} hold_{k} 0 dc 0\nrhold_{k} hold_{k} {node} 1e12" for k, node in n.items())
    body = f"""* two tones of {pin} dBm available power each from 50 ohm
vtone1 src1 0 dc 0 sin(0 {vemf:.9e} {F1:.6e} 0 0 0)
vtone2 src src1 dc 0 sin(0 {vemf:.9e} {F2:.6e} 0 0 0)
rsource src rfin 50
rload rfout 0 50

* holding sources as in the characterisation
{holds}

.options {options}
.control
{chr(10).join(lines)}
save {output}
tran {STEP:.3e} {SETTLE + RECORD:.6e} {SETTLE:.6e} {STEP:.3e}
linearize {output}
wrdata {record} {output}
.endc
"""
    return lna_deck(f"VENLA model case, {pin} dBm a tone", t.get("code", 4), t.get("auxen", 1), body)


def run_transients(folder: Path, jobs: list[tuple[str, str, Path]], parallel: int = PARALLEL) -> None:
    """Run (name, deck, record) jobs, parallel at a time; skip unchanged ones."""
    pending = []
    for name, text, record in jobs:
        deck = folder / f"{name}.sp"
        if record.exists() and deck.exists() and deck.read_text() == text:
            continue
        record.unlink(missing_ok=True)
        pending.append((name, text, record))
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, text, record = pending.pop(0)
            running.append((name, record, time.monotonic(), start(folder, name, text)))
        name, record, began, process = running.pop(0)
        log = check(folder, name, process, [record.name])
        if characterise.FAILED_OP.search(log):
            raise SimulationError(f"an operating point failed in {folder / name}.sp")
        print(f"  {name}: {time.monotonic() - began:.0f} s", file=sys.stderr)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Volterra model against two-tone transients")
    ap.add_argument("--folder", type=Path, default=ROOT / "build" / "model_cases")
    ap.add_argument("--only", nargs="+", help="case names or groups")
    ap.add_argument("--from-signoff", action="store_true",
                    help="take the header, netlist and start-up file of the last signoff run of the model bench")
    ap.add_argument("--model-only", action="store_true", help="skip the transients")
    ap.add_argument("--parallel", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1),
                    help="ngspice runs at once")
    args = ap.parse_args(argv)
    if args.from_signoff:
        base = ROOT / "build" / "signoff" / "venla.sim.model"
        os.environ["SIGNOFF_HEADER"] = str(base / "spec" / "model" / "tt" / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(base / "spec" / "model" / "tt" / "cells.spice")
        os.environ["SPICE_USERINIT_DIR"] = str(base / "spice")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(name, "")).is_file():
            print(f"model_cases: ${name} names no file; see the docstring", file=sys.stderr)
            return 1

    selected = [c for c in cases() if not args.only or c.name in args.only or c.group in args.only]
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # characterisations, one ngspice each, in turn
        loaded = {}
        for group in sorted({c.group for c in selected}):
            began = time.monotonic()
            path = characterise.run(folder / f"char_{group}", **GROUPS[group])
            loaded[group] = model.load(path)
            print(f"  characterisation {group}: {time.monotonic() - began:.1f} s", file=sys.stderr)
        # transients
        records = {}
        jobs = []
        for c in selected:
            for pin in LEVELS:
                name = f"tran_{c.name}_{-pin:g}"
                record = folder / f"{name}.txt"
                records[(c.name, pin)] = record
                jobs.append((name, transient_deck(c.transient, pin, record), record))
        if not args.model_only:
            run_transients(folder, jobs, args.parallel)
    except (SimulationError, model.ModelError) as error:
        print(f"model_cases: {error}", file=sys.stderr)
        return 1

    print(f"{'case':22s} {'model':>7s} {'tran':>7s} {'diff':>6s} {'review':>7s}   "
          f"{'slope model':>17s}   {'slope tran':>17s}")
    worst = 0.0
    for c in selected:
        p = model.predict(loaded[c.group], c.code)
        slopes_model = f"{p.im3_slope:.2f} {p.im3_slope_lower:.2f} {p.im3_slope_upper:.2f}"
        if args.model_only:
            tran_text, diff_text, slopes_tran = "-", "-", "-"
        else:
            try:
                fit = fit_files([(pin, records[(c.name, pin)]) for pin in LEVELS], F1, F2)
            except ExtractionError as error:
                print(f"model_cases: {c.name}: {error}", file=sys.stderr)
                return 1
            diff = p.iip3_dbm - fit.iip3_dbm
            worst = max(worst, abs(diff))
            tran_text, diff_text = f"{fit.iip3_dbm:+.2f}", f"{diff:+.2f}"
            slopes_tran = f"{fit.im3_slope:.2f} {fit.im3_slope_lower:.2f} {fit.im3_slope_upper:.2f}"
        review = "-" if c.review is None else f"{c.review:+.2f}"
        print(f"{c.name:22s} {p.iip3_dbm:+7.2f} {tran_text:>7s} {diff_text:>6s} {review:>7s}   "
              f"{slopes_model:>17s}   {slopes_tran:>17s}")

    # the review's DC figure: d3I/dV3 at code 4 with x held at 0.421 V and s at 0
    if "lna" in loaded:
        c = loaded["lna"]
        for branch, review in (("mt", -180.0), ("st", 847.0)):
            op = c.point(4).op
            centre = c.centre(branch, 4)
            held = (op[model.DEVICES[branch]["g"]], 0.421, 0.0)  # vgs, vds, vbs with s at 0
            offset = tuple(h - c0 for h, c0 in zip(held, centre))
            d3 = c.polynomial(branch, 4).derivative((3, 0, 0), offset)
            print(f"dc_{branch}_d3i_dv3_code4 {d3 * 1e3:+7.0f} mA/V3 (review {review:+.0f})")
    if not args.model_only:
        print(f"worst difference {worst:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
