"""Characterisation of VENLA for its Volterra model: one ngspice session.

One deck of the whole LNA (venla.spice.lna_deck: $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, the bench fixture with its pads) runs at the corner that
the environment gives, and in that one session:

1. at every operating point (each trim code, or each forced va), the
   operating point with no node held, the device probe of ST's drain current,
   and AC runs of the whole LNA, the 50 ohm source and the load in place:
   first the source driven, then a test current into each node where a
   nonlinear device acts (gm, ga, s, x, dr, vcas, and sa when ST's source
   has a node of its own, see lna_nodes). Each run reads those nodes
   and the output on the 80 MHz grid, from DC up, that holds every mixing
   product of the tones up to fifth order;
2. DC sweeps of the LNA's own devices, with nodes held by sources that sit
   behind 1e12 ohm and are switched to 1 milliohm by alter (finding 10 of the
   design review: a mismatch sample is swept on the instance it trims):

   - MT: gm, x and s held and swept, ga and vcas held at 0 V, so ST and Mcas
     are off;
   - ST: ga, x and s held and swept (sa, when present, held at s), gm and
     vcas at 0 V; ga spans every operating point's va, so each code's
     coefficients come from this one sweep, taken at that code's own
     operating point;
   - Mcas: vcas, dr and x held and swept, gm and ga at 0 V.

   Each sweep reads the swept device's own drain current, the sum of its
   fingers' device probes, never the current of a holding source: anything
   else on a held node (a DC sink from x to vss, leakage of the devices
   switched off) stays out of it. At each point the swept device also
   reports its capacitances (intrinsic, overlap and junction), from which
   venla.model integrates its terminal charges.

For venla.nf, each operating point also records PSP's drain thermal noise
density sid and g_m of one finger of MT, ST and Mcas (op_KEY_noise.txt),
and the run with the source driven also writes v(rfin) and v(in), the
nodes on either side of Lg (ac_KEY_src_input.txt). These are written to
files of their own, so every other output stays as it was.

The fit's coordinates are the measured node voltages (venla.model fits them),
so a hold's small series drop does not enter.

The JSON written holds everything venla.model needs; the text file
va_reading.txt holds one ``code va`` line for each code, the DC reading of
the auxiliary bias that the trim procedure starts from.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

from venla import spice
from venla.spice import SimulationError, lna_deck

F1, F2 = 2.40e9, 2.48e9
FD = F2 - F1
MAX_ORDER = 5

# Inner nodes of the LNA, as a top-level element names them. An extracted core
# may rename them; these are the only places that know the schematic's names.
NODES = {
    "gm": "xdut.gm",
    "ga": "xdut.ga",
    "s": "xdut.s",
    "x": "xdut.xcore.x",
    "dr": "xdut.dr",
    "vcas": "xdut.vcas",
    "va": "xdut.va",
}
# ST's source when venla_core gives it a port of its own (a coupled source
# coil between it and s); tied to s, or absent, it is s itself
AUX_SOURCE = "sa"
# the node behind Lg, for venla.nf (rfin, the node before it, is the bench's)
NODE_IN = "xdut.in"
# The core's transistors are found in its netlist as signoff serves it, so
# the schematic (one instance a device) and the extracted layout (one
# instance a finger, some drawn with drain and source swapped) read alike.
# A device is known by its gate net and, for Mcas, its drain.
BRANCHES = {"mt": ("gm", "x"), "st": ("ga", "x"), "cas": ("vcas", "dr")}
# each device's drain and source among NODES (ST's source is sa when it has one)
CHANNELS = {"mt": ("x", "s"), "st": ("x", "s"), "cas": ("dr", "x")}
PROBE = "@n.xdut.xcore.{}.nsg13_lv_nmos"
# PSP reports ids from whichever channel terminal sits higher to the lower
# one, so it is never negative, and a finger drawn with drain and source
# swapped reads the same ids as a straight one at the same bias (one straight
# and one swapped 2 um finger at tt, x 0.7 V, s 0.3 V, gate 0.55 V: 9.881358e-9 A
# each; with x at 0.1 V, under s, both again read +2.361040e-6 A). So every
# finger adds its ids with the sign +1, whichever way it is drawn, and the
# sum takes the sign of the device's drain-to-source voltage when it is read.
FINGER_SIGN = {"straight": 1, "swapped": 1}
# the vector that holds a swept device's own drain current
SWEPT_CURRENT = "id_{}"


def core_transistors(netlist: Path) -> list[tuple[str, str, str, str]]:
    """(instance, drain, gate, source) of each sg13_lv_nmos of venla_core in a SPICE netlist."""
    text = netlist.read_text()
    body = re.search(r"(?ims)^\.subckt\s+venla_core\b.*?$(.*?)^\.ends", text)
    if not body:
        raise SimulationError(f"{netlist} holds no venla_core")
    found = []
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != "sg13_lv_nmos":
            continue
        found.append(tuple(w.lower() for w in words[:4]))
    return found


def lna_nodes(netlist: Path, top: str) -> dict:
    """NODES, with AUX_SOURCE added when ST's source is a node apart from MT's.

    netlist: the cells that signoff serves (venla_core among them); top: the
    top level's text, whose xcore line places the core's ports.
    """
    sources = {}
    for _, drain, gate, source in core_transistors(netlist):
        for branch in ("mt", "st"):
            gate_net, drain_net = BRANCHES[branch]
            if gate == gate_net and drain == drain_net:
                sources.setdefault(branch, source)
    if sources.get("st", "s") == sources.get("mt", "s"):
        return dict(NODES)
    ports = re.search(r"(?im)^\.subckt\s+venla_core\s+(.*)$", netlist.read_text())[1].lower().split()
    xcore = re.search(r"(?im)^xcore\s+(.*)$", top)
    if xcore is None:
        raise SimulationError("the top level has no xcore line")
    nets = dict(zip(ports, xcore[1].lower().split()))
    if sources["st"] not in nets:  # an inner net of the core
        node = f"xdut.xcore.{sources['st']}"
    elif nets[sources["st"]] == nets.get(sources["mt"]):
        return dict(NODES)
    else:
        node = f"xdut.{nets[sources['st']]}"
    return {**NODES, AUX_SOURCE: node}


def core_fingers(netlist: Path) -> dict:
    """{branch: [(instance, drain net), ...]} of venla_core in a SPICE netlist."""
    fingers = {branch: [] for branch in BRANCHES}
    for name, drain, gate, source in core_transistors(netlist):
        for branch, (gate_net, drain_net) in BRANCHES.items():
            if gate == gate_net and drain_net in (drain, source):
                fingers[branch].append((name, drain))
    for branch, found in fingers.items():
        if not any(drain == BRANCHES[branch][1] for _, drain in found):
            raise SimulationError(f"{netlist}: no {branch} finger with its drain on {BRANCHES[branch][1]}")
    return fingers


def representatives(fingers: dict) -> dict:
    """{branch: (probe of one finger drawn drain to its drain net, number of fingers)}.

    The sweeps read the capacitances of that one finger and scale them by the
    count; fingers of one device share their size and bias.
    """
    chosen = {}
    for branch, found in fingers.items():
        name = next(name for name, drain in found if drain == BRANCHES[branch][1])
        chosen[branch] = (PROBE.format(name), len(found))
    return chosen


def noise_probe_lines(fingers: dict) -> tuple[str, str]:
    """Control lines that copy sid and g_m of one finger of each device into
    vectors, and the names of those vectors, for venla.nf."""
    lines, names = [], []
    for branch, (probe, _) in representatives(fingers).items():
        for quantity in NOISE_PROBES:
            lines.append(f"let nf_{quantity}_{branch} = {probe}[{quantity}]")
            names.append(f"nf_{quantity}_{branch}")
    return "\n".join(lines), " ".join(names)


def finger_sign(branch: str, drain: str) -> int:
    """The sign with which a finger's ids adds to its device's drain current
    (FINGER_SIGN): drain is the net on the finger's own drain terminal."""
    return FINGER_SIGN["straight" if drain == BRANCHES[branch][1] else "swapped"]


