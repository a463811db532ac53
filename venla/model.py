"""Volterra model of VENLA: IM3 and IIP3 from the LNA's own DC sweeps and AC runs.

Notation follows Abbasi, Sulaiman and Teymourzadeh, "High linear low noise
amplifier based on self-biasing multiple gated transistors", Section II,
equations 1 to 5, generalised from one transistor to the three nonlinear
devices of VENLA, each with its drain, gate and source on nodes of the LNA
and its body at vss:

    MT    drain x,  gate gm,   source s
    ST    drain x,  gate ga,   source s (or sa, see below)
    Mcas  drain dr, gate vcas, source x

When venla_core gives ST's source a node of its own, sa (a coupled source
coil with MT's source on its tap), the characterisation holds sa's voltage
and the transfers of a test current into it, and ST's vgs, vds and vbs are
taken from sa: ST's drain current leaves x and enters sa.

Each device's drain current is a polynomial about its operating point in
its own vgs, vds and vbs (body to source),

    i_D = sum over (a, b, c) of  c_abc vgs^a vds^b vbs^c,

so that c_100 = g1 (gm), c_200 = g2, c_300 = g3, c_400 = g4, c_500 = g5 are
the reference's g_k (g_k = (1/k!) d^k I / dVgs^k; its equation 1 writes them
as gm, gm'/2!, gm''/3!), c_010 is the output conductance, c_001 the body
transconductance, and the others are the cross terms. Its gate, drain and
source charges are polynomials of the same form, integrated from the
device's capacitances; they carry the currents that the capacitances of the
gates and of the cascode node x take, with their own nonlinearity. The
linear terms are in the LNA's AC runs already; the terms of degree 2 and up
are the nonlinear currents.

Method of nonlinear currents. With the 50 ohm source's emf
e(t) = E cos w1 t + E cos w2 t, the response is a series in E:

    v = v1 E + v2 E^2 + v3 E^3 + v4 E^4 + v5 E^5.

Order 1 is the AC run with the source driven: v1(w) = H(w) e(w). Order n
comes from the devices' currents of order n, which use only lower orders of
the controlling voltages:

    i_D,n = sum over monomials of degree 2 and up of c_abc [vgs^a vds^b vbs^c]_n
    i_T,n(w) = j w Q_T,n(w)                     for each terminal charge Q_T
    v_n(w) = sum over nodes k of Z_k(w) J_k,n(w)

where J_k is the nonlinear current injected into node k (a drain current
leaves the drain node and enters the source node; a terminal's charge
current leaves its node) and Z_k the transfer impedance from a test current
into node k to every node and the output, from AC runs of the whole LNA at
every mixing frequency. For one transistor alone the third-order IM3 current
at 2w1 - w2 reduces to the reference's equation 2 with

    epsilon(dw, 2w) = g3 - g_OB                                        (3)
    g_OB = (2 g2^2 / 3) [2 / (g1 + g(dw)) + 1 / (g1 + g(2w))]         (4)

Here g_OB is the sum of the degree-2 terms of MT and ST mixing first-order
voltages with the second-order voltages at w2 - w1 and 2w that every
device's second-order currents set up through the network; the degree-3
terms are the direct third order, g3 among them; Mcas's terms are the
cascode node's. Each named term of the third order is added at its phase,
and the fourth and fifth orders bend the IM3 slope as the transistors do.

The spectra are carried on a grid of the two tone phases (theta1, theta2),
where a product of signals is a product of samples and the FFT gives the
component at each m w1 + n w2.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LEVELS_DBM = (-38.0, -35.0, -32.0)
AT_DBM = -35.0
MAX_ORDER = 5
PHASE_GRID = 16  # samples of each tone's phase; above 2 * MAX_ORDER, so no product aliases

# Devices: the nodes of their drain, gate and source.
DEVICES = {
    "mt": {"d": "x", "g": "gm", "s": "s"},
    "st": {"d": "x", "g": "ga", "s": "s"},
    "cas": {"d": "dr", "g": "vcas", "s": "x"},
}
COORDINATES = ("vgs", "vds", "vbs")
NODES = ("gm", "ga", "s", "x", "dr", "vcas")
EXCITATIONS = ("src",) + tuple(f"inj_{n}" for n in NODES)
# ST's own source node, present only when the core gives ST a source port
AUX_SOURCE = "sa"


def topology(aux: bool) -> tuple[tuple, dict]:
    """(nodes, device terminals): NODES and DEVICES, with ST's source on
    AUX_SOURCE when aux."""
    if not aux:
        return NODES, DEVICES
    return NODES + (AUX_SOURCE,), {**DEVICES, "st": {**DEVICES["st"], "s": AUX_SOURCE}}


CHARGES = ("qg", "qd", "qs")

# Polynomial degrees (vgs, vds, vbs, total) and fit windows, half-widths in V.
# The windows take in the sweeps of venla.characterise (a little more, so that
# grid points at the edge stay in when the centre moves by a millivolt), but
# for Mcas's vgs: its sweep moves vcas by 40 mV and x by 20 mV, 60 mV of vgs
# in moderate inversion, where a fifth-degree fit aliased Mcas's sixth and
# seventh orders into its g4, g5 and cross terms and read the sink candidate's
# null 1.2 dB low (doc/failures.rst, "Mcas fit"). Its window is vcas's 40 mV,
# about x's peak swing at -32 dBm, and its vgs and total degrees are 7, so
# that those orders have terms of their own; terms above the fifth degree
# enter no order of the series.
DEGREES = {"mt": (5, 3, 2, 5), "st": (5, 3, 2, 5), "cas": (7, 5, 2, 7)}
WINDOWS = {"mt": (0.0605, 0.052, 0.0215), "st": (0.0605, 0.052, 0.0215), "cas": (0.0405, 0.32, 0.0205)}
# The coefficient check refits over this share of the vgs window.
CHECK_SHARE = 2 / 3

# Third-order terms. Drain current: by device and monomial of degree 3, and
# degree 2 (the device's share of g_OB); charges: all of a device's together.
TERM_NAMES = ("mt_g3", "mt_cross", "mt_vds", "mt_body", "mt_gob", "mt_charge",
              "st_g3", "st_cross", "st_vds", "st_body", "st_gob", "st_charge",
              "cascode", "cascode_charge")


class ModelError(ValueError):
    """A characterisation the model cannot use, with a plain reason."""


# polynomials


def monomials(degrees) -> list[tuple[int, int, int]]:
    """Exponents (a, b, c) of vgs^a vds^b vbs^c within the degree limits."""
    da, db, dc, total = degrees
    return [(a, b, c) for a in range(da + 1) for b in range(db + 1) for c in range(dc + 1) if a + b + c <= total]


@dataclass
class Polynomial:
    """f = sum c[(a, b, c)] vgs^a vds^b vbs^c, about centre (vgs0, vds0, vbs0)."""

    coefficients: dict
    centre: tuple = (0.0, 0.0, 0.0)
    residual: float = 0.0  # rms of the fit
    points: int = 0

    def g(self, k: int) -> float:
        """The reference's g_k: c_k00."""
        return self.coefficients.get((k, 0, 0), 0.0)

    def derivative(self, orders, at=(0.0, 0.0, 0.0)) -> float:
        """d^(p+q+r) f / dvgs^p dvds^q dvbs^r at centre + at."""
        total = 0.0
        for exponent, coefficient in self.coefficients.items():
            term = coefficient
            for e, order, offset in zip(exponent, orders, at):
                if e < order:
                    term = 0.0
                    break
                term *= math.perm(e, order) * offset ** (e - order)
            total += term
        return total

    def value(self, at=(0.0, 0.0, 0.0)) -> float:
        return self.derivative((0, 0, 0), at)


