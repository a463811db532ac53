"""Transducer gain of one tone from an ngspice transient record."""

from __future__ import annotations

import argparse
import sys

import numpy as np

from venla.iip3 import ExtractionError, read_wrdata

# A clean amplifier output leaves harmonics and settling tails far below this
# share of the tone in the fit residual, so more means a garbled record.
RESIDUAL_LIMIT = 0.1


def tone_amplitude(t, v, f_hz, periods):
    """Peak amplitude of the f_hz component over the last whole periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ExtractionError("time and value columns differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ExtractionError("NaN or inf in the record")
    if np.any(np.diff(t) <= 0):
        raise ExtractionError("time does not increase")
    window = periods / f_hz
    if t[-1] - t[0] < window * (1 - 1e-6):
        raise ExtractionError(f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods")
    keep = t >= t[-1] - window * (1 + 1e-9)
    if keep.sum() < 8 * periods:
        raise ExtractionError("fewer than eight samples a period")

    # least-squares fit of cos, sin and offset
    phase = 2 * np.pi * f_hz * t[keep]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, v[keep], rcond=None)
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    residual = float(np.sqrt(np.mean((v[keep] - basis @ coefficients) ** 2)))
    if amplitude == 0 or residual > RESIDUAL_LIMIT * amplitude / np.sqrt(2):
        raise ExtractionError(f"the record is no clean tone (residual {residual:.3g} V rms, tone {amplitude:.3g} V)")
    return amplitude


def gain_db(t, v, f_hz, pin_dbm, periods, r_load=50.0):
    """Output power at f_hz into r_load over the available input power."""
    amplitude = tone_amplitude(t, v, f_hz, periods)
    pout_dbm = 10 * np.log10(amplitude**2 / (2 * r_load) / 1e-3)
    return float(pout_dbm - pin_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m venla.tone")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--pin", type=float, required=True, help="available input power in dBm")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    args = parser.parse_args(argv)
    try:
        t, v = read_wrdata(args.file)
        print(f"gain_db = {gain_db(t, v, args.freq, args.pin, args.periods):.3f}")
    except ExtractionError as error:
        print(f"tone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
