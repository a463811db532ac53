#!/usr/bin/env python3
"""Transconductor variants on the Volterra model: each is a copy of the project
with a few netlist edits, run through the model, sparam, noise and power benches.

    python3 sizing/variants.py                  list the variants
    python3 sizing/variants.py NAME [CORNER]    run one (tt by default)
    python3 sizing/variants.py NAME [CORNER] --bench BENCH
                                                one more bench of the LNA on it

For every code it prints both IM3 products (lower at 2 f1 - f2, upper at
2 f2 - f1): the IIP3 at -35 dBm, the fit and segment slopes, and the
fifth-order share of IM3 at -35 dBm, |fifth order| / |IM3|. Beside them go
x's swing against MT's vgs, the third order alone, and how far ST's g3 alone
could take it. IM3 is linear in ST's g3 term B, so with the rest A the best
any ST g3 can do is |A + kB| at k = -Re(A B*)/|B|^2: the floor. Its angle
between A and B tells why: at 180 degrees ST can cancel the rest, at 150 it
can take off only half.

Last come the rows of the sparam, noise and power benches, the trim's pick,
where the third order has its smallest magnitude (the trim is a lever only
when that lies strictly inside codes 1 to 6), and the figure of merit
10 log10(G IIP3 / ((F - 1) P)) at the pick, with G from S21 at 2.44 GHz, F
from the band's worst NF, P in mW and IIP3 in mW from the model.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla import model, sparam, trim  # noqa: E402
import slope_guard  # noqa: E402

CORE, BIAS, TOP = "ip/venla_core.sp", "ip/venla_bias.sp", "ip/venla.sp"
MT = (CORE, r"^xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50", "xmt x gm s vss sg13_lv_nmos w={w}u l={l}u ng=50")
CTM = (CORE, r"^xcm xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1", "xcm xr vb vss vss sg13_lv_nmos w={f}u l={l}u ng=1")
ST = (CORE, r"^xst x ga s vss sg13_lv_nmos w=160u l=0.13u ng=80", "xst x ga s vss sg13_lv_nmos w={w}u l=0.13u ng={n}")
MCAS = (CORE, r"^xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200", "xmc dr vcas x vss sg13_lv_nmos w={w}u l={l}u ng={n}")
TUNING = (TOP, r"^\.param lg=7.0n ls=0.8n ld=3.72n", ".param lg={lg}n ls={ls}n ld={ld}n")
MARGIN = (BIAS, r"^xmargin top mid vss rppd w=11.9u l=10u", "xmargin top mid vss rppd w=11.9u l={l}u")
COIL = "ip/venla_coil.sp"
# direction 3: ST's source on a node of its own, sa, at the far end of a
# tapped source coil whose lower winding is Ls with MT's source on the tap
CORE_PORTS = (CORE, r"^\.subckt venla_core gm ga s dr vb va vcas ref vss$", ".subckt venla_core gm ga s sa dr vb va vcas ref vss")
ST_SA = (CORE, r"^xst x ga s vss sg13_lv_nmos w=160u l=0.13u ng=80",
         "* ST's source on sa, the top of the tapped source coil, so that its vgs lags MT's\n"
         "xst x ga sa vss sg13_lv_nmos w={w}u l=0.13u ng={n}")
# ST's source on a tap of the source coil below MT's: Ls as two aiding windings,
# s at the top, sa at the tap, vss at the bottom, so v(sa) is about a v(s)
LS_PLAIN_TAP = (TOP, r"^xls s vss venla_coil l=\{ls\}$",
                "* Ls as two coupled windings; ST's source sits on the tap, a = {a} of v(s)\n"
                "xls sa vss s venla_coil_tap lb={lb}n lu={lu}n k={k}")
ST_SA_TAP = (CORE, r"^xst x ga s vss sg13_lv_nmos w=(\d+)u l=0.13u ng=(\d+)",
             "* ST's source on sa, a tap of the source coil below MT's\nxst x ga sa vss sg13_lv_nmos w=\\1u l=0.13u ng=\\2")
XCORE_SA = (TOP, r"^xcore gm ga s dr iref va vcas ref vss venla_core$", "xcore gm ga s sa dr iref va vcas ref vss venla_core")
TAP_CELL = (COIL, r"^\.ends venla_coil$", "\n".join([
    ".ends venla_coil",
    "",
    "* venla_coil_tap: a tapped coil, two coupled windings of Q = 10 each at 2.44 GHz.",
    "* The lower winding lb runs from the tap to the bottom, the upper lu from the",
    "* top to the tap, dots at the tap and the top, so the windings aid: with little",
    "* current drawn at the top, v(top) = v(tap) (1 + k sqrt(lu / lb)).",
    ".subckt venla_coil_tap tap bottom top lb=1n lu=1n k=0.8",
    "llow tap mlow {{lb}}",
    "rlow mlow bottom {{2*3.14159265*2.44e9*lb/10}}",
    "lup top mup {{lu}}",
    "rup mup tap {{2*3.14159265*2.44e9*lu/10}}",
    "kwind llow lup {{k}}",
    ".ends venla_coil_tap"]))
LS_TAP = (TOP, r"^xls s vss venla_coil l=\{ls\}$",
          "* Ls is the tapped coil's lower winding; ST's source sits at its top, a = {a} times v(s)\n"
          "xls s vss sa venla_coil_tap lb={{ls}} lu={lu}n k={k}")
CGX = (TOP, r"^xcgx in s cap_cmim w=12u l=12u", "xcgx in s cap_cmim w={w}u l={w}u")
REF = (CORE, r"^xref ref vb vss vss sg13_lv_nmos w=16u l=0.13u ng=10", "xref ref vb vss vss sg13_lv_nmos w={w}u l=0.13u ng=10")
EDGE = (BIAS, r"^xedge edge vb vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9", "xedge edge vb vss vss sg13_lv_nmos w={w}u l=0.13u ng=9")
# the other sign: a resistor from vdd into x, kept after CTs in the core (the core gains a
# vdd port); Mcas then carries (vdd - x) / R less than the pair
X_FEED = [(CORE, r"^(xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8)$",
           "\\1\n\n* DC feed into x: Mcas carries (vdd - x) / R less than the pair\nxxfeed vdd x vss rppd w={w}u l={l}u"),
          (CORE, r"^\.subckt venla_core gm ga s dr vb va vcas ref vss$", ".subckt venla_core gm ga s dr vb va vcas ref vss vdd"),
          (TOP, r"^xcore gm ga s dr iref va vcas ref vss venla_core$", "xcore gm ga s dr iref va vcas ref vss vdd venla_core")]
TAP = (TOP, r"^xc2 rfout vss cap_cmim w=36u l=36u", "xc2 rfout vss cap_cmim w={w}u l={w}u")
REPLICA = (BIAS, r"^xcasreplica vcas vcas top vss sg13_lv_nmos w=14u l=0.13u ng=14",
           "xcasreplica vcas vcas top vss sg13_lv_nmos w={w}u l={l}u ng={n}")
# a resistor from x to vss, kept after CTs in the core: Mcas then carries MT's and ST's
# current plus (x - vss) / R. The characterisation's sweeps read each device's own drain
# current, so the sink stays out of them; a resistor adds no third order of its own.
X_SINK = (CORE, r"^(xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8)$",
          "\\1\n\n* DC sink at x: Mcas carries (x - vss) / R more than the pair\nxxsink x vss vss rppd w={w}u l={l}u")

# the DAC's base cell in the copy's venla_trim (a DAC law tried on the model, never in ip/):
# l = 4 um makes it about a quarter of a unit; DAC_NO_BASE leaves code 0 with no current
TRIM = "ip/venla_trim.sp"
DAC_BASE = (TRIM, r"^xub_1 db vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 .*$",
            "xub_1 db vbp vdd vdd sg13_lv_pmos w=1u l={l}u ng=1 $ base of about 1/{l} unit (sizing/variants.py)")
DAC_NO_BASE = (TRIM, r"^xub_1 db vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 .*$",
               "* base cell left out (sizing/variants.py): code 0 carries no current")
# the DAC's cells replaced by a law: ST's current K u (base + code) p from vdd into va, with p
# one factor for each process of the kit's corners (read from its corner parameter
# sg13g2_lv_nmos_dphibo: 1.207 ss, 0.9915 tt, 0.8137 ff), a stand-in for a unit that tracks
# device density, and no temperature slope. Never a circuit of the IP.
DAC_LAW = (TRIM, r"(?s)^\* base, always on with auxen.*?^cwd0 d0 vss 1f$", "\n".join([
    "* DAC law stand-in (sizing/variants.py): {u} uA into CTs a code, base {base} codes, times {pss} at ss,",
    "* {ptt} at tt and {pff} at ff, flat in temperature; the pins switch it as the cells would",
    "bdac vdd va i = {{{u}e-6*(sg13g2_lv_nmos_dphibo > 1.1 ? {pss} : (sg13g2_lv_nmos_dphibo > 0.9 ? {ptt} : {pff}))}}"
    " * ({base} + 4*u(v(t2) - 0.5*v(vdd)) + 2*u(v(t1) - 0.5*v(vdd)) + u(v(t0) - 0.5*v(vdd)))"
    " * u(v(auxen) - 0.5*v(vdd))",
    "",
    "* auxen low: hold va at vss",
    "xpd va ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
    "",
    "* estimated wire loads",
    "cwva va vss 5f",
    "cwvbp vbp vss 5f"]))

# the same with a temperature slope tc (per K, about 27 C) on the unit
DAC_LAW_T = (DAC_LAW[0], DAC_LAW[1], DAC_LAW[2].replace(
    "flat in temperature", "{tc} a kelvin from 27 C").replace(
    " * u(v(auxen) - 0.5*v(vdd))", " * (1 + {tc}*(temper - 27)) * u(v(auxen) - 0.5*v(vdd))", 1))


def edit(rule, **values):
    path, pattern, replacement = rule
    return path, pattern, replacement.format(**values)


def sink(lg, ld, c2=None, st=None):
    """Mcas 1120 um over a 2 mA rppd sink at x (X_SINK), with C2, ST and the tuning."""
    edits = [edit(MCAS, w=1120, l=0.13, n=280), edit(X_SINK, w=4, l=3)]
    if c2 is not None:
        edits.append(edit(TAP, w=c2))
    if st is not None:
        edits.append(edit(ST, w=st, n=st // 2))
    return edits + [edit(TUNING, lg=lg, ls=0.8, ld=ld)]


def long_cascode_sink(mcas_w, sink_l, c2, st, lg, ld):
    """A 0.18 um Mcas (mcas_w um, 4 um fingers, its replica 19.6 x 0.18 um) over an
    rppd sink at x (4 um wide, sink_l um long), C2, ST and the tuning."""
    return [edit(MCAS, w=mcas_w, l=0.18, n=round(mcas_w / 4)), edit(X_SINK, w=4, l=sink_l), edit(TAP, w=c2),
            edit(ST, w=st, n=st // 2), edit(REPLICA, w=19.6, l=0.18, n=14), edit(TUNING, lg=lg, ls=0.8, ld=ld)]


def main_transistor(finger, length):
    return [edit(MT, w=round(50 * finger, 2), l=length), edit(CTM, f=finger, l=length)]


def tapped_source(lu, k, st_width=160, tuning=None):
    """ST's source at the top of a tapped source coil: Ls below the tap carries
    MT's and ST's current, the upper winding (lu nH, coupling k) only ST's.
    v(sa) = a v(s) with a = 1 + k sqrt(lu / ls), so ST's vgs lags MT's by
    about atan((a - 1) 0.37) (v(s) / vgs of MT about j0.37). tuning: (lg, ls,
    ld) in nH, the match and tank retuned; None keeps 7.0, 0.8 and 3.72."""
    ls = 0.8 if tuning is None else tuning[1]
    a = 1 + k * math.sqrt(lu / ls)
    edits = [edit(CORE_PORTS), edit(ST_SA, w=st_width, n=st_width // 2), edit(XCORE_SA), edit(TAP_CELL),
             edit(LS_TAP, lu=lu, k=k, a=f"{a:.2f}")]
    if tuning is not None:
        edits.append(edit(TUNING, lg=tuning[0], ls=tuning[1], ld=tuning[2]))
    return edits
def plain_tap(a, k=0.8, ls=0.8):
    """ST's source on a tap of Ls at a of v(s): the lower winding lb and the upper lu
    of an aiding pair at coupling k, lb + lu + 2 k sqrt(lb lu) = ls, and
    a = (lb + k sqrt(lb lu)) / ls when the tap draws little current."""
    # with r = sqrt(lu / lb): ls = lb (1 + r^2 + 2 k r) and a ls = lb (1 + k r)
    low, high = 0.0, 50.0
    for _ in range(200):
        r = (low + high) / 2
        if (1 + k * r) / (1 + r * r + 2 * k * r) > a:
            low = r
        else:
            high = r
    lb = ls / (1 + r * r + 2 * k * r)
    return [edit(CORE_PORTS), edit(ST_SA_TAP), edit(XCORE_SA), edit(TAP_CELL),
            edit(LS_PLAIN_TAP, lb=f"{lb:.4f}", lu=f"{lb * r * r:.4f}", k=k, a=a)]


def sink_candidate(sink_ma, mcas_l, st, c2, tap=None, mcas_density=None):
    """An rppd sink of sink_ma from x (4 um wide, about 282 ohm a square with
    x near 0.42 V), Mcas at length mcas_l sized for the pair's 5 mA plus the sink
    at its density (um per mA: 155 at 0.13 um as built, 220 at 0.18 um unless
    mcas_density says), 4 um fingers, ST st um (2 um fingers), C2 c2 um square,
    and ST's source on a tap of Ls at tap of v(s) when given. Run with
    --next-bias, which sets x - s, so the vcas replica's size does not enter."""
    density = mcas_density or {0.13: 155, 0.15: 180, 0.16: 195, 0.18: 220, 0.2: 245}[mcas_l]
    width = 4 * round(density * (5.0 + sink_ma) / 4)
    length = round(4 * 0.42 / (sink_ma * 1e-3) / 282, 2)
    edits = [edit(MCAS, w=width, l=mcas_l, n=width // 4), edit(X_SINK, w=4, l=length), edit(TAP, w=c2),
             edit(ST, w=st, n=st // 2)]
    return edits + (plain_tap(tap) if tap is not None else [])


def main_transistor_replicas(finger):
    """MT and CTm at a new finger, with the devices on vb made of CTm's fingers
    (the DAC reference, ten, and MT's edge replica, nine) scaled with it, so
    that the DAC's unit current and x - s keep their currents."""
    return main_transistor(finger, 0.13) + [edit(REF, w=round(10 * finger, 3)), edit(EDGE, w=round(9 * finger, 3))]


VARIANTS = {
    "as_built": [],
    # the sink transconductor, judged centred and wire-loaded with --next-bias, five corners
    # (doc/records/attempt_NAME.txt). Floors below are tt, ss_cold, ss_hot, ff_hot in dBm.
    # No tap: floors +21.7, +15.2, +10.1, +3.3; smallest third order at 5, 2, 1, 6. Fails at
    # ff_hot, where Mcas's charge leaves -0.39 across ST's axis and its current term only +0.03.
    "sink_06m_l018": sink_candidate(0.6, 0.18, st=256, c2=18),
    # floors +26.5, +8.5, +7.0, +6.4, but the tap makes ST stronger at ss, whose third order is
    # then smallest at code 0 (null at 15 uA at ss_cold, under code 0 at ss_hot), and at 7 at ff_hot
    "sink_06m_l018_tap05": sink_candidate(0.6, 0.18, st=256, c2=18, tap=0.5),
    # first round, two knobs at a time against sink_06m_l018_tap05: Mcas's length toward
    # ff_hot (finding 43). Failed: tt falls to +3.3 and +4.8 (the cascode's current term
    # leaves +0.49 across there), ss_hot to +5.4 and +3.7, while ff_hot rises to +17.4 and +10.1
    "sink_06m_l013_tap05": sink_candidate(0.6, 0.13, st=256, c2=18, tap=0.5),
    "sink_06m_l015_tap05": sink_candidate(0.6, 0.15, st=256, c2=18, tap=0.5),
    # more sink: Mcas wider at its density, so x swings less at every corner. Failed: floors
    # +16.4, +11.3, +8.0, +7.0, but the third order smallest at 0, 0 and 7 as with the 0.6 mA
    "sink_1m_l018_tap05": sink_candidate(1.0, 0.18, st=256, c2=18, tap=0.5),
    # the tap nearer the top (a = 0.7). Failed: ff_hot's floor +4.9, the third order at 7 there
    "sink_06m_l018_tap07": sink_candidate(0.6, 0.18, st=256, c2=18, tap=0.7),
    # second round: no tap (sink_06m_l018 lines up tt, ss_cold and ss_hot, loses ff_hot to
    # Mcas's charge), Mcas shorter for a smaller charge at dr, or a tap further down.
    # Failed: 0.15 and 0.16 um give ff_hot only +4.7 and +3.8 and cost tt (+8.0, +11.2)
    "sink_06m_l015": sink_candidate(0.6, 0.15, st=256, c2=18),
    "sink_06m_l016": sink_candidate(0.6, 0.16, st=256, c2=18),
    # a = 0.3 lifts ff_hot (+11.2 at 0.16 um, +8.6 at 0.18 um, null at 123 to 141 uA) but takes
    # the ss floors to +4.3 to +7.8 and their nulls under code 0. Failed
    "sink_06m_l016_tap03": sink_candidate(0.6, 0.16, st=256, c2=18, tap=0.3),
    "sink_06m_l018_tap03": sink_candidate(0.6, 0.18, st=256, c2=18, tap=0.3),
    # ST wider, so that its g3 keeps rising with current at ff_hot's high codes: floors +23.2,
    # +17.2, +11.0, +3.9, smallest at 3, 1, 1, 6, but ff_hot's floor is unchanged and S21
    # falls to 11.71 dB at ss_hot. Failed
    "sink_06m_l018_st320": sink_candidate(0.6, 0.18, st=320, c2=18),
    # third round: the hot corner's across part is Mcas's charge at x and dr (qs, qd) with
    # its current term near zero there; less of Mcas's gate (shorter, or narrower at a higher
    # density), or more sink, so that x swings less and every Mcas term falls.
    # 0.13 um: ss_cold +29.7, ff_hot +7.7, but tt +4.7 (rest +0.34 across). Failed
    "sink_06m_l013": sink_candidate(0.6, 0.13, st=256, c2=18),
    # 896 um at 0.18 um (160 um/mA): ff_hot +23.9 and ss_cold +16.4, but tt +6.9 and ss_hot
    # +7.7: the current term's quadrature now holds at ff_hot (+0.43) and overshoots at tt (+0.51)
    "sink_06m_l018_d160": sink_candidate(0.6, 0.18, st=256, c2=18, mcas_density=160),
    # 1 and 1.5 mA with ST 320 um: ss floors +14.7 to +25.7, ff_hot still +4.3 and +4.7 (the
    # current term stays near zero there), S21 11.1 to 11.7 dB at ss_hot. Failed
    "sink_1m_l018_st320": sink_candidate(1.0, 0.18, st=320, c2=18),
    "sink_15m_l018_st320": sink_candidate(1.5, 0.18, st=320, c2=18),
    # fourth round: Mcas's density sets how its current term's quadrature holds up at ff_hot
    # (0.10 of tt's at 220 um/mA, 0.84 at 160); between the two, and 160 with more sink
    # so that x swings less and the current term shrinks at tt as well.
    # 190 um/mA: floors +10.0, +14.7, +10.1, +6.6, the first to meet all four, but ST's g3 on
    # its plateau leaves tt's third order flat to code 7 and ff_hot's null out of reach (x1.44
    # at code 7), and ss_hot's fifth order leaves no code in the slope window. Failed
    "sink_06m_l018_d190": sink_candidate(0.6, 0.18, st=256, c2=18, mcas_density=190),
    # 175 and 180 um/mA: tt's floor +7.8 and +8.3, ff_hot's +10.9 and +9.0; same failures
    "sink_06m_l018_d175": sink_candidate(0.6, 0.18, st=256, c2=18, mcas_density=175),
    # 160 um/mA with 1 mA: floors +8.4, +15.8, +9.5, +22.8, tt picks code 0 (+4.8 dBm) as the
    # slopes leave the window from code 2 up. Failed
    "sink_1m_l018_d160": sink_candidate(1.0, 0.18, st=256, c2=18, mcas_density=160),
    # 1.5 mA: floors +11.1, +22.4, +12.9, +19.5 and picks +8.7, +7.8, +7.6, +7.3 (ff_cold +5.1),
    # but the third order is smallest at code 7 at tt (flat from code 4, ST on its plateau) and
    # at ff_hot (short of the null by x1.21); the sparam and noise benches' operating point
    # failed at ss_cold, code 2 (the stand-in's servo). Failed
    "sink_15m_l018_d160": sink_candidate(1.5, 0.18, st=256, c2=18, mcas_density=160),
    # fifth round, on sink_06m_l018_d190 (floors met at the four corners): ST's g3 sits on its
    # plateau from code 4 up (tt's third order flat over 4 to 7, ff_hot's null out of reach at
    # code 7 by x1.44), so ST 320 um with C2 16 um for the gain its gate costs; 1 mA of sink
    # for ss_hot, where the fifth order leaves no code in the slope window
    # ST 320: floors +10.8, +20.9, +11.1, +7.9, smallest at 3, 1, 1, 7; ss_hot has no code in
    # the slope window. Failed
    "sink_06m_l018_d190_st320_c2_16": sink_candidate(0.6, 0.18, st=320, c2=16, mcas_density=190),
    # 1 mA: ss_hot still without a pick, ff_hot +6.8 and at code 7. Failed
    "sink_1m_l018_d190": sink_candidate(1.0, 0.18, st=256, c2=18, mcas_density=190),
    # both: floors +14.4, +19.1, +14.3, +8.0, smallest at 3, 1, 1, 6, but ss_hot has no code
    # in the slope window (its upper product's upper segment 2.68 to 2.74) and S21 11.78 dB there
    "sink_1m_l018_d190_st320_c2_16": sink_candidate(1.0, 0.18, st=320, c2=16, mcas_density=190),
    # 180 um/mA, between sink_06m_l018_d175 and _d190: floors +8.3, +18.8, +9.6, +9.0, the
    # third order smallest at 7 at tt and ff_hot, no pick at ss_hot. Failed
    "sink_06m_l018_d180": sink_candidate(0.6, 0.18, st=256, c2=18, mcas_density=180),
    # sixth round, on sink_15m_l018_d160 (floors +11.1, +22.4, +12.9, +19.5 and every pick
    # over +5 dBm, but ST's g3 on its plateau keeps the third order flat to code 7 at tt and
    # short of the null at ff_hot): more ST term per code, from a wider ST (C2 smaller for
    # its gate's gain) or from a light tap, which costs no gain
    # floors +12.2, +21.2, +13.3, +26.2, smallest at 2, 1, 1, 6, picks +6.3, +8.5, +7.1, +9.8
    # (ff_cold +7.0); misses S21 at ss_hot (11.83 dB) and the figure of merit (10.8 dB: tt's
    # code 1, +8.7 dBm, misses the slope window by 0.01, so the trim takes code 0)
    "sink_15m_l018_d160_st320_c2_16": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=160),
    # C2 14 um: S21 unchanged (11.83 dB at ss_hot), ss_hot without a pick. Failed
    "sink_15m_l018_d160_st320_c2_14": sink_candidate(1.5, 0.18, st=320, c2=14, mcas_density=160),
    # the tap instead of the width: tt's floor +7.7, ss_hot without a pick. Failed
    "sink_15m_l018_d160_tap07": sink_candidate(1.5, 0.18, st=256, c2=18, tap=0.7, mcas_density=160),
    # both: ff_hot's null at code 2 to 3 (+46.8), but ss_hot's third order at code 0 and its
    # pick +4.4 dBm. Failed
    "sink_15m_l018_d160_st320_tap07": sink_candidate(1.5, 0.18, st=320, c2=16, tap=0.7, mcas_density=160),
    # seventh round, on sink_15m_l018_d160_st320_c2_16 (every floor and pick met, the third
    # order smallest at 2, 1, 1, 6; S21 11.83 dB at ss_hot, and tt's pick at code 0 for the
    # slope window, so the figure of merit 10.8 dB): gain at ss_hot from a narrower ST, a
    # larger C2 (14 and 16 um give the same S21), a little less sink, or a narrower Mcas
    # ST 288 um: S21 12.04 dB at ss_hot, every line met but ff_hot's third order, smallest at
    # code 7 (ST's g3 short by x1.07 there). Failed
    "sink_15m_l018_d160_st288_c2_16": sink_candidate(1.5, 0.18, st=288, c2=16, mcas_density=160),
    # C2 20 um: S21 11.77 dB at ss_hot (C2 is past its flat optimum). Failed
    "sink_15m_l018_d160_st320_c2_20": sink_candidate(1.5, 0.18, st=320, c2=20, mcas_density=160),
    # 1.2 mA: S21 12.00 dB at ss_hot, ff_hot's third order smallest at 7, tt picks code 0. Failed
    "sink_12m_l018_d160_st320_c2_16": sink_candidate(1.2, 0.18, st=320, c2=16, mcas_density=160),
    # 150 um/mA: ff_hot's null at codes 4 to 5 (+36.0), S21 11.95 dB at ss_hot, tt picks code 0
    # (figure of merit 10.9 dB). Failed
    "sink_15m_l018_d150_st320_c2_16": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=150),
    # eighth round: a narrower Mcas gave ss_hot's gain back (11.95 dB at 150 um/mA) and took
    # ff_hot's null to codes 4 to 5, a narrower ST (288 um) gave 12.04 dB but left ff_hot short
    # at code 7; both together, and 140 um/mA
    # 304 and 288 um at 150 um/mA: ff_hot's third order smallest at code 7 (x1.05 and x1.07
    # short), and 304 um has tt's pick at code 0. Failed
    "sink_15m_l018_d150_st304_c2_16": sink_candidate(1.5, 0.18, st=304, c2=16, mcas_density=150),
    "sink_15m_l018_d150_st288_c2_16": sink_candidate(1.5, 0.18, st=288, c2=16, mcas_density=150),
    # meets every line: floors +12.4, +22.9, +24.8, +20.1, the third order smallest at 3, 1,
    # 1, 5, picks +8.6, +6.8, +10.5, +12.0 (ff_cold +7.1), S21 12.07 to 13.65 dB, NF 2.25 dB at
    # tt and 2.76 at worst, 9.95 mW, figure of merit 13.5 dB. Thin: S21 0.07 dB over 12 at
    # ss_hot, tt's third order 0.19 dB smaller at code 3 than at 7, ss_hot's null between codes 0 and 1
    "sink_15m_l018_d140_st320_c2_16": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140),
    # ST 304 um: every line but tt's third order, flat from code 3 and smallest at 7. Failed
    "sink_15m_l018_d140_st304_c2_16": sink_candidate(1.5, 0.18, st=304, c2=16, mcas_density=140),
    # ninth round, around sink_15m_l018_d140_st320_c2_16: 130 um/mA for gain at ss_hot, ST 336
    # um for a deeper tt minimum; then the DAC on the model (edits of the copy's venla_trim):
    # its base cut to a quarter unit and to none, so that ss_hot's null (35 uA, between codes
    # 0 and 1) moves up the codes, and a law that follows the null over process
    # 130 um/mA: S21 12.21 dB at ss_hot, but tt's third order smallest at code 7 (+12.44 dBm
    # alone, +11.04 at code 3, +10.9 to +11.0 between). Failed
    "sink_15m_l018_d130_st320_c2_16": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=130),
    # ST 336 um: S21 11.97 dB at ss_hot. Failed
    "sink_15m_l018_d140_st336_c2_16": sink_candidate(1.5, 0.18, st=336, c2=16, mcas_density=140),
    # a quarter-unit base: nulls at codes 2 to 3 (tt, ss_cold), 1 to 2 (ss_hot), 5 to 6 (ff_hot),
    # every line but the figure of merit, 11.65 dB: tt's code 2 misses the slope window, so the
    # trim picks code 1 (+6.85 dBm). Rerun with Mcas's fit mended and the sink candidates' slope
    # guard (attempt_..._base025_mended_fit.txt): picks 2, 2, 4 and 3 at tt, ss_cold, ss_hot and
    # ff_hot, the third order smallest at 3, 2, 2 and 5, floors +12.2, +14.3, +21.1 and +20.9,
    # figure of merit 14.0 dB on the model: every line met. The chosen candidate
    "sink_15m_l018_d140_st320_c2_16_base025": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140)
        + [edit(DAC_BASE, l=4)],
    # no base: the model bench's operating point failed at ss_cold (the record ends there). Failed
    "sink_15m_l018_d140_st320_c2_16_base0": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140)
        + [edit(DAC_NO_BASE)],
    # nulls at 38, 35, 49 and 128 uA of ST at ss_cold, ss_hot, tt and ff_hot: with K = 20 and a
    # quarter-code base, 0.73 uA into CTs a code puts ss near code 2.3, and 1.12 and 2.2 times that at
    # tt and ff put tt near 2.7 and ff_hot near 3.7. (ST's current over CTs's is not 20 but about
    # 15 at ss_cold to 24 at ff_hot, so ST got 10.4, 13.9, 14.7 and 35.1 uA a code at ss_cold,
    # ss_hot, tt and ff_hot, against 12.3, 16.1, 16.6 and 21.7 from today's DAC.) Every null
    # lands in codes 2 to 5 (2 to 3 at
    # tt and ss_hot, 3 to 4 at ss_cold and ff_hot; ff_cold's stays above code 7, ST on its
    # plateau), the third order is smallest at 4, 2, 2, 3; every line but the figure of merit,
    # 11.2 dB, as tt's code 2 misses the slope window by 0.01 and the trim picks code 1 (+6.41 dBm)
    "sink_15m_l018_d140_st320_c2_16_daclaw": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140)
        + [edit(DAC_LAW, u=0.73, base=0.25, pss=1, ptt=1.12, pff=2.2)],
    # the least move of today's DAC that puts every null in codes 2 to 5: today's DAC gives ST
    # 12.3 to 16.1 uA a code at ss (cold to hot), 16.6 at tt, 16.9 to 21.7 at ff, about +0.28 %/K;
    # keep that slope, cut the base to a quarter unit, and take the unit 0.81 times tt's at ss
    # and 1.265 times at ff (ss to ff 1.56 in place of 1.35), so that ss_hot's null (35 uA)
    # comes to code 2 and ff_hot's (128 uA) to code 5. Planned with ST's current 20 times CTs's,
    # which it is not (15 to 24): ST got 15.0, 8.4, 14.7 and 27.3 uA a code at tt, ss_cold,
    # ss_hot and ff_hot; the nulls lie at codes 2 to 3, 4 to 5, 1 to 2 and 4 to 5, the third
    # order is smallest at 4, 3, 2, 4, every floor over +11.8 dBm; every line but the figure of merit,
    # 11.2 dB (tt's code 2 out of the slope window, the trim's code 1 at +6.44 dBm)
    "sink_15m_l018_d140_st320_c2_16_daclaw_t": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140)
        + [edit(DAC_LAW_T, u=0.83, base=0.25, pss=0.81, ptt=1, pff=1.265, tc=0.0028)],
    # the chosen candidate with x - s 10 mV under and over the next bias's target (XS_OFFSET_V),
    # twice the spread that bias is to keep to. Every floor stays over +11.9 dBm; at -10 mV
    # ff_hot's null leaves code 7 (x1.05 short, third order smallest at 7), at +10 mV tt's pick
    # falls to code 0 (figure of merit 11.3 dB); tt's null moves 58, 49, 42 uA, ff_hot's
    # beyond 177, 128, 105 uA
    "sink_15m_l018_d140_st320_c2_16_xs_m10": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140),
    "sink_15m_l018_d140_st320_c2_16_xs_p10": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=140),
    # tenth round, for margin around the chosen candidate: 1.4 mA of sink (Mcas narrower, for
    # S21 at ss_hot), and 135 um/mA
    # 1.4 mA: S21 12.13 dB at ss_hot, but tt's code 1 leaves the slope window and the trim's
    # code 0 gives a figure of merit of 11.1 dB. Failed
    "sink_14m_l018_d140_st320_c2_16": sink_candidate(1.4, 0.18, st=320, c2=16, mcas_density=140),
    # 135 um/mA meets every line with a little more margin than 140: floors +13.4, +15.0, +19.0,
    # +24.8, the third order smallest at 3, 1, 1, 5 (tt's 0.12 dB smaller at 3 than at 7), picks +8.7,
    # +6.1, +8.1, +12.3 (ff_cold +6.9), S21 12.14 to 13.72 dB, NF 2.24 dB at tt and 2.75 at
    # worst, 9.94 mW, figure of merit 13.7 dB; nulls at 52, 40, 41 and 126 uA of ST (codes 2.0,
    # 2.1, 1.4 and 4.6 of today's DAC)
    "sink_15m_l018_d135_st320_c2_16": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=135),
    # the same with x - s 10 mV under and over the target: at -10 mV the third order is smallest
    # at code 7 at tt and at ff_hot (null beyond code 7, x1.03 short), at +10 mV tt's pick falls
    # to code 0 (figure of merit 11.5 dB): a little less tolerant than 140 um/mA at -10 mV
    "sink_15m_l018_d135_st320_c2_16_xs_m10": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=135),
    "sink_15m_l018_d135_st320_c2_16_xs_p10": sink_candidate(1.5, 0.18, st=320, c2=16, mcas_density=135),
    "mt_l018": main_transistor(1.6, 0.18),
    "mt_l020": main_transistor(1.6, 0.2),
    "mt_l018_st320": main_transistor(1.6, 0.18) + [edit(ST, w=320, n=160)],
    "mt_l018_st440": main_transistor(1.6, 0.18) + [edit(ST, w=440, n=220)],
    "mt_l018_st560": main_transistor(1.6, 0.18) + [edit(ST, w=560, n=280)],
    "mt_finger_1u3": main_transistor(1.3, 0.13),
    "mt_finger_2u0": main_transistor(2.0, 0.13),
    "mt_finger_2u4": main_transistor(2.4, 0.13),
    "x_low": [edit(MARGIN, l=6)],
    "x_high": [edit(MARGIN, l=18)],
    "mt_l018_x_low": main_transistor(1.6, 0.18) + [edit(MARGIN, l=6)],
    "x_8_st240": [edit(MARGIN, l=8), edit(ST, w=240, n=120)],
    "x_10_st240": [edit(MARGIN, l=10), edit(ST, w=240, n=120)],
    "mcas_l018": [edit(MCAS, w=800, l=0.18, n=200)],
    # direction 3, a = 2: a 1.25 nH upper winding at k = 0.8 over Ls, for a lag of about 20 degrees.
    # Failed: ST's vgs lags 22.6 degrees as planned, but ST's own current reaches the input
    # loop through Ls + M = a Ls (the coupling is reciprocal), and MT's reaction, about
    # 0.49 a of it, all but cancels ST's output: its term turns 97 degrees and falls 6 dB
    "tap_a2": tapped_source(1.25, 0.8),
    # a = 1.5 and 1.7: 0.31 and 0.61 nH upper windings at k = 0.8. tap_a2 showed
    # that ST's own current, through Ls + M, feeds the input loop back on MT with
    # a factor of about 1 - 0.49 a, which turns ST's term much further than its
    # vgs lag; these two aim at a 20 to 35 degree turn of the whole term.
    # tap_a15 turns ST's term 172 to 180 degrees from the rest, but halves it, so ST's
    # g3 falls x2.5 short and the smallest third order stays at code 7; tap_a17 is a
    # flat plateau (0.02 dB across codes 4 to 7) under the as-built's IIP3
    "tap_a15": tapped_source(0.31, 0.8),
    "tap_a17": tapped_source(0.61, 0.8),
    # a = 1.5, where tap_a15 put ST's term 172 to 180 degrees from the rest but
    # ST's g3 short by x2.5 to x2.7 at codes 4 to 7: ST 2.75 times wider (440 um,
    # still 2 um fingers, so K = 27.5 against CTs) for a null near code 4.
    # Failed: ST's weak-inversion gate capacitance takes the input resonance to
    # 2.18 GHz and S21 to 9.0 dB, which also inflates the input-referred IIP3
    "tap_a15_st440": tapped_source(0.31, 0.8, st_width=440),
    # the same, retuned: ST's 440 um in weak inversion adds gate capacitance that
    # took the input resonance to 2.18 GHz and S21 to 9 dB. Lg 5.4 nH brings the
    # match back up; Ls 0.5 nH (the upper winding scaled with it, 0.19 nH, a = 1.5)
    # trades degeneration for the gain that the lower fT of the gate node lost.
    # Failed: S21 10.81 dB at code 0; codes 1 to 7 cancel so deep that their fifth
    # order (share 0.11 to 0.21) takes the slopes out of the window, so the trim picks 0
    "tap_a15_st440_ls05": tapped_source(0.194, 0.8, st_width=440, tuning=(5.4, 0.5, 3.72)),
    # between: ST 320 um (twice as built), so less gate capacitance and a shallower
    # cancellation at the upper codes, whose fifth order took tap_a15_st440_ls05's
    # codes 1 to 7 out of the slope window; Lg 5.6 and Ls 0.6 nH (upper winding
    # 0.23 nH, a = 1.5) put S21's peak at 2.60 GHz, where the as-built's lies on
    # the schematic core. Meets the tt acceptance (pick 4, smallest third order at 4,
    # FoM 10.58 dB) and ss_cold; at ff_hot the angle falls to 134 to 139 degrees and
    # S21 to 10.0 dB (the as-built has 10.5 dB there), so it is not yet a lever there
    "tap_a15_st320": tapped_source(0.233, 0.8, st_width=320, tuning=(5.6, 0.6, 3.72)),
    # Direction 1, MT moved to a higher gm/ID at the same 5 mA (CTm stays one finger).
    # In sg13_lv at 0.13 um MT's g3 at 5 mA is most negative near 1 to 1.25 um fingers
    # (gm/ID 5 to 6, about -32 mA/V3) and crosses zero near 2.5 um, so these widths take
    # MT's g3 positive, to ST's sign. xcgx shrinks as MT's Cgs grows, and lg, ls and ld
    # hold the schematic's S11 null near 2.59 GHz and S21 peak at 2.60 GHz, where the
    # circuit as built has them on the schematic (2.44 GHz after extraction).
    # 3 um fingers with the DAC reference and MT's edge replica left at 1.6 um slices: a
    # failure kept for its record, vb falls with CTm's density, so x drops to 0.27 V and
    # the DAC unit current to 0.4 of its value (ST 4 to 28 uA)
    "mt_f3u0_bias_unscaled": main_transistor(3.0, 0.13) + [edit(CGX, w=8), edit(TUNING, lg=7.0, ls=0.8, ld=3.78)],
    # 3 um fingers: gm/ID about 8.7, g3 about +18 mA/V3 in place; xcgx 12 -> 8 um for
    # about 85 fF more Cgs, lg 7.0 -> 6.8 nH for the S11 null
    "mt_f3u0": main_transistor_replicas(3.0) + [edit(CGX, w=8), edit(TUNING, lg=6.8, ls=0.8, ld=3.72)],
    # 4.5 um fingers: gm/ID about 10, g3 +90 mA/V3 in place; xcgx almost gone
    "mt_f4u5": main_transistor_replicas(4.5) + [edit(CGX, w=2), edit(TUNING, lg=6.6, ls=0.8, ld=3.72)],
    # 6 um fingers: gm/ID about 11, g3 +174 mA/V3 in place; lg down and ls up for the
    # larger Cgs, ld 3.76 nH to bring the S21 peak back to 2.60 GHz
    "mt_f6u0": main_transistor_replicas(6.0) + [edit(CGX, w=2), edit(TUNING, lg=5.7, ls=0.9, ld=3.76)],
    # MT at 6 um with ST six times wider (480 fingers of 2 um, K = 60): mt_f6u0 put the
    # rest at 176 to 180 degrees from ST's g3 and asked for 4.6 to 18 times ST's g3, so
    # six times brackets it over the codes (about 130 to 590 mA/V3). ST's Cgs takes
    # most of the input: lg 3.3 nH, ls 1.1 nH is the best match found
    "mt_f6u0_st960": main_transistor_replicas(6.0) + [edit(CGX, w=2), edit(TUNING, lg=3.3, ls=1.1, ld=3.76),
                                                      edit(ST, w=960, n=480)],
    # MT at 3 um with ST three times wider (240 fingers, K = 30): mt_f3u0 asked for 2.7 to
    # 8.8 times ST's g3, three times brackets it (about 85 to 345 mA/V3); xcgx almost gone
    # and lg 5.3 nH, ls 0.9 nH for ST's larger Cgs
    "mt_f3u0_st480": main_transistor_replicas(3.0) + [edit(CGX, w=2), edit(TUNING, lg=5.3, ls=0.9, ld=3.72),
                                                      edit(ST, w=480, n=240)],
    # Direction 2: more cascode gm against MT's, so that x swings less. Every tank and match
    # below is retuned (Lg, Ld) so that S21 peaks and S11 dips near 2.60 GHz on the
    # schematic, where the as-built schematic has them (2.44 GHz once the extracted wiring is
    # in, doc/failures.rst "Load tank tuned low").
    # (a) Mcas twice as wide at the same current, 400 fingers of 4 um, gm/ID up from about
    # 15; the vcas replica twice as wide too (28 um at the same current), so that it keeps
    # Mcas's current density and x stays where it is. Failed: its drain doubles dr's
    # capacitance (Ld 2.55 nH, S21 9.4 dB), and gds rises 1.2 times with gm's 1.3, so the
    # part of x's swing that dr drives through gds hardly falls.
    "mcas_w1600": [edit(MCAS, w=1600, l=0.13, n=400), edit(REPLICA, w=28, l=0.13, n=28),
                   edit(TUNING, lg=7.4, ls=0.8, ld=2.55)],
    # (a') Mcas at 0.18 um, 1100 um wide (W/L kept, so its gm/ID stays near 15), and its
    # replica 19.6 x 0.18 um (14 fingers): a longer channel cuts Mcas's gds, through which dr's swing
    # reaches x about as much as MT's own current does. Meets the bars, but flat over codes.
    "mcas_l018_w1100": [edit(MCAS, w=1100, l=0.18, n=275), edit(REPLICA, w=19.6, l=0.18, n=14),
                        edit(TUNING, lg=7.1, ls=0.8, ld=3.2)],
    # (b) 2 mA more through Mcas, drawn from x by a 212 ohm rppd (4 x 3 um) to vss; Mcas
    # 1120 um (280 fingers of 4 um), 1.4 times wider for 1.4 times the current, so its
    # density, its Vgs and with it x stay where the unchanged replica puts them.
    # Failed: S21 10.4 dB (Ld 3.15 nH for the wider drain), third order still falling at 7.
    "xsink_2m": sink(lg=7.3, ld=3.15),
    # the same with the tap's C2 from 36 to 26 um square, which gives the 50 ohm load more
    # impedance at dr and takes S21 back to 12.1 dB. Failed: ST's g3 reaches only 0.87 of
    # the null at code 7.
    "xsink_2m_c2_26": sink(lg=7.3, ld=3.22, c2=26),
    # ST 1.4 times wider at the same density (K = 14, 112 fingers of 2 um), so that its g3
    # at each code grows 1.4 times toward the null. Failed: the null is passed between codes
    # 4 and 5, but the third order still falls up to code 7 as the angle closes to 178 deg.
    "xsink_2m_c2_26_st224": sink(lg=6.7, ld=3.18, c2=26, st=224),
    # ST 1.6 and 1.8 times wider (K = 16 and 18), C2 24 um for the gain ST's gate costs.
    # Both put the third order's smallest magnitude inside codes 1 to 6 at tt (codes 5 and
    # 3), but the fifth order takes codes 3 up (256) or 2 up (288) out of the slope window.
    "xsink_2m_c2_24_st256": sink(lg=6.4, ld=3.2, c2=24, st=256),
    "xsink_2m_c2_24_st288": sink(lg=6.2, ld=3.2, c2=24, st=288),
    # xsink_2m_c2_24_st256 with its tank and match centred on 2.44 GHz on the schematic
    # (Lg 7.1, Ld 3.58 nH), as the extracted wiring would put them: a check of how far the
    # cancellation's angle hangs on the schematic's detuning; not a candidate
    "xsink_2m_c2_24_st256_centred": sink(lg=7.1, ld=3.58, c2=24, st=256),
    # (a') and (b) together: Mcas 0.18 um and 1552 um (388 fingers) over the 2 mA sink,
    # replica 19.6 x 0.18 um (14 fingers) as in mcas_l018_w1100, ST 256 um, C2 20 um for the wider drain
    "xsink_2m_l018_st256": long_cascode_sink(1552, 3, c2=20, st=256, lg=6.5, ld=2.65),
    # the same with C2 18 um, for S21 margin over 11 dB. The longer Mcas also cuts the
    # fifth order at the null (share 0.08 against 0.19 to 0.23 with 0.13 um), so the slope
    # window lets the trim take the third order's own best code.
    "xsink_2m_l018_st256_c2_18": long_cascode_sink(1552, 3, c2=18, st=256, lg=6.5, ld=2.65),
    # ST 224 um (K = 14), so that the null sits a code higher and clear of code 1 at ss_cold.
    # Failed: the null stays at code 2 and is shallower (+7.46 dBm).
    "xsink_2m_l018_st224_c2_18": long_cascode_sink(1552, 3, c2=18, st=224, lg=6.8, ld=2.65),
    # (b) as the architecture first words it, a current fed into x from vdd: 2 mA through 385 ohm of rppd
    # (4 x 5.7 um), a linear stand-in for the PMOS source so that the model's sweeps see
    # it. Mcas then carries 2.8 mA, so the replica is 23.8 um wide to keep its density.
    # Failed, as its sign says: Mcas's gm falls to 1.6 times MT's.
    "xfeed_2m": [edit(rule, w=4, l=5.7) for rule in X_FEED] + [edit(REPLICA, w=23.8, l=0.13, n=14)],
    # Combinations across the directions, each best of one direction with the longer
    # Mcas of mcas_l018_w1100 (0.18 um, 1100 um, its replica 19.6 x 0.18 um), which cuts
    # the part of x's swing that dr drives through Mcas's gds at no cost in power, and Ld
    # 3.2 nH for its drain, as there. MT at 3 um fingers with ST 480 um (direction 1):
    "mt_f3u0_st480_mcas_l018": main_transistor_replicas(3.0) + [
        edit(CGX, w=2), edit(ST, w=480, n=240), edit(MCAS, w=1100, l=0.18, n=275),
        edit(REPLICA, w=19.6, l=0.18, n=14), edit(TUNING, lg=5.3, ls=0.9, ld=3.2)],
    # ST on the tapped source coil at a = 1.5 with ST 320 um (direction 3):
    "tap_a15_st320_mcas_l018": tapped_source(0.233, 0.8, st_width=320, tuning=(5.6, 0.6, 3.2)) + [
        edit(MCAS, w=1100, l=0.18, n=275), edit(REPLICA, w=19.6, l=0.18, n=14)],
    # xsink_2m_l018_st256_c2_18 with the sink cut to 0.8 mA (530 ohm, 4 x 7.5 um), the
    # most that the power bar of 9 mW at tt leaves beside the resized bias; Mcas 1288 um
    # at 0.18 um for its 5.8 mA at the same density, Ld between the two tunings above
    "xsink_08m_l018_st256_c2_18": long_cascode_sink(1288, 7.5, c2=18, st=256, lg=6.5, ld=2.9),
    # the same at 0.6 mA (706 ohm, 4 x 10 um), under the 9 mW bar; Mcas 1232 um for 5.6 mA
    "xsink_06m_l018_st256_c2_18": long_cascode_sink(1232, 10, c2=18, st=256, lg=6.5, ld=3.0),
    # directions 1 and 3: MT at 3 um fingers, ST 320 um on the tapped coil (a = 1.5),
    # Lg 5.3 nH for MT's larger gate as in mt_f3u0_st480
    "mt_f3u0_tap_a15_st320": main_transistor_replicas(3.0) + [edit(CGX, w=2)] +
        tapped_source(0.233, 0.8, st_width=320, tuning=(5.3, 0.6, 3.72)),
}


