"""Synthetic characterisations with known answers for the model and trim tests.

A characterisation here is what venla.characterise writes: operating points,
AC transfers on the 80 MHz grid and DC sweeps of MT, ST and Mcas. The
devices are given as Python functions of (vgs, vds, vbs) about the operating
point, so the sweeps are exact polynomials, and the network as transfers
chosen by hand.

The hand formulas, for vgs = A cos w1 t + A cos w2 t and a drain current
i = g1 v + g2 v^2 + g3 v^3 + g5 v^5 (output R i):

  tone amplitude  R (g1 A + 9/4 g3 A^3 + 25/4 g5 A^5)
  IM3 amplitude   R |3/4 eps A^3 + 25/8 g5 A^5|,  eps = g3 - g_OB

with g_OB = (2 g2^2 / 3) (2 Z(dw) + Z(2w)) when the drain current flows back
through Z into the source (the reference's equations 3 and 4 with
1 / (g1 + g(w)) written as Z(w)).
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

F1, F2, FD = 2.40e9, 2.48e9, 80e6
N1, N2 = 30, 31
R = 50.0
LEVELS = (-38.0, -35.0, -32.0)
NODES = ("gm", "ga", "s", "x", "dr", "vcas")
EXCITATIONS = ("src",) + tuple(f"inj_{n}" for n in NODES)
CAPACITANCES = ("cgg", "cgd", "cgb", "cdd", "cdg", "cdb", "csg", "csd", "csb", "cgsol", "cgdol", "cjs", "cjd")
OP = {"gm": 0.74, "ga": 0.40, "s": 0.005, "x": 0.42, "dr": 1.17, "vcas": 0.934, "va": 0.40, "st_current": 1.1e-4}
TERMINALS = {"mt": ("x", "gm", "s"), "st": ("x", "ga", "s"), "cas": ("dr", "vcas", "x")}
# ST's source on a node of its own (a coupled source coil), held at s in ST's sweep
AUX = "sa"


def grid() -> list[int]:
    return sorted({abs(m * N1 + n * N2) for m in range(-5, 6) for n in range(-5, 6) if abs(m) + abs(n) <= 5})


def emf(p_dbm: float) -> float:
    """Peak emf of a tone of p_dbm available from R."""
    return math.sqrt(8 * R * 1e-3 * 10 ** (p_dbm / 10))


def dbm_of_emf(e: float) -> float:
    return 10 * math.log10(e ** 2 / (8 * R) / 1e-3)


def zero(vgs, vds, vbs):
    return 0.0 * vgs


def _sweep(device: str, current, capacitances: dict, op: dict, nodes=NODES) -> dict:
    """Rows of node voltages, the device's drain current i_d and capacitances on the sweep grid of the device."""
    aux = AUX in nodes
    d, g, s = TERMINALS[device][:2] + ((AUX,) if aux and device == "st" else TERMINALS[device][2:])
    centre = (op[g] - op[s], op[d] - op[s], -op[s])
    if device == "cas":
        axes = {"vcas": np.arange(-5, 6) * 0.008, "dr": np.arange(-5, 6) * 0.06, "x": np.arange(-2, 3) * 0.010}
    else:
        axes = {g: np.arange(-6, 7) * 0.010, "x": np.arange(-2, 3) * 0.025, "s": np.arange(-2, 3) * 0.010}
    names = list(axes)
    column_nodes = list(nodes)
    columns = list(nodes) + ["va", "i_d"] + list(CAPACITANCES)
    rows = []
    for a in axes[names[0]]:
        for b in axes[names[1]]:
            for c in axes[names[2]]:
                nodes = dict(op)
                for name, step in zip(names, (a, b, c)):
                    nodes[name] = op[name] + step
                if aux:
                    nodes[AUX] = op[AUX] + nodes["s"] - op["s"]
                u = (nodes[g] - nodes[s] - centre[0], nodes[d] - nodes[s] - centre[1], -nodes[s] - centre[2])
                i = float(current(*u))
                caps = {k: float(f(*u)) for k, f in capacitances.items()}
                row = [nodes[n] for n in column_nodes] + [nodes["va"], i]
                row += [caps.get(k, 0.0) for k in CAPACITANCES]
                rows.append(row)
    return {"columns": columns, "rows": rows}


def characterisation(folder: Path, currents=None, capacitances=None, transfers=None, points=(4,),
                     reading=None, op=None, aux_source=False) -> Path:
    """Write a synthetic characterisation JSON (and its va reading) in folder.

    currents: device -> f(vgs, vds, vbs), the drain current about the operating point
    capacitances: device -> {name: f(vgs, vds, vbs)}, PSP's capacitances
    transfers: (excitation, signal) -> value or f(k), k the grid index (f = k 80 MHz)
    points: codes, each with the same network and operating point
    aux_source: ST's source on node sa (its operating point at s unless op gives it)
    """
    currents = currents or {}
    capacitances = capacitances or {}
    transfers = transfers or {}
    op = dict(OP if op is None else op)
    nodes = NODES + ((AUX,) if aux_source else ())
    if aux_source:
        op.setdefault(AUX, op["s"])
    ks = grid()
    table = {}
    for excitation in ("src",) + tuple(f"inj_{n}" for n in nodes):
        table[excitation] = {}
        for signal in nodes + ("va", "out"):
            value = transfers.get((excitation, signal), 0.0)
            values = [complex(value(k) if callable(value) else value) for k in ks]
            table[excitation][signal] = [[v.real, v.imag] for v in values]
    data = {
        "about": "synthetic characterisation for tests",
        "corner": {"corner": "test"},
        "case": {},
        "tones_hz": [F1, F2],
        "grid_hz": FD,
        "grid": ks,
        "r_source": R,
        "r_load": R,
        "output": "voltage at rfout",
        "points": [{"key": c, "label": f"code {c}", "code": c, "op": op, "transfers": table} for c in points],
        "sweeps": {d: _sweep(d, currents.get(d, zero), capacitances.get(d, {}), op, nodes) for d in TERMINALS},
        "reading": "va_reading.txt",
        "seconds": 0.0,
    }
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "characterisation.json"
    path.write_text(json.dumps(data))
    reading = reading if reading is not None else "".join(f"{c} {op['va']:.6f}\n" for c in points)
    (folder / "va_reading.txt").write_text(reading)
    return path


def amplifier(g1: float) -> dict:
    """The network of a bare transconductor: vgs of MT is the emf, the output
    is R times the drain current."""
    return {("src", "gm"): 1.0, ("src", "out"): g1 * R, ("inj_x", "out"): -R}


def iip3_by_hand(p_dbm: float, g1: float, eps: float, g5: float = 0.0) -> float:
    """IIP3 at one level of a transconductor with vgs = emf (see the module's formulas)."""
    a = emf(p_dbm)
    tone = abs(g1 * a + 9 / 4 * eps * a ** 3 + 25 / 4 * g5 * a ** 5)
    im3 = abs(3 / 4 * eps * a ** 3 + 25 / 8 * g5 * a ** 5)
    return p_dbm + 10 * math.log10(tone / im3)


def im3_by_hand(p_dbm: float, eps: float, g5: float = 0.0) -> float:
    """Output IM3 power of the bare transconductor, dBm into R."""
    amplitude = R * abs(3 / 4 * eps * emf(p_dbm) ** 3 + 25 / 8 * g5 * emf(p_dbm) ** 5)
    return 10 * math.log10(amplitude ** 2 / (2 * R) / 1e-3)
