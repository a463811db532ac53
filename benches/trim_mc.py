#!/usr/bin/env python3
"""VENLA trim in one mismatch sample: the code that the trim procedure picks and ST's bias."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla import characterise, model, trim  # noqa: E402
from venla.spice import SimulationError  # noqa: E402

# ST's Vgs spread is read at the middle code
SPREAD_CODE = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        lna = model.load(characterise.run(folder))
    except (SimulationError, ValueError) as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        return 1

    predictions = {code: model.predict(lna, code) for code in range(8)}
    try:
        code, report = trim.pick(predictions)
    except trim.TrimError as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        return 1
    print("\n".join(report), file=sys.stderr)

    # The model's sweep must see the very ST that the LNA biases, so its
    # current at the operating point is printed beside the LNA's own.
    swept = lna.st_current_sweep(SPREAD_CODE)
    own = lna.st_current_op(SPREAD_CODE)
    print(f"code = {code}")
    print(f"vgs_aux_mv = {lna.vgs_aux(SPREAD_CODE) * 1e3:.3f}")
    print(f"st_current_sweep_ua = {swept * 1e6:.4f}")
    print(f"st_current_op_ua = {own * 1e6:.4f}")
    print(f"st_current_error_pct = {abs(swept - own) / own * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