# Candidates are judged where the extracted circuit will be (design review,
# finding 33): the extracted core's wiring lumped onto the schematic core, and
# the match and tank centred at 2.44 GHz before anything is read.
EXTRACTED = ROOT / "build/extracted/venla_core.spice"
CENTRE_HZ = 2.44e9
CENTRE_TOLERANCE_HZ = 5e6
CENTRE_ROUNDS = 8
PARAMS = re.compile(r"^\.param lg=([0-9.]+)n ls=([0-9.]+)n ld=([0-9.]+)n", re.M)
# wiring under this is left out of the lumped loads, F
WIRING_FLOOR = 0.5e-15

# Stand-in for the next bias (architecture, "Bias without threshold gain"):
# vcas is servoed at DC so that x - s follows 0.42 V + 0.56 mV/K (T - 27 C).
# The error is filtered by 1 GOhm into 1 F, so the loop acts at DC only and
# vcas keeps its own decoupling at RF; the bias block's vcas output is left
# on a node of its own. Candidates only, never a circuit of the IP.
XS_TARGET_V, XS_SLOPE_V_PER_K = 0.42, 0.56e-3
# candidates judged with x - s this far off the target (V), to see how much error of the
# next bias a candidate stands; all others hold the target itself
XS_OFFSET_V = {"sink_15m_l018_d140_st320_c2_16_xs_m10": -0.010, "sink_15m_l018_d140_st320_c2_16_xs_p10": 0.010,
               "sink_15m_l018_d135_st320_c2_16_xs_m10": -0.010, "sink_15m_l018_d135_st320_c2_16_xs_p10": 0.010}