def current_sum_lines(fingers: dict, branch: str, vector: str) -> str:
    """Control lines that sum the ids of a device's fingers, and no other
    device's, into vector."""
    lines = [f"let {vector} = 0"]
    for name, drain in fingers[branch]:
        sign = "+" if finger_sign(branch, drain) > 0 else "-"
        lines.append(f"let {vector} = {vector} {sign} {PROBE.format(name)}[ids]")
    return "\n".join(lines)


def st_current_lines(fingers: dict) -> str:
    """Control lines that sum ST's fingers' drain currents into st_current."""
    return current_sum_lines(fingers, "st", "st_current")


def sweep_current_lines(fingers: dict, branch: str) -> tuple[str, str, str]:
    """(save lines of the ids probes of a device's fingers, control lines that
    sum them into its swept current after a sweep, that vector's name)."""
    vector = SWEPT_CURRENT.format(branch)
    saves = "\n".join(f"save {PROBE.format(name)}[ids]" for name, _ in fingers[branch])
    return saves, current_sum_lines(fingers, branch, vector), vector


def cts_current_lines(netlist: Path) -> str:
    """Control lines that sum CTs's fingers' drain currents into cts_current:
    the whole DAC current at the code, since CTs is the diode that takes it."""
    va = NODES["va"].split(".")[-1]
    # an extracted finger may have its drain and source named either way round
    names = [name for name, drain, gate, source in core_transistors(netlist) if gate == va and va in (drain, source)]
    if not names:
        raise SimulationError(f"{netlist}: no CTs, a diode on va, in venla_core")
    return "\n".join(["let cts_current = 0"] +
                     [f"let cts_current = cts_current + abs({PROBE.format(name)}[ids])" for name in names])