def _window(coordinates, centre, window, exponents, degrees):
    """Scaled coordinates of the points inside the window, checked for enough spread."""
    scaled = (np.asarray(coordinates, dtype=float) - np.asarray(centre, dtype=float)) / window
    inside = np.all(np.abs(scaled) <= 1.0 + 1e-9, axis=1)
    if inside.sum() < 2 * len(exponents):
        raise ModelError(f"{inside.sum()} sweep points lie in the fit window, fewer than twice the "
                         f"{len(exponents)} coefficients")
    for axis, name in enumerate(COORDINATES):
        distinct = len(np.unique(np.round(scaled[inside, axis], 3)))
        if distinct <= degrees[axis]:
            raise ModelError(f"the sweep has {distinct} distinct {name} values in the window, "
                             f"too few for degree {degrees[axis]}")
    return scaled, inside


def fit(coordinates, values, centre, degrees, window) -> Polynomial:
    """Least-squares polynomial of values over the points within window of centre.

    coordinates: rows of (vgs, vds, vbs); window: half-widths. Each coordinate is
    scaled by its half-width for the solve, and the coefficients scaled back.
    """
    window = np.asarray(window, dtype=float)
    exponents = monomials(degrees)
    u, inside = _window(coordinates, centre, window, exponents, degrees)
    u = u[inside]
    values = np.asarray(values, dtype=float)[inside]
    basis = np.column_stack([np.prod(u ** np.array(e), axis=1) for e in exponents])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ solution - values) ** 2)))
    coefficients = {e: float(s / np.prod(window ** np.array(e))) for e, s in zip(exponents, solution)}
    return Polynomial(coefficients, tuple(float(c) for c in centre), residual, int(inside.sum()))


