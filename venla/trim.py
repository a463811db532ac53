"""VENLA trim procedure: the code from the DC reading of va and the Volterra model.

The procedure reads va at each code, as a receiver reads the auxiliary bias
at DC (a text file of ``code va`` lines, volts), asks the model for each
code's IIP3 and IM3 slopes with ST's gate at that reading, and picks the
code with the best predicted IIP3 among those whose slope fit over -38, -35
and -32 dBm and both its segments lie in 2.7 to 3.3. An IIP3 outside that
slope window is not a third-order figure (design review, finding 4), so a
code whose slope leaves it is never picked, however high its IIP3.

The window is guarded by the model's own slope error. Near a deep null of
the third order the best predicted IIP3 and the steepest slope rise
together, so the pick sits at the window's edge, and a model that reads the
slope 0.2 low there would pick a code whose two-tone slope fails. SLOPE_GUARD
holds the smallest and the largest signed error, two-tone minus model, of
the three slopes of the worse IM3 product over every code of this circuit's
recorded eight-code sweeps (python3 sizing/slope_guard.py lists them and
prints it), and a code qualifies when its predicted slopes lie in
SLOPE_MIN - low to SLOPE_MAX - high. With Mcas's fit at degree 7 over
+-40 mV the model reads the slopes of the circuit as built low by 0.006 to
0.026 at tt on the extracted core, so the upper edge moves down to 3.274.
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path
from venla import model

SLOPE_MIN, SLOPE_MAX = 2.7, 3.3
# (smallest, largest) two-tone minus model, from python3 sizing/slope_guard.py (ip)
SLOPE_GUARD = (0.006, 0.026)
CODES = range(8)
# a va reading outside this range is not a reading of this bias, V
VA_RANGE = (0.0, 1.5)


class TrimError(ValueError):
    """A reading or a prediction the trim cannot use, with a plain reason."""


class NoCodeQualifies(TrimError):
    """No code's predicted slopes all lie in the guarded window; lines
    hold each code's prediction and the reason."""

    def __init__(self, lines: list[str]):
        super().__init__("\n".join(lines))
        self.lines = lines


def read_reading(path) -> dict[int, float]:
    """The DC reading of va: {code: volts} from lines ``code va``."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no va reading")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read the va reading ({error})") from None
    reading = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise TrimError(f"{path}:{number}: expected 'code va', got {line.strip()!r}")
        try:
            code, va = int(words[0]), float(words[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: expected an integer code and a voltage, got {line.strip()!r}") from None
        if not math.isfinite(va) or not VA_RANGE[0] <= va <= VA_RANGE[1]:
            raise TrimError(f"{path}:{number}: va {words[1]} V is not a reading of the auxiliary bias")
        if code in reading:
            raise TrimError(f"{path}:{number}: code {code} read twice")
        reading[code] = va
    if not reading:
        raise TrimError(f"{path}: the va reading holds no code")
    return reading


def window(guard=SLOPE_GUARD) -> tuple[float, float]:
    """The predicted slopes' window: SLOPE_MIN to SLOPE_MAX less the model's error at each edge."""
    low, high = guard
    return round(SLOPE_MIN - low, 6), round(SLOPE_MAX - high, 6)


def slopes(p) -> tuple[float, float, float]:
    """The fit and both segment slopes of a prediction."""
    return p.im3_slope, p.im3_slope_lower, p.im3_slope_upper


def slopes_ok(p, guard=SLOPE_GUARD) -> bool:
    bottom, top = window(guard)
    return all(bottom <= s <= top for s in slopes(p))


def pick(predictions, guard=SLOPE_GUARD) -> tuple[int, list[str]]:
    """The code with the best predicted IIP3 among those whose three slopes lie
    in the guarded window, and a line on each code and on the choice.

    predictions: model.Prediction objects, as a sequence or as {code: prediction}.
    Raises NoCodeQualifies, whose lines say why, when no code qualifies.
    """
    if isinstance(predictions, dict):
        predictions = list(predictions.values())
    if not predictions:
        raise TrimError("no code was predicted")
    bottom, top = window(guard)
    lines = []
    qualified = []
    for p in sorted(predictions, key=lambda p: p.code):
        ok = slopes_ok(p, guard) and math.isfinite(p.iip3_dbm)
        verdict = "qualifies" if ok else f"slope outside {bottom:.3f} to {top:.3f}"
        fit, lower, upper = slopes(p)
        lines.append(f"code {p.code}: iip3 {p.iip3_dbm:+.2f} dBm, slope {fit:.3f} "
                     f"({lower:.3f}, {upper:.3f}), {verdict}")
        if ok:
            qualified.append(p)
    if not qualified:
        lines.append(f"no code qualifies: every code's predicted IM3 slope (the fit or a segment) lies outside "
                     f"{bottom:.3f} to {top:.3f}, the window {SLOPE_MIN} to {SLOPE_MAX} guarded by the model's "
                     f"slope error, so none of their IIP3 figures is a third-order one")
        raise NoCodeQualifies(lines)
    best = max(qualified, key=lambda p: p.iip3_dbm)
    lines.append(f"picked code {best.code}: best predicted IIP3 {best.iip3_dbm:+.2f} dBm "
                 f"of {len(qualified)} qualifying codes")
    return best.code, lines


def predictions(c: model.Characterisation, reading: dict[int, float]) -> list:
    """Each read code's prediction with ST's gate at its reading."""
    missing = sorted(set(reading) - set(c.points))
    if missing:
        raise TrimError(f"the va reading names codes {missing} that {c.path} does not hold")
    return [model.predict(c, code, va) for code, va in sorted(reading.items())]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m venla.trim",
                                 description="Pick VENLA's trim code from the va reading and the model.")
    ap.add_argument("json", type=Path, help="characterisation written by venla.characterise")
    ap.add_argument("--reading", type=Path, help="va reading (default: the one beside the JSON)")
    args = ap.parse_args(argv)
    try:
        c = model.load(args.json)
        reading = read_reading(args.reading or c.reading)
        code, lines = pick(predictions(c, reading))
    except NoCodeQualifies as error:
        print("\n".join(error.lines))
        return 2
    except (model.ModelError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
