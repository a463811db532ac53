#!/usr/bin/env python3
"""The Volterra model at every code beside a recorded eight-code two-tone sweep.

    python3 sizing/model_record.py RECORD --variant NAME
        a copy of the project with the edits of sizing/variants.py NAME, the
        model bench at tt on the schematic core in it, and its predictions
        beside RECORD
    python3 sizing/model_record.py RECORD --json PATH
        the model alone on a characterisation already written
    ... --degrees DEVICE=A,B,C,T --window DEVICE=G,D,S
        the model with one device's fit degrees (vgs, vds, vbs, total) or
        window half-widths (V) changed from venla.model's, to try a fit
        without a new simulation

RECORD is an eight-code record: the CSV that ``make eight-codes`` writes
(doc/records/eight_codes_tt.csv) or the text that ``variants.py NAME tt
--bench eight_codes`` keeps (its ``codeK_upper_product_slope = ...`` lines).
Each code gets the model's IIP3 at -35 dBm and its three IM3 slopes (the fit
over -38, -35 and -32 dBm, the lower and the upper segment) for the product
that the two-tone names the worse, the two-tone's beside them, and the
differences, two-tone minus model. The model's predictions are the trim's:
ST's gate at each code's DC reading of va.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

from venla import model, trim  # noqa: E402

FIGURES = ("iip3_dbm", "slope", "slope_lower", "slope_upper")
# the goal: slopes within 0.1 of the two-tone's, IIP3 within 1 dB
SLOPE_GOAL, IIP3_GOAL = 0.1, 1.0


def two_tone(record: Path) -> dict:
    """{code: {"worse": side, side: {figure: value}}} from an eight-code record."""
    found = {}
    if record.suffix == ".csv":
        lines = [line for line in record.read_text().splitlines() if not line.startswith("#")]
        for row in csv.DictReader(lines):
            code = int(row["code"])
            found[code] = {"worse": row["twotone_worse"]}
            for side in ("lower", "upper"):
                found[code][side] = {f: float(row[f"twotone_{side}_{f}"]) for f in FIGURES}
        return found
    names = {"iip3_dbm": "iip3_dbm", "slope": "slope", "slope_first": "slope_lower", "slope_second": "slope_upper"}
    for line in record.read_text().splitlines():
        match = re.match(r"^code(\d)_(lower|upper)_product_(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match and match[3] in names:
            found.setdefault(int(match[1]), {}).setdefault(match[2], {})[names[match[3]]] = float(match[4])
    for code, sides in found.items():
        sides["worse"] = min(("lower", "upper"), key=lambda side: sides[side]["iip3_dbm"])
    return found


def table(c: model.Characterisation, measured: dict) -> list[str]:
    """Per-code lines of model against two-tone, and the worst differences."""
    reading = trim.read_reading(c.reading)
    lines = ["# code  product  model IIP3  slopes (fit, lower, upper)   two-tone IIP3  slopes"
             "              two-tone - model: IIP3  slopes"]
    worst = [0.0] * 4
    for p in trim.predictions(c, reading):
        side = measured[p.code]["worse"]
        q, t = p.products[side], measured[p.code][side]
        ours = (q.iip3_dbm, q.im3_slope, q.im3_slope_lower, q.im3_slope_upper)
        theirs = tuple(t[f] for f in FIGURES)
        diff = [b - a for a, b in zip(ours, theirs)]
        worst = [max(w, abs(d)) for w, d in zip(worst, diff)]
        lines.append(f"{p.code:6d}  {side:7s}  {ours[0]:+6.2f} dBm  {ours[1]:.3f} {ours[2]:.3f} {ours[3]:.3f}"
                     f"      {theirs[0]:+6.2f} dBm   {theirs[1]:.3f} {theirs[2]:.3f} {theirs[3]:.3f}"
                     f"       {diff[0]:+5.2f} dB  {diff[1]:+.3f} {diff[2]:+.3f} {diff[3]:+.3f}")
    met = worst[0] <= IIP3_GOAL and max(worst[1:]) <= SLOPE_GOAL
    lines.append(f"# worst |two-tone - model|: IIP3 {worst[0]:.2f} dB, slopes {worst[1]:.3f} (fit) "
                 f"{worst[2]:.3f} (lower) {worst[3]:.3f} (upper); goal {IIP3_GOAL:g} dB and {SLOPE_GOAL:g}: "
                 + ("met" if met else "not met"))
    try:
        code, picked = trim.pick(trim.predictions(c, reading))
    except trim.NoCodeQualifies as error:
        picked = error.lines
    lines += [f"# trim: {line}" for line in picked if line.startswith(("picked", "no code"))]
    return lines


def bench(folder: Path) -> Path:
    """Run the model bench at tt on the schematic core in folder; its characterisation."""
    done = subprocess.run(["signoff", "sim", "signoff/venla.toml", "model", "--corner", "tt", "--schematic"],
                          cwd=folder, capture_output=True, text=True)
    path = folder / "build/signoff/venla.sim.model/spec/model/tt/characterisation.json"
    if not path.is_file():
        raise SystemExit(f"model_record: the model bench wrote no characterisation in {folder}\n"
                         f"{done.stdout}{done.stderr}")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 sizing/model_record.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("record", type=Path)
    where = ap.add_mutually_exclusive_group(required=True)
    where.add_argument("--variant")
    where.add_argument("--json", type=Path)
    ap.add_argument("--degrees", action="append", default=[], metavar="DEVICE=A,B,C,T")
    ap.add_argument("--window", action="append", default=[], metavar="DEVICE=G,D,S")
    args = ap.parse_args(argv)
    for setting in args.degrees:
        device, values = setting.split("=")
        model.DEGREES[device] = tuple(int(v) for v in values.split(","))
    for setting in args.window:
        device, values = setting.split("=")
        model.WINDOWS[device] = tuple(float(v) for v in values.split(","))
    if args.degrees or args.window:
        print(f"# fit settings: degrees {model.DEGREES}, windows {model.WINDOWS}")
    print(f"# made by: python3 sizing/model_record.py {' '.join(argv if argv is not None else sys.argv[1:])}")
    measured = two_tone(args.record)
    if not measured:
        raise SystemExit(f"model_record: {args.record} holds no eight-code two-tone figures")
    if args.variant:
        import variants
        folder = variants.copy_with(variants.VARIANTS[args.variant])
        path = bench(folder)
        print(f"# model bench at tt, schematic core, in {folder} (the edits of sizing/variants.py {args.variant})")
    else:
        path = args.json
    try:
        c = model.load(path)
        print("\n".join(table(c, measured)))
    except (model.ModelError, trim.TrimError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