def fit_gradient(coordinates, gradients, centre, degrees, window) -> Polynomial:
    """Polynomial Q (no constant) whose gradient best matches the measured one.

    gradients: rows of (dQ/dvgs, dQ/dvds, dQ/dvbs), the device's capacitances.
    """
    window = np.asarray(window, dtype=float)
    exponents = [e for e in monomials(degrees) if sum(e) > 0]
    u, inside = _window(coordinates, centre, window, exponents, degrees)
    u = u[inside]
    g = np.asarray(gradients, dtype=float)[inside] * window  # dQ/d(scaled coordinate)
    rows, target = [], []
    for axis in range(3):
        columns = []
        for e in exponents:
            if e[axis] == 0:
                columns.append(np.zeros(len(u)))
                continue
            lowered = list(e)
            lowered[axis] -= 1
            columns.append(e[axis] * np.prod(u ** np.array(lowered), axis=1))
        rows.append(np.column_stack(columns))
        target.append(g[:, axis])
    basis, target = np.vstack(rows), np.concatenate(target)
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    scale = float(np.sqrt(np.mean(target ** 2)))
    residual = float(np.sqrt(np.mean((basis @ solution - target) ** 2))) / scale if scale > 0 else 0.0
    coefficients = {e: float(s / np.prod(window ** np.array(e))) for e, s in zip(exponents, solution)}
    return Polynomial(coefficients, tuple(float(c) for c in centre), residual, int(inside.sum()))


def charge_gradients(c: dict) -> dict:
    """Gradients in (vgs, vds, vbs) of the gate, drain and source charges from
    PSP's capacitances: intrinsic cXY = -dQX/dVY, cXX = dQX/dVX; overlap cgsol,
    cgdol (gate to source, to drain); junction cjs, cjd (source, drain to body)."""
    return {
        "qg": np.column_stack([c["cgg"] + c["cgsol"] + c["cgdol"], -c["cgd"] - c["cgdol"], -c["cgb"]]),
        "qd": np.column_stack([-c["cdg"] - c["cgdol"], c["cdd"] + c["cgdol"] + c["cjd"], -c["cdb"] - c["cjd"]]),
        "qs": np.column_stack([-c["csg"] - c["cgsol"], -c["csd"], -c["csb"] - c["cjs"]]),
    }


# the characterisation


@dataclass
class Point:
    key: int
    label: str
    code: int
    op: dict
    transfers: dict  # excitation -> signal -> complex array over the grid
    noise: dict = field(default_factory=dict)  # venla.nf's records of this point, as written


@dataclass
class Sweep:
    coordinates: np.ndarray   # rows of (vgs, vds, vbs)
    current: np.ndarray       # drain current, A
    gradients: dict           # charge -> rows of its gradient, F


@dataclass
class Device:
    """A device's nonlinear functions about one operating point."""

    ids: Polynomial
    charges: dict  # qg, qd, qs -> Polynomial