# PSP's drain thermal noise density (A^2/Hz) and g_m, read at each operating point
NOISE_PROBES = ("sid", "gm")
# PSP's capacitances: intrinsic cXY (-dQX/dVY, cXX = dQX/dVX), overlap, junction
CAPACITANCES = ("cgg", "cgd", "cgb", "cdd", "cdg", "cdb", "csg", "csd", "csb", "cgsol", "cgdol", "cjs", "cjd")
# nodes that take a test current in the AC runs
INJECTED = ("gm", "ga", "s", "x", "dr", "vcas")
EXCITATIONS = ("src",) + tuple(f"inj_{name}" for name in INJECTED)
READING = "va_reading.txt"

# Sweep grids, half-width and step in volts, about the operating point.
# MT and ST: the gate covers 1.7 times the two-tone peak of vgs at -32 dBm
# (about 35 mV), x and s twice their peaks (about 40 and 12 mV).
GATE_HALF, GATE_STEP = 0.060, 0.010
X_HALF, X_STEP = 0.050, 0.025
S_HALF, S_STEP = 0.020, 0.010
# Mcas: dr swings about 0.42 V peak at -32 dBm, vcas - x like x itself; its
# vgs sits in moderate inversion, where a wider window bends the fit.
VCAS_HALF, VCAS_STEP = 0.040, 0.008
DR_HALF, DR_STEP = 0.300, 0.060
XC_HALF, XC_STEP = 0.020, 0.010

OPTIONS = "reltol=1e-7 abstol=1e-11 vntol=1e-10"
FAILED_OP = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.I)


def excitations(aux: bool) -> tuple:
    """EXCITATIONS, and the test current into ST's own source when it has one."""
    return EXCITATIONS + ((f"inj_{AUX_SOURCE}",) if aux else ())


def grid_indices(max_order: int = MAX_ORDER) -> list[int]:
    """Indices k of the 80 MHz grid (f = k |f2 - f1|) that hold every mixing
    product m f1 + n f2 with |m| + |n| <= max_order; 0 stands for DC."""
    n1, n2 = round(F1 / FD), round(F2 / FD)
    ks = {abs(m * n1 + n * n2) for m in range(-max_order, max_order + 1)
          for n in range(-max_order, max_order + 1) if abs(m) + abs(n) <= max_order}
    return sorted(ks)