def xs_servo(target):
    """The stand-in's edits, holding x - s at target + XS_SLOPE_V_PER_K (T - 27 C)."""
    return [(CORE, r"^\.ends venla_core$", "\n".join([
        "* stand-in for the next bias: x - s held at DC by a servo on vcas",
        f"bxserror xserror 0 v = {target} + {XS_SLOPE_V_PER_K} * (temper - 27) - (v(x) - v(s))",
        "rxsfilter xserror xsfiltered 1e9 noisy=0",
        "cxsfilter xsfiltered 0 1",
        "bxsdrive xsdrive 0 v = 0.9 + 1000 * v(xsfiltered)",
        "rxsdrive xsdrive vcas 2k noisy=0",
        ".ends venla_core"])),
        (TOP, r"^xbias iref vcas vbp ref vdd vss venla_bias$", "xbias iref vcas_bias vbp ref vdd vss venla_bias")]


XS_SERVO = xs_servo(XS_TARGET_V)


def wiring() -> dict:
    """{(net, net): F} of the extracted core's wiring capacitors, summed by net
    pair; make layout and signoff extract run first where the extraction is
    missing or older than the core's netlist or layout script."""
    sources = [ROOT / CORE, ROOT / "layout/venla_core.py"]
    if not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < max(s.stat().st_mtime for s in sources):
        for command in (["make", "layout"], ["signoff", "extract", "signoff/venla_core.toml", "venla_core"]):
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if done.returncode:
                raise SystemExit(f"variants: {' '.join(command)} failed:\n{(done.stdout + done.stderr)[-2000:]}")
    text = EXTRACTED.read_text()
    body = re.search(r"(?ims)^\.subckt\s+venla_core\b.*?$(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"variants: {EXTRACTED} holds no venla_core")
    loads = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c"):
            pair = tuple(sorted(w.lower() for w in words[1:3]))
            loads[pair] = loads.get(pair, 0.0) + float(words[3])
    if not loads:
        raise SystemExit(f"variants: {EXTRACTED} holds no wiring capacitor")
    return {pair: value for pair, value in sorted(loads.items(), key=lambda item: -item[1]) if value >= WIRING_FLOOR}


def wiring_edit(loads: dict):
    lines = ["* wiring of the extracted core, lumped (sizing/variants.py)"]
    lines += [f"cwire_{a}_{b} {a} {b} {value * 1e15:.2f}f" for (a, b), value in loads.items()]
    return CORE, r"^\.ends venla_core$", "\n".join(lines + [".ends venla_core"])


def wiring_line(loads: dict) -> str:
    return "wiring lumped from the extracted core: " + ", ".join(
        f"{a}-{b} {value * 1e15:.1f} fF" for (a, b), value in loads.items())


def copy_with(edits, source: Path = ROOT) -> Path:
    folder = Path(tempfile.mkdtemp(prefix="venla_variant_"))
    shutil.copytree(source, folder, dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    for path, pattern, replacement in edits:
        text = (folder / path).read_text()
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"variants: {pattern!r} matches {count} lines of {path}")
        (folder / path).write_text(text)
    return folder


def sim(folder, bench, corner, jobs=None):
    command = ["signoff", "sim", "signoff/venla.toml", bench, "--corner", corner, "--schematic"]
    done = subprocess.run(command + ([] if jobs is None else ["-j", str(jobs)]), cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def resonances(folder) -> tuple[float, float]:
    """(S21 peak, S11 dip) in Hz from the broadband bench at tt, code 4, each
    the vertex of a parabola through |S|^2 at the extreme point and its two
    neighbours."""
    log = sim(folder, "broadband", "tt")
    path = folder / "build/signoff/venla.sim.broadband/spec/broadband/tt/broadband.s2p"
    if not path.exists():
        raise SystemExit(f"variants: the broadband bench failed in {folder}:\n{log[-2000:]}")
    network = sparam.read(path)
    f = network.f

    def vertex(power, index):
        index = min(max(index, 1), len(f) - 2)
        y = power[index - 1:index + 2]
        step = f[index] - f[index - 1]
        denominator = y[0] - 2 * y[1] + y[2]
        return f[index] if denominator == 0 else f[index] + 0.5 * step * (y[0] - y[2]) / denominator

    s21 = abs(network.s[:, 1, 0]) ** 2
    s11 = abs(network.s[:, 0, 0]) ** 2
    return vertex(s21, int(s21.argmax())), vertex(s11, int(s11.argmin()))


def centre(folder) -> list[str]:
    """Retune Lg and Ld in the copy's top level until the S11 dip and the S21
    peak lie within CENTRE_TOLERANCE_HZ of 2.44 GHz at tt; a line on each round."""
    top = folder / TOP
    lines = []
    for _ in range(CENTRE_ROUNDS):
        lg, ls, ld = (float(v) for v in PARAMS.search(top.read_text()).groups())
        peak, dip = resonances(folder)
        lines.append(f"centring at tt: Lg {lg:.3f} nH, Ls {ls:.3f} nH, Ld {ld:.3f} nH put the S21 peak at "
                     f"{peak / 1e9:.4f} GHz and the S11 dip at {dip / 1e9:.4f} GHz")
        if abs(peak - CENTRE_HZ) <= CENTRE_TOLERANCE_HZ and abs(dip - CENTRE_HZ) <= CENTRE_TOLERANCE_HZ:
            return lines
        # each resonance goes as 1 / sqrt(L C): the input loop's L is Lg + Ls, the tank's is Ld
        lg = (lg + ls) * (dip / CENTRE_HZ) ** 2 - ls
        ld = ld * (peak / CENTRE_HZ) ** 2
        top.write_text(PARAMS.sub(f".param lg={lg:.3f}n ls={ls:.3f}n ld={ld:.3f}n", top.read_text(), count=1))
    raise SystemExit(f"variants: the match and tank did not centre in {CENTRE_ROUNDS} rounds:\n" + "\n".join(lines))


def prepared(name: str, next_bias: bool) -> tuple[Path, list[str]]:
    """A copy with the variant's edits, the lumped wiring and (next_bias) the
    x - s stand-in, its match and tank centred; and the lines that say so."""
    loads = wiring()
    guard, source = guard_for(name)
    target = round(XS_TARGET_V + XS_OFFSET_V.get(name, 0.0), 4)
    # the copy's benches (model, twotone, eight_codes, trim_mc) pick with the variant's guard
    edits = VARIANTS[name] + [wiring_edit(loads), ("venla/trim.py", r"^SLOPE_GUARD = .*$", f"SLOPE_GUARD = {guard!r}")]
    folder = copy_with(edits + (xs_servo(target) if next_bias else []))
    lines = [f"{name}: {VARIANTS[name] or 'the netlists as built'}", wiring_line(loads),
             f"the trim holds predicted slopes to {trim.window(guard)[0]:.3f} to {trim.window(guard)[1]:.3f}, "
             f"the guard of {source}"]
    if next_bias:
        lines.append(f"x - s held at {target} V + {XS_SLOPE_V_PER_K * 1e3:.2f} mV/K (T - 27 C) by a DC servo on vcas, "
                     "a stand-in for the next bias")
    else:
        lines.append("today's bias")
    return folder, lines + centre(folder)


def guard_for(name: str) -> tuple[tuple[float, float], str]:
    """The trim's slope guard for a variant: the sink candidates' own records
    where it has a sink at x, else the circuit in ip/'s (venla/trim.py)."""
    if any(pattern == X_SINK[1] for _, pattern, _ in VARIANTS[name]):
        records = slope_guard.RECORDS["sink"]
        return slope_guard.guard(records), "the sink candidates' eight-code records (" + ", ".join(records) + ")"
    return trim.SLOPE_GUARD, "the circuit in ip/ (venla/trim.py)"


def floor(prediction):
    """IIP3 of the third order with ST's g3 at its best scale, the scale and the angle."""
    total = sum(term.im3 for term in prediction.terms.values())
    aux = prediction.terms["st_g3"].im3
    rest = total - aux
    scale = -(rest * aux.conjugate()).real / abs(aux) ** 2
    best = prediction.iip3_third_dbm + 10 * math.log10(abs(total) / abs(rest + scale * aux))
    angle = math.degrees(abs(math.atan2((rest * aux.conjugate()).imag, (rest * aux.conjugate()).real)))
    return best, scale, angle


def terms_table(prediction) -> list[str]:
    """Each term's IIP3 alone, its angle to ST's g3, and its parts along ST's g3
    and across it, in units of 10^(-IIP3/10) of the term alone (1/mW), so that
    they add; then the rest (every term but ST's g3) and the whole."""
    aux = prediction.terms["st_g3"].im3
    axis = aux / abs(aux)
    reference = abs(aux) * 10 ** (prediction.terms["st_g3"].iip3_dbm / 10)  # |im3| per 1/mW

    def row(label, phasor):
        if abs(phasor) == 0:
            return f"    {label:15s}     off"
        turned = phasor / axis / reference
        alone = -10 * math.log10(abs(turned))
        return (f"    {label:15s} {alone:+7.2f} dBm  {math.degrees(math.atan2(turned.imag, turned.real)):+7.1f} deg  "
                f"along {turned.real:+.4f}  across {turned.imag:+.4f}")

    lines = ["    term            IIP3 alone   angle to ST's g3   parts along and across ST's g3 (1/mW)"]
    lines += [row(name, term.im3) for name, term in prediction.terms.items()]
    total = sum(term.im3 for term in prediction.terms.values())
    lines.append(row("rest", total - aux))
    lines.append(row("whole", total))
    return lines


def figures(folder, bench, corner):
    """Every `name = number` line that the bench printed, by name, in order."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / f"build/signoff/venla.sim.{bench}/spec/{bench}/{corner}/{log}"
        if path.exists():
            for line in path.read_text().splitlines():
                match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
                if match:
                    found.setdefault(match[1], []).append(float(match[2]))
    return found


def merit(s21_db, iip3_dbm, nf_db, p_mw):
    """10 log10(G IIP3 / ((F - 1) P)), IIP3 and P in mW."""
    return 10 * math.log10(10 ** (s21_db / 10) * 10 ** (iip3_dbm / 10) / ((10 ** (nf_db / 10) - 1) * p_mw))


def null_current(lna, predictions) -> str:
    """Where ST's g3 would null the rest: the ST current at which the floor's
    scale, interpolated over the codes, crosses 1."""
    codes = sorted(predictions)
    current = {k: lna.st_current_op(k) * 1e6 for k in codes}
    scale = {k: floor(predictions[k])[1] for k in codes}
    for low, high in zip(codes, codes[1:]):
        if (scale[low] - 1) * (scale[high] - 1) <= 0 and scale[low] != scale[high]:
            share = (scale[low] - 1) / (scale[low] - scale[high])
            return (f"ST's g3 meets the rest's need between codes {low} and {high}, "
                    f"at about {current[low] + share * (current[high] - current[low]):.0f} uA of ST")
    side = "above code 7" if scale[codes[-1]] > 1 else "below code 0"
    return (f"ST's g3 meets the rest's need {side} (scale {scale[codes[0]]:.2f} at code {codes[0]}, "
            f"{scale[codes[-1]]:.2f} at code {codes[-1]}; ST {current[codes[0]]:.0f} to {current[codes[-1]]:.0f} uA)")


def corner_run(folder: Path, corner: str, guard) -> tuple[list[str], dict]:
    """The model, sparam, noise and power benches at one corner: the lines to
    print and a summary."""
    out = [f"== {corner}"]
    log = sim(folder, "model", corner)
    path = folder / f"build/signoff/venla.sim.model/spec/model/{corner}/characterisation.json"
    if not path.exists():
        raise SystemExit(f"variants: the model bench failed at {corner} in {folder}:\n{log[-2000:]}")
    lna = model.load(path)
    predictions = {}
    for code in sorted(lna.points):
        p = predictions[code] = model.predict(lna, code)
        best, scale, angle = floor(p)
        out.append(f"  code {code}: IIP3 {p.iip3_dbm:+.2f} dBm ({p.im3_side}), third order alone {p.iip3_third_dbm:+.2f} dBm, "
                   f"gain {p.gain_db:.2f} dB, ST {lna.st_current_op(code) * 1e6:.0f} uA, "
                   f"g3 ST {lna.polynomial('st', code).g(3) * 1e3:.0f} MT {lna.polynomial('mt', code).g(3) * 1e3:.0f} mA/V3, "
                   f"x/vgs {p.x_swing:.2f}, x - s {lna.x_minus_s(code) * 1e3:.0f} mV; "
                   f"ST's g3 x{scale:.2f} would give {best:+.2f} dBm (angle {angle:.0f} deg)")
        for side, product in p.products.items():
            out.append(f"    {side:5s} IIP3 {product.iip3_dbm:+.2f} dBm, slopes {product.im3_slope:.2f} "
                       f"{product.im3_slope_lower:.2f} {product.im3_slope_upper:.2f}, fifth-order share {product.fifth_share:.3f}")
    try:
        pick, _ = trim.pick(predictions, guard)
    except trim.TrimError:
        pick = None
    smallest = max(predictions, key=lambda k: predictions[k].iip3_third_dbm)
    out += [f"  {line}" for line in trim_lines(predictions, guard)]
    out.append(f"  {null_current(lna, predictions)}")
    for label, code in (("the trim's pick", pick), ("the smallest third order", smallest)):
        if code is None or (code == pick and label != "the trim's pick"):
            continue
        if code == smallest:
            label = f"{label} and the smallest third order" if label == "the trim's pick" else label
        best, scale, angle = floor(predictions[code])
        out.append(f"  terms at code {code}, {label}: floor {best:+.2f} dBm with ST's g3 x{scale:.2f}, "
                   f"the rest {angle:.0f} deg from ST's g3")
        out += terms_table(predictions[code])

    rows = {}
    for bench in ("sparam", "noise", "power"):
        for line in sim(folder, bench, corner).splitlines():
            if line.startswith("row "):
                out.append(f"  {line}")
        rows.update(figures(folder, bench, corner))
    counts = {key: len(rows.get(key, [])) for key in ("s21_db", "s11_max_db", "nf_max_db", "p_mw")}
    summary = {"pick": pick, "smallest": smallest,
               "floor": max(floor(p)[0] for p in predictions.values()),
               "pick_iip3": None if pick is None else predictions[pick].iip3_dbm}
    if all(count == len(predictions) for count in counts.values()):
        summary.update(s21=(min(rows["s21_db"]), max(rows["s21_db"])), s11=max(rows["s11_max_db"]),
                       nf=max(rows["nf_max_db"]), power=max(rows["p_mw"]))
        if pick is not None:
            value = merit(rows["s21_db"][pick], predictions[pick].iip3_dbm, max(rows["nf_max_db"]), rows["p_mw"][pick])
            summary["merit"] = value
            out.append(f"  figure of merit at code {pick}: {value:.2f} dB (S21 {rows['s21_db'][pick]:.2f} dB, "
                       f"model IIP3 {predictions[pick].iip3_dbm:+.2f} dBm, worst NF {max(rows['nf_max_db']):.2f} dB, "
                       f"{rows['p_mw'][pick]:.2f} mW)")
    else:
        out.append(f"  figure of merit: none (trim's pick {pick}, values read {counts})")
    return out, summary


def summary_lines(summaries: dict) -> list[str]:
    """One row a corner, side by side."""
    def number(value, form):
        return "-" if value is None else format(value, form)

    lines = ["== side by side",
             "  corner    pick  smallest  IIP3 at pick  floor (best code)   S21 dB         S11 dB   NF dB  power mW  FoM dB"]
    for corner, s in summaries.items():
        s21 = s.get("s21")
        lines.append(f"  {corner:9s} {number(s['pick'], 'd'):>4s}  {s['smallest']:>8d}  {number(s['pick_iip3'], '+.2f'):>10s}    "
                     f"{s['floor']:+.2f}           {'-' if s21 is None else f'{s21[0]:.2f} to {s21[1]:.2f}':14s} "
                     f"{number(s.get('s11'), '.2f'):>7s}  {number(s.get('nf'), '.2f'):>5s}  {number(s.get('power'), '.2f'):>7s}  "
                     f"{number(s.get('merit'), '.2f'):>6s}")
    return lines


def run(name, corners, next_bias):
    folder, lines = prepared(name, next_bias)
    guard, _ = guard_for(name)
    flag = " --next-bias" if next_bias else ""
    print(f"# made by: python3 sizing/variants.py {name} --corners {','.join(corners)}{flag} "
          f"(model, sparam, noise and power benches, schematic core with the extracted wiring, centred at 2.44 GHz)")
    print("\n".join(lines))
    # one copy a corner, so that the corners' runs share no build folder
    folders = {corner: copy_with([], source=folder) for corner in corners}
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = dict(zip(corners, pool.map(lambda corner: corner_run(folders[corner], corner, guard), corners)))
    for corner in corners:
        print("\n".join(results[corner][0]))
    print("\n".join(summary_lines({corner: results[corner][1] for corner in corners})))
    for path in [folder, *folders.values()]:
        shutil.rmtree(path)


def trim_lines(predictions, guard):
    """The trim's pick and where the third order is smallest."""
    lines = []
    try:
        code, _ = trim.pick(predictions, guard)
        lines.append(f"trim picks code {code}")
    except trim.TrimError:
        lines.append("trim: no code qualifies")
    smallest = max(predictions, key=lambda k: predictions[k].iip3_third_dbm)
    inside = 1 <= smallest <= 6
    lines.append(f"third order smallest at code {smallest} "
                 f"({'strictly inside codes 1 to 6' if inside else 'not strictly inside codes 1 to 6'}); "
                 f"third order alone {min(p.iip3_third_dbm for p in predictions.values()):+.2f} to "
                 f"{max(p.iip3_third_dbm for p in predictions.values()):+.2f} dBm over the codes")
    return lines


def bench_record(name, corner, bench, next_bias, step_ps=None, jobs=None):
    """One more bench of signoff/venla.toml (twotone, eight_codes, trim_mc, ...) on the
    variant, centred and wire-loaded as the model runs are: the rows it prints,
    then its own log. step_ps: the two-tone benches' time step, where a deep null
    puts IM3 at -38 dBm too near the numerical floor at the bench's own step."""
    flags = (" --next-bias" if next_bias else "") + (f" --step-ps {step_ps:g}" if step_ps else "") + (
        f" -j {jobs}" if jobs else "")
    print(f"# made by: python3 sizing/variants.py {name} {corner} --bench {bench}{flags} "
          f"(schematic core with the extracted wiring, centred at 2.44 GHz)")
    folder, lines = prepared(name, next_bias)
    if step_ps:
        path = folder / "venla/twotone.py"
        text, count = re.subn(r"^STEP = .*$", f"STEP = {step_ps:g}e-12", path.read_text(), flags=re.M)
        if count != 1:
            raise SystemExit("variants: venla/twotone.py has no STEP line")
        path.write_text(text)
        lines.append(f"two-tone time step {step_ps:g} ps")
    print("\n".join(lines))
    # every run here is on the schematic core (sim passes --schematic), so no layout is drawn
    log = sim(folder, bench, corner, jobs)
    for line in log.splitlines():
        if line.startswith("row "):
            print(f"  {line}")
    runs = folder / f"build/signoff/venla.sim.{bench}/spec/{bench}"
    for path in sorted(runs.glob(f"{corner}*/command.log")):
        print(f"== {path.parent.name}: {path.name}")
        print(path.read_text().rstrip())
    if re.search(r"failed in |gave no value|had not finished|Traceback|^ERROR", log, re.M):
        # kept for its logs
        print(f"variants: the bench did not finish cleanly; its runs are kept in {runs}")
    else:
        shutil.rmtree(folder)


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 sizing/variants.py", description="Transconductor variants on the model.")
    ap.add_argument("name", nargs="?", choices=sorted(VARIANTS), metavar="NAME")
    ap.add_argument("corner", nargs="?", default="tt")
    ap.add_argument("--corners", help="comma-separated corners, run side by side")
    ap.add_argument("--bench", help="one more bench of the LNA on the variant, at CORNER")
    ap.add_argument("--step-ps", type=float, help="with --bench: the two-tone benches' time step, ps")
    ap.add_argument("-j", type=int, dest="jobs", help="with --bench: signoff's parallel runs")
    ap.add_argument("--next-bias", action="store_true",
                    help="x - s held as the next bias will set it (a DC servo on vcas) in place of today's bias")
    args = ap.parse_args(argv)
    if args.name is None:
        print("variants: " + " ".join(VARIANTS))
        return 0
    if args.bench:
        bench_record(args.name, args.corner, args.bench, args.next_bias, args.step_ps, args.jobs)
    else:
        run(args.name, args.corners.split(",") if args.corners else [args.corner], args.next_bias)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