@dataclass
class Characterisation:
    path: Path
    corner: dict
    case: dict
    tones_hz: tuple
    grid_hz: float
    grid: list
    r_source: float
    r_load: float
    output: str
    points: dict  # key -> Point
    sweeps: dict  # device -> Sweep
    reading: Path
    seconds: float
    nodes: tuple = NODES       # the nodes of the network, sa among them when ST has it
    terminals: dict = field(default_factory=lambda: dict(DEVICES))  # device -> its d, g, s nodes
    _fits: dict = field(default_factory=dict, repr=False)

    def point(self, code) -> Point:
        if code not in self.points:
            raise ModelError(f"no operating point {code!r} in {self.path}; it holds {sorted(self.points)}")
        return self.points[code]

    def centre(self, device: str, code, va: float | None = None) -> tuple:
        """(vgs, vds, vbs) of a device at an operating point; ST's gate at va if given."""
        nodes = dict(self.point(code).op)
        if va is not None and device == "st":
            nodes["ga"] = va  # no DC current in Ra: the gate sits at va
        d, g, s = (nodes[self.terminals[device][t]] for t in "dgs")
        return (g - s, d - s, -s)

    def polynomial(self, device: str, code, va: float | None = None, share: float = 1.0) -> Polynomial:
        """The device's drain-current polynomial about its operating point at this code."""
        key = ("ids", device, code, va, share)
        if key not in self._fits:
            sweep = self.sweeps[device]
            window = np.array(WINDOWS[device]) * np.array([share, 1.0, 1.0])
            self._fits[key] = fit(sweep.coordinates, sweep.current, self.centre(device, code, va),
                                  DEGREES[device], window)
        return self._fits[key]

    def device(self, device: str, code, va: float | None = None) -> Device:
        """Drain current and terminal charges of a device about its operating point."""
        key = ("device", device, code, va)
        if key not in self._fits:
            sweep = self.sweeps[device]
            centre = self.centre(device, code, va)
            charges = {q: fit_gradient(sweep.coordinates, sweep.gradients[q], centre, DEGREES[device],
                                       WINDOWS[device]) for q in CHARGES}
            self._fits[key] = Device(self.polynomial(device, code, va), charges)
        return self._fits[key]

    def window_change(self, device: str, code) -> float:
        """Largest relative move of g1, g2, g3 and the output conductance when
        the vgs window shrinks to CHECK_SHARE of itself. A coefficient whose
        share of the current over the window is under 1e-9 of g1's is left out."""
        wide = self.polynomial(device, code)
        narrow = self.polynomial(device, code, share=CHECK_SHARE)
        w = np.array(WINDOWS[device])
        reference = abs(wide.g(1)) * w[0]
        moves = [0.0]
        for e in ((1, 0, 0), (2, 0, 0), (3, 0, 0), (0, 1, 0)):
            a, b = wide.coefficients[e], narrow.coefficients[e]
            if max(abs(a), abs(b)) * np.prod(w ** np.array(e)) <= 1e-9 * reference:
                continue
            moves.append(abs(a - b) / max(abs(a), abs(b)))
        return max(moves)

    def st_current_sweep(self, code) -> float:
        """ST's drain current from its fitted sweep at this code's operating point, A."""
        return self.polynomial("st", code).value()

    def st_current_op(self, code) -> float:
        """The LNA's own ST current at this code's operating point, no holds, A
        (the sum of its fingers' device probes, venla.characterise.st_current_lines)."""
        return self.point(code).op["st_current"]

    def dac_current(self, code) -> float:
        """The DAC's current into CTs at this code's operating point, A (nan
        where the characterisation does not carry it)."""
        return self.point(code).op["cts_current"]

    def x_minus_s(self, code) -> float:
        """v(x) - v(s), MT's drain to source, at this code's operating point, V."""
        op = self.point(code).op
        return op["x"] - op["s"]

    def vgs_aux(self, code) -> float:
        """v(ga) less ST's source (s, or sa) at this code's operating point, V."""
        op = self.point(code).op
        return op["ga"] - op[self.terminals["st"]["s"]]