def _holds(nodes: dict) -> str:
    lines = []
    for name, node in nodes.items():
        lines.append(f"vhold_{name} hold_{name} 0 dc 0")
        lines.append(f"rhold_{name} hold_{name} {node} 1e12")
    return "\n".join(lines)


def _hold(name: str, value: str) -> str:
    """Control lines that hold a node at value (a number or a vector expression)."""
    return f"alter vhold_{name} dc = {value}\nalter rhold_{name} = 1e-3"


def _range(var: str, centre: str, half: float, step: float) -> str:
    """Control lines that set $var_lo, $var_hi from a centre vector."""
    return (f"let {var}_lo = {centre} - {half}\nlet {var}_hi = {centre} + {half + step / 2}\n"
            f"set {var}_lo = \"$&{var}_lo\"\nset {var}_hi = \"$&{var}_hi\"")


def deck(case: dict, folder: Path) -> str:
    """The characterisation deck for one case (see run)."""
    where = lna_nodes(Path(os.environ["SIGNOFF_NETLIST"]), spice.top_netlist())
    aux = AUX_SOURCE in where
    injected = INJECTED + ((AUX_SOURCE,) if aux else ())
    nodes = " ".join(f"v({node})" for node in where.values())
    output = "i(vhold_x)" if case["x_held"] else "v(rfout)"
    ks = grid_indices()
    kmax = ks[-1]
    fingers = core_fingers(Path(os.environ["SIGNOFF_NETLIST"]))
    devices = representatives(fingers)
    noise_lines, noise_vectors = noise_probe_lines(fingers)

    points = []
    for point in case["points"]:
        key = point["key"]
        lines = [f"* point {key}: {point['label']}",
                 f"alterparam code = {point['code']}", "reset"]
        if point.get("va") is not None:
            lines.append(_hold("va", f"{point['va']!r}"))
        lines.append("op")
        if case["vcas_offset"]:
            lines += [f"let held = v({NODES['vcas']}) + {case['vcas_offset']!r}", _hold("vcas", "held"), "op"]
        if case["x_held"]:
            lines += [f"let held = v({NODES['x']})", _hold("x", "held"), "op"]
        lines += [
            st_current_lines(fingers),
            cts_current_lines(Path(os.environ["SIGNOFF_NETLIST"])),
            f"wrdata {folder}/op_{key}.txt {nodes} st_current cts_current",
            noise_lines,
            f"wrdata {folder}/op_{key}_noise.txt {noise_vectors}",
            f"let g = v({NODES['ga']})",
            "if g < $ga_min\n  set ga_min = \"$&g\"\nend",
            "if g > $ga_max\n  set ga_max = \"$&g\"\nend",
        ]
        sources = ["vsrc"] + [f"iinj_{name}" for name in injected]
        for excitation, on in zip(excitations(aux), sources):
            lines += [f"alter @{source}[acmag] = {1 if source == on else 0}" for source in sources]
            lines += [
                f"ac lin {kmax + 1} 0 {kmax * FD}",
                f"wrdata {folder}/ac_{key}_{excitation}.txt {nodes} {output}",
            ]
            if excitation == "src":
                lines.append(f"wrdata {folder}/ac_{key}_src_input.txt v(rfin) v({NODE_IN})")
            lines.append("destroy all")
        points.append("\n".join(lines))

    # each sweep saves the node voltages, its device's fingers' ids and one
    # finger's capacitances, and writes the fingers' sum as its current
    currents = {branch: sweep_current_lines(fingers, branch) for branch in BRANCHES}

    def capacitances(branch):
        return " ".join(f"{devices[branch][0]}[{c}]" for c in CAPACITANCES)

    def sweep_saves(branch):
        return f"save {nodes} {capacitances(branch)}\n{currents[branch][0]}"

    def sweep_write(branch):
        _, lines, vector = currents[branch]
        lines = f"{lines}\nwrdata {folder}/sweep_{branch}.txt {nodes} {vector} {capacitances(branch)}"
        return lines.replace("\n", "\n  ")

    n = NODES
    # ST's own source is held with s in ST's sweep and let go with it for Mcas's
    aux_hold = f"\n{_hold(AUX_SOURCE, '$s_lo')}" if aux else ""
    aux_step = f"\n  alter vhold_{AUX_SOURCE} dc = $sv" if aux else ""
    aux_free = f"\nalter rhold_{AUX_SOURCE} = 1e12" if aux else ""
    injections = "\n".join(f"iinj_{name} 0 {where[name]} dc 0 ac 0" for name in injected)
    return f"""* test source and load of the two-tone bench
vsrc src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50

* AC test currents into the nodes where the nonlinear devices act
{injections}

* holding sources, off behind 1e12 ohm until alter switches them to 1 milliohm
{_holds(where)}

.options {OPTIONS}
.control
set wr_vecnames
set wr_singlescale
set numdgt = 12
set ga_min = 1e3
set ga_max = -1e3

{chr(10).join(points)}

* DC sweeps on this instance, about the last operating point
op
{_range('gm', f"v({n['gm']})", GATE_HALF, GATE_STEP)}
{_range('x', f"v({n['x']})", X_HALF, X_STEP)}
{_range('s', f"v({n['s']})", S_HALF, S_STEP)}
{_range('vc', f"v({n['vcas']})", VCAS_HALF, VCAS_STEP)}
{_range('dr', f"v({n['dr']})", DR_HALF, DR_STEP)}
{_range('xc', f"v({n['x']})", XC_HALF, XC_STEP)}
let ga_lo = $ga_min - {GATE_HALF}
let ga_hi = $ga_max + {GATE_HALF + GATE_STEP / 2}
set ga_lo = "$&ga_lo"
set ga_hi = "$&ga_hi"
let s_vals = vector({round(2 * S_HALF / S_STEP) + 1}) * {S_STEP} + $s_lo
let xc_vals = vector({round(2 * XC_HALF / XC_STEP) + 1}) * {XC_STEP} + $xc_lo
set s_list = ( $&s_vals )
set xc_list = ( $&xc_vals )
set appendwrite

* MT alone: ST and Mcas off
{sweep_saves('mt')}
{_hold('ga', '0')}
{_hold('vcas', '0')}
{_hold('gm', '$gm_lo')}
{_hold('x', '$x_lo')}
{_hold('s', '$s_lo')}
foreach sv $s_list
  alter vhold_s dc = $sv
  dc vhold_gm $gm_lo $gm_hi {GATE_STEP} vhold_x $x_lo $x_hi {X_STEP}
  {sweep_write('mt')}
  destroy all
end

* ST alone: MT and Mcas off
{sweep_saves('st')}
{_hold('gm', '0')}{aux_hold}
foreach sv $s_list
  alter vhold_s dc = $sv{aux_step}
  dc vhold_ga $ga_lo $ga_hi {GATE_STEP} vhold_x $x_lo $x_hi {X_STEP}
  {sweep_write('st')}
  destroy all
end

* Mcas alone: MT and ST off, s free
{sweep_saves('cas')}
{_hold('ga', '0')}
alter rhold_s = 1e12{aux_free}
{_hold('vcas', '$vc_lo')}
{_hold('dr', '$dr_lo')}
foreach xv $xc_list
  alter vhold_x dc = $xv
  dc vhold_vcas $vc_lo $vc_hi {VCAS_STEP} vhold_dr $dr_lo $dr_hi {DR_STEP}
  {sweep_write('cas')}
  destroy all
end
echo "characterisation done"
.endc
"""


