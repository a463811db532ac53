"""Reading ngspice two-port S-parameters (Touchstone written by ``wrs2p``)."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

# Relative tolerance on frequencies (Touchstone files print ~7 digits).
F_RTOL = 1e-9


def read(path) -> skrf.Network:
    """Read a two-port Touchstone file.

    Missing file -> FileNotFoundError; anything unreadable, not a two-port,
    empty or holding NaN/inf -> ValueError.
    """
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        net = skrf.Network(str(p))
    except Exception as exc:  # scikit-rf raises many kinds on bad input
        raise ValueError(f"{path}: cannot read as Touchstone: {exc}") from None
    if net.nports != 2:
        raise ValueError(f"{path}: {net.nports}-port data, a two-port is needed")
    if len(net.f) == 0:
        raise ValueError(f"{path}: no frequency points")
    if not (np.all(np.isfinite(net.s)) and np.all(np.isfinite(net.f))):
        raise ValueError(f"{path}: NaN or inf in the data")
    if np.any(np.diff(net.f) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    return net


def _db(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _check_inside(network: skrf.Network, f_hz: float, what: str) -> None:
    f = network.f
    lo, hi = f[0] * (1 - F_RTOL), f[-1] * (1 + F_RTOL)
    if not (math.isfinite(f_hz) and lo <= f_hz <= hi):
        raise ValueError(f"{what} {f_hz:g} Hz is outside the data {f[0]:g}..{f[-1]:g} Hz")


def s21_db(network: skrf.Network, f_hz: float) -> float:
    """|S21| in dB at f_hz, linear interpolation of the dB values between points."""
    _check_inside(network, f_hz, "frequency")
    f = network.f
    return float(np.interp(min(max(f_hz, f[0]), f[-1]), f, _db(network.s[:, 1, 0])))


def s11_max_db(network: skrf.Network, f_lo: float, f_hi: float) -> float:
    """Largest |S11| in dB over the data points with f_lo <= f <= f_hi."""
    if not f_lo <= f_hi:
        raise ValueError(f"band {f_lo:g}..{f_hi:g} Hz: lower edge above upper edge")
    _check_inside(network, f_lo, "band edge")
    _check_inside(network, f_hi, "band edge")
    f = network.f
    sel = (f >= f_lo * (1 - F_RTOL)) & (f <= f_hi * (1 + F_RTOL))
    if not np.any(sel):
        raise ValueError(f"band {f_lo:g}..{f_hi:g} Hz holds no data point")
    return float(np.max(_db(network.s[sel, 0, 0])))


def rollett(network: skrf.Network) -> tuple[np.ndarray, np.ndarray]:
    """(K, |delta|) at every frequency point.

    K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|), delta = S11 S22 - S12 S21.
    A unilateral point (S12 S21 = 0) gives K = +inf.
    """
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    num = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2
    den = 2.0 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(den > 0, num / np.where(den > 0, den, 1.0), np.copysign(np.inf, num))
    return k, delta


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m venla.sparam", description="Figures from an ngspice .s2p file.")
    ap.add_argument("files", nargs="+", metavar="FILE")
    ap.add_argument("--s21-at", type=float, metavar="HZ", help="frequency for s21_db")
    ap.add_argument("--band", type=float, nargs=2, metavar=("LO", "HI"), help="band for s11_max_db")
    ap.add_argument("--stability", action="store_true", help="print k_min and delta_max over all points, with the frequency of each")
    args = ap.parse_args(argv)
    if args.s21_at is None and args.band is None and not args.stability:
        ap.error("nothing to do: give --s21-at, --band or --stability")
    lines = []
    try:
        for name in args.files:
            lines += _figures(read(name), args)
    except (OSError, ValueError) as exc:
        print(f"sparam: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _figures(net, args):
    lines = []
    if args.s21_at is not None:
        lines.append(f"s21_db = {s21_db(net, args.s21_at):.3f}")
    if args.band is not None:
        lines.append(f"s11_max_db = {s11_max_db(net, *args.band):.3f}")
    if args.stability:
        k, delta = rollett(net)
        worst_k, worst_delta = int(np.argmin(k)), int(np.argmax(delta))
        lines.append(f"k_min = {float(k[worst_k]):.4f}")
        lines.append(f"k_min_ghz = {net.f[worst_k] / 1e9:.4f}")
        lines.append(f"delta_max = {float(delta[worst_delta]):.4f}")
        lines.append(f"delta_max_ghz = {net.f[worst_delta] / 1e9:.4f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