def load(path) -> Characterisation:
    """Read a characterisation JSON written by venla.characterise."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such characterisation")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a readable JSON file ({error})") from None
    try:
        grid = [int(k) for k in data["grid"]]
        # ST's own source: its test current in the first point's AC runs
        nodes, terminals = topology(f"inj_{AUX_SOURCE}" in data["points"][0]["transfers"])
        points = {}
        for raw in data["points"]:
            transfers = {}
            for excitation in ("src",) + tuple(f"inj_{n}" for n in nodes):
                transfers[excitation] = {}
                for signal in nodes + ("out",):
                    values = np.asarray(raw["transfers"][excitation][signal], dtype=float)
                    if values.shape != (len(grid), 2) or not np.all(np.isfinite(values)):
                        raise ModelError(f"{path}: transfer {excitation} to {signal} at point {raw['key']} "
                                         f"is not {len(grid)} finite complex values")
                    transfers[excitation][signal] = values[:, 0] + 1j * values[:, 1]
            op = {name: float(raw["op"][name]) for name in nodes + ("va", "st_current")}
            # the DAC current into CTs, in characterisations that carry it
            op["cts_current"] = float(raw["op"].get("cts_current", math.nan))
            points[int(raw["key"])] = Point(int(raw["key"]), str(raw["label"]), int(raw["code"]), op, transfers,
                                            raw.get("nf", {}))
        sweeps = {}
        for device, ends in terminals.items():
            raw = data["sweeps"][device]
            rows = np.asarray(raw["rows"], dtype=float)
            columns = list(raw["columns"])
            if rows.ndim != 2 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
                raise ModelError(f"{path}: the {device} sweep is not a finite table of {len(columns)} columns")
            column = {name: rows[:, columns.index(name)] for name in columns}
            d, g, s = (column[ends[t]] for t in "dgs")
            coordinates = np.column_stack([g - s, d - s, -s])
            if "i_d" not in column:
                # written when the sweeps read the current of the source that
                # held x, which carries whatever else sits on x
                raise ModelError(f"{path}: the {device} sweep holds no device current i_d; it was written "
                                 f"by an older venla.characterise (column i_x), so run the characterisation again")
            current = column["i_d"]
            sweeps[device] = Sweep(coordinates, current, charge_gradients(column))
        characterisation = Characterisation(
            path=path, corner=dict(data.get("corner", {})), case=dict(data["case"]),
            tones_hz=tuple(float(f) for f in data["tones_hz"]), grid_hz=float(data["grid_hz"]), grid=grid,
            r_source=float(data["r_source"]), r_load=float(data["r_load"]), output=str(data["output"]),
            points=points, sweeps=sweeps, reading=path.parent / str(data["reading"]),
            seconds=float(data.get("seconds", 0.0)), nodes=nodes, terminals=terminals)
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ModelError(f"{path}: missing or garbled entry ({type(error).__name__}: {error})") from None
    if not points:
        raise ModelError(f"{path}: no operating point")
    f1, f2 = characterisation.tones_hz
    n1, n2 = f1 / characterisation.grid_hz, f2 / characterisation.grid_hz
    if abs(n1 - round(n1)) > 1e-6 or abs(n2 - round(n2)) > 1e-6:
        raise ModelError(f"{path}: the tones are not on the {characterisation.grid_hz:g} Hz grid")
    missing = [k for k in required_grid(round(n1), round(n2)) if k not in grid]
    if missing:
        raise ModelError(f"{path}: the AC runs miss the mixing frequencies "
                         f"{[k * characterisation.grid_hz for k in missing]}")
    return characterisation


def mixes(max_order: int = MAX_ORDER):
    """(m, n) of every product m w1 + n w2 up to max_order."""
    return [(m, n) for m in range(-max_order, max_order + 1) for n in range(-max_order, max_order + 1)
            if abs(m) + abs(n) <= max_order]


def required_grid(n1: int, n2: int, max_order: int = MAX_ORDER) -> list[int]:
    return sorted({abs(m * n1 + n * n2) for m, n in mixes(max_order)})


# the Volterra series on the phase grid


class PhaseGrid:
    """Signals of the two tones' phases, sampled on an N x N grid."""

    def __init__(self, n: int = PHASE_GRID):
        self.n = n

    def wave(self, spectrum: np.ndarray) -> np.ndarray:
        """Real samples from components X[m, n] (indices modulo N)."""
        return np.real(np.fft.ifft2(spectrum)) * self.n ** 2

    def spectrum(self, wave: np.ndarray) -> np.ndarray:
        return np.fft.fft2(wave) / self.n ** 2

    def index(self, m: int, n: int):
        return (m % self.n, n % self.n)


def _series_product(a: dict, b: dict, order: int) -> dict:
    """Cauchy product of two power series in E (order -> samples), up to order."""
    out = {}
    for i, x in a.items():
        for j, y in b.items():
            if i + j <= order:
                out[i + j] = out.get(i + j, 0.0) + x * y
    return out


@dataclass
class Network:
    """The linear network at one operating point on the phase grid: for each
    excitation and signal, the transfer at every mix m w1 + n w2, and jw."""

    grids: dict        # excitation -> signal -> N x N complex array
    omega: np.ndarray  # N x N, rad/s of each mix


def network(c: Characterisation, point: Point, phase: PhaseGrid) -> Network:
    f1, f2 = c.tones_hz
    n1, n2 = round(f1 / c.grid_hz), round(f2 / c.grid_hz)
    position = {k: i for i, k in enumerate(c.grid)}
    omega = np.zeros((phase.n, phase.n))
    for m, n in mixes():
        omega[phase.index(m, n)] = 2 * math.pi * (m * f1 + n * f2)
    grids = {}
    for excitation, signals in point.transfers.items():
        grids[excitation] = {}
        for signal, values in signals.items():
            g = np.zeros((phase.n, phase.n), dtype=complex)
            for m, n in mixes():
                k = m * n1 + n * n2
                t = values[position[abs(k)]]
                g[phase.index(m, n)] = t if k >= 0 else np.conj(t)
            grids[excitation][signal] = g
    return Network(grids, omega)


