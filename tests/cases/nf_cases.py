"""A synthetic characterisation with known noise-figure inputs, for tests/test_nf.py.

It is model_cases' characterisation (linear devices, constant capacitances)
with what venla.characterise records for venla.nf added: the corner's
temperature, sid and g_m of one finger of each device, and v(rfin), v(in)
at the band's edges, computed from the loop of venla.nf with known values:

    v_rfin = (1/R_s) / (1/R_s + Y_p + 1/(Z_Lg + Z_g)),   Y_p = G_p + j w C_p
    v_in   = v_rfin Z_g / (Z_Lg + Z_g)
    Z_Lg   = r_Lg + j w L_g
    Z_g    = r_Ls + g L_s / C_gate + j (w L_s - (1 + r_Ls g) / (w C_gate))

so inputs() must give C_gate, C_p and G_p back exactly.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

from cases import model_cases as M

BOLTZMANN = 1.380649e-23
TEMP_C = 27.0
T_K = 273.15 + TEMP_C

# the netlist the case is read with: coils of the design's size
NETLIST = """* coils for the noise-figure case
.subckt venla rfin rfout iref t2 t1 t0 auxen vdd vss
.param lg=7.0n ls=0.8n ld=3.72n
.ends venla
"""
LG, LS, LD = 7.0e-9, 0.8e-9, 3.72e-9
Q, F_Q = 10.0, 2.44e9
R_LG, R_LS, R_LD = (2 * math.pi * F_Q * l / Q for l in (LG, LS, LD))

# devices: linear drain currents (g_m, g_ds, g_mb) and constant capacitances
GM_MT, GM_ST = 0.030, 0.002
GM_CAS, GDS_CAS, GMB_CAS = 0.070, 0.004, 0.006
G_CAS = GM_CAS + GDS_CAS + GMB_CAS                  # into Mcas's source: 0.080 S
CDD_MT, CDD_ST, CSG_CAS, CSB_CAS = 50e-15, 100e-15, 400e-15, 150e-15
C_X = CDD_MT + CDD_ST + CSG_CAS + CSB_CAS           # 700 fF at x

# one finger each, and the kit's gamma it stands for
FINGER_GM = {"mt": 6.0e-4, "st": 1.5e-5, "cas": 3.5e-4}
GAMMA = {"mt": 0.80, "st": 0.60, "cas": 0.90}

# the gate node and the pad
C_GATE = 0.60e-12
C_PAD, G_PAD = 0.17e-12, 0.6e-3


def _const(value):
    return lambda vgs, vds, vbs: value + 0.0 * vgs


CURRENTS = {
    "mt": lambda vgs, vds, vbs: GM_MT * vgs,
    "st": lambda vgs, vds, vbs: GM_ST * vgs,
    "cas": lambda vgs, vds, vbs: GM_CAS * vgs + GDS_CAS * vds + GMB_CAS * vbs,
}
CAPACITANCES = {
    "mt": {"cdd": _const(CDD_MT)},
    "st": {"cdd": _const(CDD_ST)},
    "cas": {"csg": _const(CSG_CAS), "csb": _const(CSB_CAS)},
}


def input_side(k: int) -> tuple[complex, complex]:
    """(v_rfin, v_in) per volt of emf at grid index k."""
    w = 2 * math.pi * k * M.FD
    g = GM_MT + GM_ST
    z_lg = complex(R_LG, w * LG)
    z_g = complex(R_LS + g * LS / C_GATE, w * LS - (1 + R_LS * g) / (w * C_GATE))
    y_pad = complex(G_PAD, w * C_PAD)
    v_rfin = (1 / M.R) / (1 / M.R + y_pad + 1 / (z_lg + z_g))
    return v_rfin, v_rfin * z_g / (z_lg + z_g)


def characterisation(folder: Path, temp_c: float | None = TEMP_C, probes: bool = True) -> tuple[Path, Path]:
    """(characterisation JSON, netlist) in folder; no probes or no temperature if asked."""
    path = M.characterisation(folder, currents=CURRENTS, capacitances=CAPACITANCES)
    data = json.loads(path.read_text())
    if temp_c is not None:
        data["corner"]["temp"] = f"{temp_c:g}"
    if probes:
        rfin, node_in = [], []
        for k in data["grid"]:
            v = input_side(k) if k in (M.N1, M.N2) else (0j, 0j)
            rfin.append([v[0].real, v[0].imag])
            node_in.append([v[1].real, v[1].imag])
        for point in data["points"]:
            point["nf"] = {
                "sid": {d: 4 * BOLTZMANN * T_K * GAMMA[d] * FINGER_GM[d] for d in GAMMA},
                "gm": dict(FINGER_GM),
                "input": {"rfin": rfin, "in": node_in},
            }
    path.write_text(json.dumps(data))
    netlist = folder / "venla.sp"
    netlist.write_text(NETLIST)
    return path, netlist