# reading ngspice's files


def _table(path: Path) -> tuple[list[str], list[list[float]]]:
    """A wrdata file: (column names, rows of numbers). Repeated headers of
    appended runs are skipped."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    names, rows = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            names = words
    if names is None or not rows:
        raise SimulationError(f"{path.name} holds no data")
    if any(len(r) != len(names) for r in rows):
        raise SimulationError(f"{path.name}: rows and header differ in length")
    if not all(math.isfinite(x) for r in rows for x in r):
        raise SimulationError(f"{path.name} holds NaN or inf")
    return names, rows


def _op(path: Path, nodes: dict) -> dict:
    names, rows = _table(path)
    values = dict(zip(names[1:], rows[0][1:]))
    op = {name: values[f"v({node})"] for name, node in nodes.items()}
    op["st_current"] = values["st_current"]
    op["cts_current"] = values["cts_current"]
    return op


def _transfers(folder: Path, key: int, excitation: str, outputs: list[str]) -> dict:
    """{signal: [[re, im] at each grid index]} for one excitation."""
    ks = grid_indices()
    names, rows = _table(folder / f"ac_{key}_{excitation}.txt")
    by_k = {round(r[0] / FD): r for r in rows}
    result = {}
    for signal in outputs:
        column = names.index(signal)  # real part; the imaginary part follows
        values = []
        for k in ks:
            row = by_k.get(k)
            if row is None:
                raise SimulationError(f"AC run {excitation} at point {key} missed {k * FD:g} Hz")
            values.append([row[column], row[column + 1]])
        result[signal] = values
    return result


def _noise(folder: Path, key: int) -> dict:
    """The records of one point for venla.nf: sid and g_m of one finger of each
    device, and v(rfin), v(in) per volt of emf on the grid."""
    names, rows = _table(folder / f"op_{key}_noise.txt")
    values = dict(zip(names[1:], rows[0][1:]))
    record = {quantity: {branch: values[f"nf_{quantity}_{branch}"] for branch in BRANCHES}
              for quantity in NOISE_PROBES}
    raw = _transfers(folder, key, "src_input", ["v(rfin)", f"v({NODE_IN})"])
    record["input"] = {"rfin": raw["v(rfin)"], "in": raw[f"v({NODE_IN})"]}
    return record


def channel(branch: str, nodes: dict) -> tuple[str, str]:
    """A device's drain and source among nodes: ST's source is sa when present."""
    drain, source = CHANNELS[branch]
    if branch == "st" and AUX_SOURCE in nodes:
        source = AUX_SOURCE
    return drain, source


def _sweep(path: Path, branch: str, probe: str, count: int, nodes: dict) -> dict:
    """A device's sweep: node voltages, its own drain current i_d (drain net to
    source net, the fingers' ids given the sign of the drain-to-source
    voltage), and its one finger's capacitances scaled to all its fingers."""
    names, rows = _table(path)
    columns = {f"v({node})": name for name, node in nodes.items()}
    columns[SWEPT_CURRENT.format(branch)] = "i_d"
    columns.update({f"{probe}[{c}]": c for c in CAPACITANCES})
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    keep = [i for i, name in enumerate(names) if name in columns]
    scale = [count if columns[names[i]] in CAPACITANCES else 1 for i in keep]
    drain, source = (names.index(f"v({nodes[n]})") for n in channel(branch, nodes))
    result = []
    for r in rows:
        direction = 1.0 if r[drain] >= r[source] else -1.0
        result.append([r[i] * (direction if columns[names[i]] == "i_d" else k) for i, k in zip(keep, scale)])
    return {"columns": [columns[names[i]] for i in keep], "rows": result}