@dataclass
class Orders:
    """Per-order spectra of the output, and the third-order IM3 of each term."""

    output: dict       # order -> N x N spectrum of the output, per unit emf amplitude E
    terms_im3: dict    # term -> {(2, -1): complex, (-1, 2): complex}, order 3


def _term(device: str, function: str, exponent) -> str:
    if device == "cas":
        return "cascode" if function == "ids" else "cascode_charge"
    if function != "ids":
        return f"{device}_charge"
    a, b, c = exponent
    if a + b + c == 2:
        return f"{device}_gob"
    if exponent == (3, 0, 0):
        return f"{device}_g3"
    if exponent == (0, 3, 0):
        return f"{device}_vds"
    if c > 0:
        return f"{device}_body"
    return f"{device}_cross"


def volterra(net: Network, devices: dict, phase: PhaseGrid, max_order: int = MAX_ORDER,
             node_names: tuple = NODES, terminals: dict = DEVICES) -> Orders:
    """Orders 1 to max_order of every node and the output for e = cos th1 + cos th2.

    devices: name -> Device (drain-current and charge polynomials);
    node_names, terminals: the network's nodes and each device's d, g, s nodes
    (Characterisation.nodes and .terminals).
    """
    emf = np.zeros((phase.n, phase.n), dtype=complex)
    for m, n in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        emf[phase.index(m, n)] = 0.5
    src = net.grids["src"]
    nodes = {1: {node: phase.wave(src[node] * emf) for node in node_names}}
    output = {1: src["out"] * emf}
    terms = {name: {(2, -1): 0j, (-1, 2): 0j} for name in TERM_NAMES}
    jw = 1j * net.omega

    for order in range(2, max_order + 1):
        injected = {node: np.zeros((phase.n, phase.n), dtype=complex) for node in node_names}
        by_term = {}
        for name, device in devices.items():
            d, g, s = (terminals[name][t] for t in "dgs")
            u = [{k: nodes[k][g] - nodes[k][s] for k in nodes},
                 {k: nodes[k][d] - nodes[k][s] for k in nodes},
                 {k: -nodes[k][s] for k in nodes}]
            functions = {"ids": device.ids, **device.charges}
            powers = []
            for axis in range(3):
                top = max(e[axis] for f in functions.values() for e in f.coefficients)
                series = [{0: 1.0}]
                for _ in range(top):
                    series.append(_series_product(series[-1], u[axis], order))
                powers.append(series)
            for function, poly in functions.items():
                groups = {}
                for exponent, coefficient in poly.coefficients.items():
                    if sum(exponent) < 2:
                        continue  # constant and linear: in the AC network
                    a, b, cc = exponent
                    product = _series_product(_series_product(powers[0][a], powers[1][b], order),
                                              powers[2][cc], order)
                    if order in product:
                        term = _term(name, function, exponent)
                        groups[term] = groups.get(term, 0.0) + coefficient * product[order]
                for term, wave in groups.items():
                    spectrum = phase.spectrum(wave)
                    if function == "ids":  # drain to source through the device
                        currents = {d: -spectrum, s: spectrum}
                    else:  # the terminal's charge current leaves its node
                        currents = {{"qg": g, "qd": d, "qs": s}[function]: -jw * spectrum}
                    for node, current in currents.items():
                        injected[node] = injected[node] + current
                        by_term.setdefault(term, {}).setdefault(node, 0.0)
                        by_term[term][node] = by_term[term][node] + current
        nodes[order] = {node: phase.wave(sum(net.grids[f"inj_{k}"][node] * injected[k] for k in node_names))
                        for node in node_names}
        output[order] = sum(net.grids[f"inj_{k}"]["out"] * injected[k] for k in node_names)
        if order == 3:
            for term, currents in by_term.items():
                for mix in terms[term]:
                    i = phase.index(*mix)
                    terms[term][mix] += sum(net.grids[f"inj_{k}"]["out"][i] * j[i] for k, j in currents.items())
    return Orders(output, terms)


# prediction


@dataclass
class Term:
    iip3_dbm: float    # IIP3 with this third-order term alone
    phase_deg: float   # its IM3 phase relative to MT's g3 term
    im3: complex       # output IM3 phasor per E^3


