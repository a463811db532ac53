#!/usr/bin/env python3
"""Two-tone sweep over all eight trim codes beside the model and the trim's pick (make eight-codes)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla import characterise, model, trim, twotone  # noqa: E402
from venla.iip3 import ExtractionError, fit_files  # noqa: E402
from venla.spice import SimulationError  # noqa: E402

LEVELS = (-38, -35, -32)
CODES = range(8)
PARALLEL = 6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        lna = model.load(characterise.run(folder))
        predictions = {code: model.predict(lna, code) for code in CODES}
        pick, report = trim.pick(predictions)
    except (SimulationError, ValueError, trim.TrimError) as error:
        print(f"eight_codes: trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(report), file=sys.stderr)

    try:
        records = twotone.run(folder, [(code, pin, 1) for code in CODES for pin in LEVELS], parallel=PARALLEL)
        fits = {code: fit_files([(pin, records[code, pin, 1]) for pin in LEVELS], twotone.F1, twotone.F2)
                for code in CODES}
    except (SimulationError, ExtractionError) as error:
        print(f"eight_codes: {error}", file=sys.stderr)
        return 1

    print("code  two-tone IIP3  slopes (fit, lower, upper)  model IIP3  model slopes")
    for code in CODES:
        fit, guess = fits[code], predictions[code]
        print(f"{code:4d}  {fit.iip3_dbm:+9.2f} dBm  {fit.im3_slope:5.2f} {fit.im3_slope_lower:5.2f} {fit.im3_slope_upper:5.2f}"
              f"        {guess.iip3_dbm:+7.2f} dBm  {guess.im3_slope:5.2f} {guess.im3_slope_lower:5.2f} {guess.im3_slope_upper:5.2f}")
    qualified = [code for code in CODES
                 if all(trim.SLOPE_MIN <= slope <= trim.SLOPE_MAX
                        for slope in (fits[code].im3_slope, fits[code].im3_slope_lower, fits[code].im3_slope_upper))]
    best = max(qualified or CODES, key=lambda code: fits[code].iip3_dbm)
    shortfall = fits[best].iip3_dbm - fits[pick].iip3_dbm
    verdict = "the best code" if pick == best else ("within 1 dB of the best" if shortfall <= 1.0 else "more than 1 dB under the best")
    print(f"trim picks code {pick}; the best two-tone code{'' if qualified else f' (no code has all slopes in {trim.SLOPE_MIN} to {trim.SLOPE_MAX})'} is {best}; the pick is {verdict} ({shortfall:.2f} dB)")
    for code in CODES:
        print(f"iip3_code{code}_dbm = {fits[code].iip3_dbm:.3f}")
    print(f"code = {pick}")
    print(f"best_code = {best}")
    print(f"pick_shortfall_db = {shortfall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