# the case


def _case(case: dict) -> dict:
    """Normalise the options of run() into the deck's case."""
    known = {"codes", "auxen", "va", "vcas_offset", "x_held"}
    unknown = set(case) - known
    if unknown:
        raise ValueError(f"unknown characterisation options: {', '.join(sorted(unknown))}")
    auxen = int(case.get("auxen", 1))
    if auxen not in (0, 1):
        raise ValueError("auxen is 0 or 1")
    va = case.get("va")
    if va is not None:
        # ST's gate bias forced: the codes are replaced, the DAC stays at code 4
        points = [{"key": i, "label": f"va {float(v):.3f} V", "code": 4, "va": float(v)} for i, v in enumerate(va)]
    else:
        codes = [int(c) for c in case.get("codes", range(8))]
        if not codes or any(c not in range(8) for c in codes):
            raise ValueError("codes lie in 0 to 7")
        points = [{"key": c, "label": f"code {c}", "code": c} for c in codes]
    return {"auxen": auxen, "points": points, "vcas_offset": float(case.get("vcas_offset", 0.0)),
            "x_held": bool(case.get("x_held", False)), "va": None if va is None else [float(v) for v in va]}


def run(folder: Path, **case) -> Path:
    """Run the characterisation deck in folder; return the path of its JSON.

    Options (the default is the LNA as built, all eight codes):
      codes=[...]        the trim codes to characterise
      auxen=0            the auxiliary transistor off (DAC off, va at vss)
      va=[...]           ST's gate bias forced to each value, in place of codes
      vcas_offset=dV     vcas held dV above its operating point
      x_held=True        x held at its operating point by an ideal source; the
                         output is then the current into that source
    Raises SimulationError when ngspice fails or leaves anything out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spec = _case(case)
    began = time.monotonic()
    log = run_deck(folder, spec)
    seconds = time.monotonic() - began
    if FAILED_OP.search(log):
        raise SimulationError(f"an operating point failed in {folder}/characterise.sp; see characterise.log")

    fingers = core_fingers(Path(os.environ["SIGNOFF_NETLIST"]))
    nodes = lna_nodes(Path(os.environ["SIGNOFF_NETLIST"]), spice.top_netlist())
    output = "i(vhold_x)" if spec["x_held"] else "v(rfout)"
    signals = [f"v({node})" for node in nodes.values()] + [output]
    names = list(nodes) + ["out"]
    points = []
    for point in spec["points"]:
        key = point["key"]
        transfers = {}
        for excitation in excitations(AUX_SOURCE in nodes):
            raw = _transfers(folder, key, excitation, signals)
            transfers[excitation] = {name: raw[signal] for name, signal in zip(names, signals)}
        points.append({**point, "op": _op(folder / f"op_{key}.txt", nodes), "transfers": transfers,
                       "nf": _noise(folder, key)})

    reading = folder / READING
    reading.write_text("".join(f"{p['key']} {p['op']['va']:.6f}\n"
                               for p in points))
    data = {
        "about": "VENLA characterisation for venla.model",
        "corner": {k[len('SIGNOFF_'):].lower(): v for k, v in os.environ.items() if k.startswith("SIGNOFF_")
                   and k not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")},
        "case": {k: v for k, v in spec.items() if k != "points"},
        "tones_hz": [F1, F2],
        "grid_hz": FD,
        "grid": grid_indices(),
        "r_source": 50.0,
        "r_load": 50.0,
        "output": "current into the source holding x" if spec["x_held"] else "voltage at rfout",
        "fingers": {branch: len(found) for branch, found in fingers.items()},
        "points": points,
        "sweeps": {branch: _sweep(folder / f"sweep_{branch}.txt", branch, *representatives(fingers)[branch], nodes)
                   for branch in BRANCHES},
        "reading": READING,
        "seconds": round(seconds, 2),
    }
    path = folder / "characterisation.json"
    path.write_text(json.dumps(data))
    return path


def run_deck(folder: Path, spec: dict) -> str:
    """Write and run the deck; clear old outputs first so none is read twice."""
    for pattern in ("sweep_*.txt", "ac_*.txt", "op_*.txt", READING):
        for old in folder.glob(pattern):
            old.unlink()
    text = lna_deck("VENLA characterisation for the Volterra model", spec["points"][0]["code"],
                    spec["auxen"], deck(spec, folder))
    return spice.run(folder, "characterise", text, ["sweep_cas.txt"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m venla.characterise",
                                 description="Characterise VENLA for its Volterra model at the environment's corner.")
    ap.add_argument("folder", type=Path)
    ap.add_argument("--codes", type=int, nargs="+")
    ap.add_argument("--auxen", type=int, default=1)
    ap.add_argument("--va", type=float, nargs="+")
    ap.add_argument("--vcas-offset", type=float, default=0.0)
    ap.add_argument("--x-held", action="store_true")
    args = ap.parse_args(argv)
    case = {"auxen": args.auxen, "vcas_offset": args.vcas_offset, "x_held": args.x_held}
    if args.codes is not None:
        case["codes"] = args.codes
    if args.va is not None:
        case["va"] = args.va
    try:
        path = run(args.folder, **case)
    except SimulationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