@dataclass
class Product:
    """One IM3 product (lower at 2 w1 - w2, upper at 2 w2 - w1) over the levels."""

    im3_dbm: dict              # level -> output IM3, dBm
    iip3_levels_dbm: dict      # level -> IIP3 at that level
    iip3_dbm: float            # at AT_DBM
    im3_slope: float           # least-squares over LEVELS_DBM
    im3_slope_lower: float     # segment between the two lowest levels
    im3_slope_upper: float     # segment between the two highest levels
    fifth_share: float         # |fifth-order IM3| / |IM3| at AT_DBM


@dataclass
class Prediction:
    code: int
    label: str
    iip3_dbm: float            # at AT_DBM, from the worse IM3 product
    im3_slope: float           # least-squares over LEVELS_DBM, worse product
    im3_slope_lower: float
    im3_slope_upper: float
    im3_dbm: dict              # level -> the worse product's IM3, dBm
    tone_dbm: dict             # level -> mean output tone, dBm
    iip3_levels_dbm: dict      # level -> the worse product's IIP3 at that level
    im3_side: str              # the worse product: the larger IM3 at AT_DBM
    iip3_third_dbm: float      # third order alone, the sum of the terms
    gain_db: float             # small-signal transducer gain (voltage output into r_load)
    terms: dict                # name -> Term
    groups: dict               # name -> IIP3 of summed terms
    products: dict = field(default_factory=dict)  # "lower", "upper" -> Product
    x_swing: float = math.nan  # |v(x)| / |v(gm) - v(s)| at the tones, first order


def available_dbm(emf: float, r_source: float) -> float:
    """Available power of a tone of emf amplitude emf from r_source, dBm."""
    return 10 * math.log10(emf ** 2 / (8 * r_source) / 1e-3)


def emf_of(p_dbm: float, r_source: float) -> float:
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def predict(c: Characterisation, code, va: float | None = None) -> Prediction:
    """IM3, IIP3 and slopes at one operating point; ST's gate at va if given
    (the trim's DC reading), else at its operating point."""
    point = c.point(code)
    phase = PhaseGrid()
    devices = {name: c.device(name, code, va if name == "st" else None) for name in DEVICES}
    net = network(c, point, phase)
    orders = volterra(net, devices, phase, node_names=c.nodes, terminals=c.terminals)

    def power(phasor):
        amplitude = 2 * abs(phasor)  # a real signal: X e^jwt + its conjugate
        return 10 * math.log10(max(amplitude ** 2 / (2 * c.r_load) / 1e-3, 1e-300))

    tones = ((1, 0), (0, 1))
    sides = {"lower": (2, -1), "upper": (-1, 2)}
    levels = np.array(LEVELS_DBM)
    tone_dbm = {}
    im3_sides = {side: {} for side in sides}
    fifth = {side: 0.0 for side in sides}
    for level in LEVELS_DBM:
        e = emf_of(level, c.r_source)

        def at(mix):
            return sum(e ** k * orders.output[k][phase.index(*mix)] for k in orders.output)

        tone_dbm[level] = 0.5 * sum(power(at(mix)) for mix in tones)
        for side, mix in sides.items():
            total = at(mix)
            im3_sides[side][level] = power(total)
            if level == AT_DBM and 5 in orders.output:
                fifth[side] = abs(e ** 5 * orders.output[5][phase.index(*mix)]) / max(abs(total), 1e-300)

    products = {}
    for side in sides:
        im3 = np.array([im3_sides[side][p] for p in LEVELS_DBM])
        iip3_levels = {p: p + 0.5 * (tone_dbm[p] - im3_sides[side][p]) for p in LEVELS_DBM}
        products[side] = Product(
            im3_dbm=dict(im3_sides[side]), iip3_levels_dbm=iip3_levels,
            iip3_dbm=float(np.interp(AT_DBM, levels, [iip3_levels[p] for p in LEVELS_DBM])),
            im3_slope=float(np.polyfit(levels, im3, 1)[0]),
            im3_slope_lower=float((im3[1] - im3[0]) / (levels[1] - levels[0])),
            im3_slope_upper=float((im3[2] - im3[1]) / (levels[2] - levels[1])),
            fifth_share=float(fifth[side]))
    worse = min(products, key=lambda side: products[side].iip3_dbm)
    figure = products[worse]

    # x against MT's vgs at the tones, first order
    src = net.grids["src"]
    x_swing = float(np.mean([abs(src["x"][phase.index(*t)]) / abs(src["gm"][phase.index(*t)] - src["s"][phase.index(*t)])
                             for t in tones]))

    # third order, term by term, on the worse side at AT_DBM
    mix = sides[worse]
    y1 = [abs(orders.output[1][phase.index(*t)]) for t in tones]
    first_tone = math.sqrt(y1[0] * y1[1])  # the mean of the two tones in dB

    def iip3_alone(phasor):
        if abs(phasor) == 0:
            return math.inf
        return available_dbm(1.0, c.r_source) + 10 * math.log10(first_tone / abs(phasor))

    reference = orders.terms_im3["mt_g3"][mix]
    terms = {}
    for name in TERM_NAMES:
        phasor = orders.terms_im3[name][mix]
        relative = math.degrees(np.angle(phasor / reference)) if abs(reference) > 0 and abs(phasor) > 0 else 0.0
        terms[name] = Term(iip3_alone(phasor), relative + 0.0, complex(phasor))

    def alone(names):
        return iip3_alone(sum(terms[n].im3 for n in names))

    groups = {
        "g_ob": alone(["mt_gob", "st_gob"]),
        "mt": alone([n for n in TERM_NAMES if n.startswith("mt_")]),
        "st": alone([n for n in TERM_NAMES if n.startswith("st_")]),
        "pair": alone([n for n in TERM_NAMES if not n.startswith("cascode")]),
        "cascode_node": alone(["cascode", "cascode_charge"]),
    }
    third = iip3_alone(orders.output[3][phase.index(*mix)])
    # transducer gain of a voltage output: |v_out / e|^2 4 R_s / R_L, each tone's |v/e| being 2 y1
    gain = 10 * math.log10((2 * y1[0]) * (2 * y1[1]) * 4 * c.r_source / c.r_load)
    return Prediction(point.key, point.label, figure.iip3_dbm, figure.im3_slope, figure.im3_slope_lower,
                      figure.im3_slope_upper, figure.im3_dbm, tone_dbm, figure.iip3_levels_dbm, worse, third,
                      gain, terms, groups, products, x_swing)


# command line


def report(c: Characterisation, p: Prediction) -> list[str]:
    """A few lines on one prediction and the coefficients behind it."""
    k = p.code
    lines = [f"{p.label}: iip3_dbm {p.iip3_dbm:+.2f}  slope {p.im3_slope:.3f} ({p.im3_slope_lower:.3f}, "
             f"{p.im3_slope_upper:.3f})  third order alone {p.iip3_third_dbm:+.2f}  worse IM3 {p.im3_side}  "
             f"gain {p.gain_db:.2f} dB",
             "  im3_dbm " + "  ".join(f"{lv:g}: {p.im3_dbm[lv]:.2f}" for lv in LEVELS_DBM),
             "  products: " + "  ".join(
                 f"{side} {q.iip3_dbm:+.2f} dBm slopes {q.im3_slope:.3f} ({q.im3_slope_lower:.3f}, {q.im3_slope_upper:.3f})"
                 f" fifth share {q.fifth_share:.3f}" for side, q in p.products.items()) + f"  x/vgs {p.x_swing:.2f}",
             "  terms, IIP3 alone / phase to mt_g3: " + "  ".join(
                 f"{n} {t.iip3_dbm:+.1f}/{t.phase_deg:+.0f}" for n, t in p.terms.items()),
             "  groups: " + "  ".join(f"{n} {v:+.1f}" for n, v in p.groups.items())]
    mt, st, cas = (c.polynomial(d, k) for d in DEVICES)
    lines.append(f"  MT g1 {mt.g(1) * 1e3:.2f} mS g3 {mt.g(3) * 1e3:.1f} mA/V3 | ST g1 {st.g(1) * 1e3:.2f} mS "
                 f"g3 {st.g(3) * 1e3:.1f} mA/V3 | Mcas g1 {cas.g(1) * 1e3:.1f} mS | vgs_aux {c.vgs_aux(k) * 1e3:.1f} mV"
                 f" | ST {c.st_current_sweep(k) * 1e6:.3f} uA swept, {c.st_current_op(k) * 1e6:.3f} uA op"
                 f" | window move {max(c.window_change(d, k) for d in DEVICES) * 100:.2f} %")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m venla.model", description="VENLA Volterra model: every code's prediction.")
    ap.add_argument("json", type=Path)
    args = ap.parse_args(argv)
    try:
        c = load(args.json)
        for key in sorted(c.points):
            print("\n".join(report(c, predict(c, key))))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
