#!/usr/bin/env python3
"""Layout of venla_core on IHP SG13G2, drawn with gdstk.

    python3 layout/venla_core.py build/layout/venla_core.gds [ip/venla_core.sp]

Every device's w, l and ng comes from the x... lines of the venla_core
subcircuit, so the script redraws for any finger count.  Floorplan, bottom
to top:

    s trunk (Metal3)
    ST row A   ST segments, CTs islands at a quarter and three quarters
    MT row     two MT halves, CTm at the centre between the two halves of
               the DAC reference
    ST row B   as row A
    Mcas rows  Mcas; CTr, CTm's cascode replica, at the centre of the first
    dr trunk (Metal3)

so MT, ST, CTm, the DAC reference and CTs share one centroid.  A DC sink
from x to vss, an rppd line in the netlist, stands upright outside the ring
to the right of the Mcas rows: its top head joins the top Mcas row's x bus
on Metal2, its bottom head the ring on Metal1.  Each island of fingers has a
poly dummy on the field at either end, and a ptap strip under it; the
strips and two side columns make the vss ring.  Sources and drains go up
Metal1 strips to two Metal2 buses over each row, and Metal3 straps join
the buses: s down to its trunk, dr up to its trunk, x between the
transconductor rows and the Mcas rows only, 0.8 um clear of the others.
Gates are strapped on Metal2 over each row (track G1), which jumps to
track G2 over an island whose gate net is not the row's.

Device geometry follows the kit's nmos PCell (sg13g2_pycell_lib/ihp/
nmos_code.py): 0.16 um contacts 0.07 um inside Activ and 0.11 um from
GatPoly, a 0.18 um poly end cap.  The sink follows its rppd PCell
(rppd_code.py, one straight stripe, square contacts): a PolyRes body under
SalBlock, GatPoly heads with a row of contacts 0.2 um from the SalBlock,
pSD and EXTBlock over all.  Layer numbers are those of sg13g2.lyp, rule
values those of the KLayout DRC deck.
"""
import math
import re
import sys

import gdstk

# GDS layer, datatype (sg13g2.lyp)
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
SALBLOCK, EXTBLOCK, POLYRES = (28, 0), (111, 0), (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

GRID = 0.005
# contact rules as the nmos PCell uses them (Cnt.a, Cnt.b, Cnt.c, Cnt.f, Gat.c)
CNT, CNT_SP, CNT_ACT, CNT_GATE, POLY_CAP = 0.16, 0.18, 0.07, 0.11, 0.18
PAD_OV = 0.025        # Metal1 0.21 wide under a Via1 (V1.c)
VIA_W, VIA_SP, VIA_SP_ARRAY = 0.19, 0.22, 0.29   # V1..V3 .a .b .b1
VIA_IN = 0.05         # end cap of a via in a wire's long direction (Mx.c1, V1.c1)
VIA_SIDE = 0.01       # enclosure across a wire (V1.c, V2.c)
M2_SP = 0.24          # Metal2 space next to a line over 0.39 um (M2.e)
DUMMY_SP = 0.07       # poly dummy to Activ (Gat.d)
SPECIAL_REACH = 0.075 # special island's bus beyond its Activ: 0.24 um to the next strip
BAR_END = 0.30        # Metal1 gate bar beyond the end fingers
G1_END_SPECIAL = 0.60 # a special island's own gate strap, room for a Metal3 strap
JOG_W = 0.30

# y offsets from an island row's Activ bottom; W is the row's finger width
GATE_CNT = (0.205, 0.365)   # gate contacts, over 0.14 um from Activ (Cnt.e)
POLY_BAR = (0.135, 0.435)   # contacts enclosed by 0.07 um (Cnt.d)
M1_BAR = (0.18, 0.39)       # 0.18 um above the source/drain strips (M1.b)
V1_BAR = (0.19, 0.38)
G1 = (0.14, 0.50)           # Metal2 gate strap over the bar
G2 = (0.74, 1.04)           # Metal2 jump track, 0.24 um over G1
BUS_BOT = -0.12             # lower bus, 0.24 um over the row below's G2
BUS_TOP = -0.10             # upper bus, 0.24 um under G1
BUS_GAP = 0.15              # bus to bus, a share of W: less x to dr coupling
BUS_H = 0.90                # at most: a bus over the other net's strips couples to them
# under the row: dummy contact and the ptap strip (vss)
DUMMY_PAD = (-0.43, -0.13)  # poly pad, 0.07 um over the ptap's Activ (Gat.d)
DUMMY_CNT = (-0.36, -0.20)  # its Metal1 0.2 um from the strips' (M1.b)
TAP_REACH = -0.55           # vss Metal1 reaches down into the ptap's
TAP = (-0.80, -0.50)        # ptap Activ and Metal1; pSD 0.03 um around it
ROW_GAP = 1.40              # next row's Activ bottom sits at W + ROW_GAP

RING_W = 0.36         # ptap side columns of the ring
RING_SP = 0.50        # ring to the widest row: clears the end dummy's pad (Gat.d, Cnt.e, M1.b)
STRAP_W = {"sd": 1.0, "x": 0.71, "special": 0.4}   # x: two Via2 columns
STRAP_GAP = 0.80      # x straps stand this far from the s and dr straps
TRUNK_H = 3.0         # at least: a trunk carries its net's whole current at J_MX
EDGE_W = 0.6

# DC maxima for electromigration, mA: the architecture's budgets (MT 5 mA,
# ST 0.4 mA at code 7, iref 0.1 mA, the DAC reference 1 mA) with 10% margin;
# Mcas carries MT + ST, and a sink's current when there is one.
CURRENT_MA = {"mt": 5.5, "st": 0.44, "mc": 5.94, "cm": 0.11, "cr": 0.11, "cs": 0.03, "ref": 1.1}
J_M1, J_MX, J_VIA = 1.0, 2.0, 0.4   # mA/um, mA/um, mA a cut (kit tech LEF)

# the sink's DC maximum: x at most 0.5 V (0.42 V at tt) over its body at
# the fast corner's 234 ohm/sq, less 1 % for -20 C
SINK_X_MAX, SINK_RSH_MIN = 0.5, 230.0
J_RPPD, I_RPPD_CONT = 1.2, 0.3      # mA/um of width, mA a contact (rppdG2_ipspec, _ikspec)
# rppd PCell: heads, SalBlock and implants (Sal.e, Cnt.d, Rppd.b, Sal.c, rppd_met_over_cont)
RES_SAL_CNT, RES_POLY_OV, RES_PSD_OV, RES_SAL_OV, RES_M1_OV = 0.2, 0.07, 0.18, 0.2, 0.07
RES_HEAD = RES_SAL_CNT + CNT + RES_POLY_OV   # GatPoly beyond the body, 0.43 um
RES_RING_SP = 1.0     # SalBlock to the ring's pSD, over Sal.d and pSD.d


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    @staticmethod
    def grid(w, h, inx=VIA_IN, iny=VIA_SIDE, most=99):
        """Columns, rows and their spacings of a via array in w x h."""
        def count(span, inset, sp):   # half a grid step spare for snapping
            return max(1, int((span - 2 * inset - GRID + sp) / (VIA_W + sp) + 1e-6))
        spx = spy = VIA_SP
        nx, ny = count(w, inx, spx), min(most, count(h, iny, spy))
        if nx > 3 and ny > 3:      # V*.b1 for arrays over 3 x 3
            spy = VIA_SP_ARRAY
            ny = min(most, count(h, iny, spy))
        return nx, ny, spx, spy

    @staticmethod
    def count(w, h):
        nx, ny, _, _ = Layout.grid(w, h)
        return nx * ny

    def vias(self, level, x0, y0, x1, y1, inx=VIA_IN, iny=VIA_IN, most=99):
        """Via array inside the crossing x0..x1, y0..y1, kept inx and iny
        from its edges, at most `most` rows; returns the number of cuts."""
        nx, ny, spx, spy = self.grid(x1 - x0, y1 - y0, inx, iny, most)
        ox = x0 + GRID * math.floor((x1 - x0 - nx * VIA_W - (nx - 1) * spx) / 2 / GRID + 0.5)
        oy = y0 + GRID * math.floor((y1 - y0 - ny * VIA_W - (ny - 1) * spy) / 2 / GRID + 0.5)
        for i in range(nx):
            for j in range(ny):
                x, y = snap(ox + i * (VIA_W + spx)), snap(oy + j * (VIA_W + spy))
                self.rect(VIA[level], x, y, x + VIA_W, y + VIA_W)
        return nx * ny

    def label(self, level, text, x0, y0, x1, y1, port=True):
        if port:
            self.rect(PIN[level], x0, y0, x1, y1)
        for layer in ([PIN[level]] if port else []) + [TEXT[level]]:
            self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                      layer=layer[0], texttype=layer[1]))


# ---------------------------------------------------------------- netlist
def si(value):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def read_devices(path, subckt="venla_core"):
    """The x... lines of the subcircuit: MOS as d g s b, model, w and l in
    um, ng; an rppd as its two ends a b, its substrate sub, w and l in um."""
    lines, inside, devices = [], False, {}
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = dict(w.lower().split("=") for w in words if "=" in w)
            pos = [w for w in words[1:] if "=" not in w]
            name = words[0].lower()[1:]
            if pos[-1].lower() == "rppd":
                assert len(pos) == 4, f"x{name}: an rppd is a b sub rppd"
                assert int(params.get("b", 0)) == 0, f"x{name}: a bent rppd is not drawn"
                devices[name] = dict(name=name, a=pos[0], b=pos[1], sub=pos[2], model="rppd",
                                     w=si(params["w"]) * 1e6, l=si(params["l"]) * 1e6)
                continue
            devices[name] = dict(name=name, d=pos[0], g=pos[1], s=pos[2], b=pos[3], model=pos[4],
                                 w=si(params["w"]) * 1e6, l=si(params["l"]) * 1e6,
                                 ng=int(params.get("ng", 1)))
    for name in CURRENT_MA:
        assert name in devices, f"x{name} missing from {subckt} in {path}"
    return devices


# ---------------------------------------------------------------- islands
class Island:
    """n fingers of one device in one Activ, sources and drains shared.

    conn: net -> 'A' or 'B' (Metal2 bus over the row), 'down' (Metal1 to the
    ptap below), 'up' (Metal1 to the gate bar: a diode)
    special: its gate is not the row's, so its gate strap stands alone
    reach: its buses reach out to its neighbours', for the straps landing there
    """

    def __init__(self, dev, n, start, other, conn, special=False, reach=False):
        self.dev, self.n, self.conn, self.special = dev, n, conn, special
        self.reach = reach or special
        self.gate_net = dev["g"]
        self.wf = dev["w"] / dev["ng"]
        self.L = dev["l"]
        self.nets = [start if i % 2 == 0 else other for i in range(n + 1)]
        self.pitch = CNT + 2 * CNT_GATE + self.L
        self.width = 2 * CNT_ACT + CNT + n * self.pitch
        # an inner strip takes two fingers' current (M1 at J_M1, Via1 at J_VIA)
        self.i_finger = dev["ma"] / dev["ng"]
        self.strip_ov = max(0.0, math.ceil((2 * self.i_finger / J_M1 - CNT) / 2 / GRID) * GRID)

    def place(self, x0, y0, W):
        self.x0, self.y0, self.W = x0, y0, W
        self.x1 = x0 + self.width
        self.cx = [x0 + CNT_ACT + k * self.pitch for k in range(self.n + 1)]
        self.gx = [c + CNT + CNT_GATE for c in self.cx[:-1]]
        self.gc = [g + self.L / 2 for g in self.gx]
        ov = max(self.strip_ov, PAD_OV)
        self.bus = {}
        for k, net in enumerate(self.nets):
            side = self.conn[net]
            if side in ("A", "B"):
                lo, hi = self.bus.get(side, (None, net, None))[0::2]
                a, b = self.cx[k] - ov, self.cx[k] + CNT + ov
                if self.reach:
                    a, b = x0 - SPECIAL_REACH, self.x1 + SPECIAL_REACH
                self.bus[side] = (a if lo is None else min(lo, a), net, b if hi is None else max(hi, b))
        self.bar = (self.gc[0] - BAR_END, self.gc[-1] + BAR_END)
        end = G1_END_SPECIAL if self.special else BAR_END
        self.g1 = (self.gc[0] - end, self.gc[-1] + end)

    def draw(self, lay, busy):
        y0, W, wf, L, ov = self.y0, self.W, self.wf, self.L, self.strip_ov
        lay.rect(ACTIV, self.x0, y0, self.x1, y0 + wf)
        # source/drain strips, contacts spread as the PCell's contactArray does
        ny = max(1, int((wf - 2 * CNT_ACT + CNT_SP) / (CNT + CNT_SP) + 1e-6))
        dy = 0 if ny == 1 else (wf - 2 * CNT_ACT - ny * CNT) / (ny - 1)
        cy = [CNT_ACT + j * (CNT + dy) for j in range(ny)] if ny > 1 else [(wf - CNT) / 2]
        for c, net in zip(self.cx, self.nets):
            for y in cy:
                lay.rect(CONT, c, y0 + snap(y), c + CNT, y0 + snap(y) + CNT)
            side = self.conn[net]
            lo = TAP_REACH if side == "down" else 0
            hi = M1_BAR[1] + W if side == "up" else W
            lay.rect(METAL[1], c - ov, y0 + lo, c + CNT + ov, y0 + hi)
            if side in ("A", "B"):
                # up to two Via1 to the bus, on a pad wide enough for them
                b0, b1 = max(busy[side][0], 0), busy[side][1]
                h = 2 * GRID * int(min(b1 - b0, 2 * VIA_W + VIA_SP + 2 * VIA_IN + GRID) / (2 * GRID))
                ym = snap(y0 + (b0 + b1) / 2)
                po = max(ov, PAD_OV)
                lay.rect(METAL[1], c - po, ym - h / 2, c + CNT + po, ym + h / 2)
                n = lay.vias(1, c - PAD_OV, ym - h / 2, c + CNT + PAD_OV, ym + h / 2, inx=VIA_SIDE, most=2)
                assert n * J_VIA >= 2 * self.i_finger, f"{self.dev['name']}: {n} Via1 a strip"
        # gates, joined by a poly bar with a contact and a Via1 on each finger
        for g, c in zip(self.gx, self.gc):
            lay.rect(GATPOLY, g, y0 - POLY_CAP, g + L, y0 + W + POLY_BAR[1])
            lay.rect(CONT, c - CNT / 2, y0 + W + GATE_CNT[0], c + CNT / 2, y0 + W + GATE_CNT[1])
            lay.vias(1, c - 0.13, y0 + W + V1_BAR[0] - VIA_IN, c + 0.13, y0 + W + V1_BAR[1] + VIA_IN)
        lay.rect(GATPOLY, self.gc[0] - 0.15, y0 + W + POLY_BAR[0], self.gc[-1] + 0.15, y0 + W + POLY_BAR[1])
        lay.rect(METAL[1], self.bar[0], y0 + W + M1_BAR[0], self.bar[1], y0 + W + M1_BAR[1])


def dummy(lay, g, L, y0, W, fills):
    """Poly-only dummy on the field, 0.07 um from the Activ on either side
    (Gat.d), tied to the ptap below; fills: x of vss strips beside it, whose
    Metal1 merges with the pad's.  A dummy transistor sharing the end
    diffusion would need gate, source and drain on one net for LVS to drop
    it, and Magic then gives it the whole node's diffusion area again."""
    c = g + L / 2
    lay.rect(GATPOLY, g, y0 + DUMMY_PAD[1], g + L, y0 + W + POLY_CAP)
    lay.rect(GATPOLY, c - 0.15, y0 + DUMMY_PAD[0], c + 0.15, y0 + DUMMY_PAD[1])
    lay.rect(CONT, c - CNT / 2, y0 + DUMMY_CNT[0], c + CNT / 2, y0 + DUMMY_CNT[1])
    lay.rect(METAL[1], c - 0.13, y0 + TAP_REACH, c + 0.13, y0 + DUMMY_CNT[1])
    for x in fills:
        lay.rect(METAL[1], min(c, x), y0 + TAP_REACH, max(c, x), y0 + DUMMY_CNT[1])


class Row:
    """Islands side by side, a poly dummy between each two and at both ends."""

    def __init__(self, islands, main_gate):
        self.islands, self.main_gate = islands, main_gate
        self.W = max(i.wf for i in islands)
        self.L = max(i.L for i in islands)
        self.gap = 2 * DUMMY_SP + self.L
        self.width = sum(i.width for i in islands) + self.gap * (len(islands) - 1)
        gap = max(M2_SP, snap(BUS_GAP * self.W))
        h = min(BUS_H, snap((self.W + BUS_TOP - BUS_BOT - gap) / 2))
        self.busy = {"A": (BUS_BOT, BUS_BOT + h), "B": (self.W + BUS_TOP - h, self.W + BUS_TOP)}
        self.extra = {}   # net -> mA that leaves the row on a bus of its own (the sink)

    def place(self, xc, y0):
        self.y0 = y0
        x = snap(xc - self.width / 2)
        for isl in self.islands:
            isl.place(x, y0, self.W)
            x += isl.width + self.gap
        self.x0, self.x1 = self.islands[0].x0, self.islands[-1].x1
        # a bus runs on over islands that need none of that side (CTs)
        self.bus = []
        for side in ("A", "B"):
            pieces = sorted((isl.bus[side] for isl in self.islands if side in isl.bus))
            for a, net, b in pieces:
                if self.bus and self.bus[-1][0] == side and self.bus[-1][2] == net:
                    self.bus[-1] = (side, self.bus[-1][1], net, b)
                else:
                    self.bus.append((side, a, net, b))

    def segments(self, net):
        """Metal2 pieces of net in this row: (x0, x1, y0, y1)."""
        out = [(a, b, self.y0 + self.busy[side][0], self.y0 + self.busy[side][1])
               for side, a, n, b in self.bus if n == net]
        for isl in self.islands:
            if isl.gate_net == net and net != self.main_gate:
                out.append((isl.g1[0], isl.g1[1], self.y0 + self.W + G1[0], self.y0 + self.W + G1[1]))
        return out

    def current(self, net):
        """DC maximum of net through this row's buses, mA."""
        return (sum(i.i_finger * i.n for i in self.islands if net in i.nets and not i.special)
                + self.extra.get(net, 0.0))

    def draw(self, lay, left, right):
        y, W, L = self.y0, self.W, self.L
        for isl in self.islands:
            isl.draw(lay, self.busy)
        for side, a, net, b in self.bus:
            lay.rect(METAL[2], a, y + self.busy[side][0], b, y + self.busy[side][1])
        # dummies: before the first island, between islands, after the last
        ends = [None] + self.islands + [None]
        for before, after in zip(ends[:-1], ends[1:]):
            g = before.x1 + DUMMY_SP if before else after.x0 - DUMMY_SP - L
            fills = [i.cx[j] + CNT / 2 for i, j in ((before, -1), (after, 0))
                     if i and i.conn[i.nets[j]] == "down"]
            dummy(lay, g, L, y, W, fills)
        # main gate strap on G1 from edge to edge, jumping to G2 over other
        # gates; neighbouring islands on one other gate net share one strap
        pieces = [(left, right)]
        spans = []
        for isl in self.islands:
            if isl.gate_net == self.main_gate:
                continue
            if spans and spans[-1][2] is self.islands[self.islands.index(isl) - 1] and spans[-1][3] == isl.gate_net:
                spans[-1] = (spans[-1][0], isl.g1[1], isl, isl.gate_net)
            else:
                spans.append((isl.g1[0], isl.g1[1], isl, isl.gate_net))
        for g0, g1, _, _ in spans:
            lay.rect(METAL[2], g0, y + W + G1[0], g1, y + W + G1[1])
            a, b = g0 - M2_SP, g1 + M2_SP
            pieces = [p for q in pieces for p in ((q[0], min(q[1], a)), (max(q[0], b), q[1])) if p[1] > p[0]]
            lay.rect(METAL[2], a - JOG_W, y + W + G1[0], a, y + W + G2[1])
            lay.rect(METAL[2], b, y + W + G1[0], b + JOG_W, y + W + G2[1])
            lay.rect(METAL[2], a - JOG_W, y + W + G2[0], b + JOG_W, y + W + G2[1])
        for a, b in pieces:
            lay.rect(METAL[2], a, y + W + G1[0], b, y + W + G1[1])
        self.gate_span = (y + W + G1[0], y + W + G1[1])

    def tap(self, lay, x0, x1, below=True):
        """ptap strip under the row (or over it, for the top of the ring);
        its contacts keep clear of the ring columns' own."""
        base = self.y0 + (0 if below else self.W + ROW_GAP)
        a, b = base + TAP[0], base + TAP[1]
        lay.rect(ACTIV, x0, a, x1, b)
        lay.rect(PSD, x0 - 0.03, a - 0.03, x1 + 0.03, b + 0.03)
        lay.rect(METAL[1], x0, a, x1, b)
        c0, c1 = x0 + RING_W + CNT_SP, x1 - RING_W - CNT_SP
        n = int((c1 - c0 + CNT_SP) / (CNT + CNT_SP))
        ox = c0 + (c1 - c0 - n * CNT - (n - 1) * CNT_SP) / 2
        for i in range(n):
            x = snap(ox + i * (CNT + CNT_SP))
            lay.rect(CONT, x, a + CNT_ACT, x + CNT, a + CNT_ACT + CNT)


def draw_sink(lay, sink, ma, row, x, ring_x1, ring_y):
    """The rppd sink, upright right of the ring: its top head on row's x bus
    (Metal2, side A) through a Via1 array, its bottom head on the ring's
    right column by a Metal1 strap.  As the rppd PCell draws one stripe:
    the PolyRes body under SalBlock (Sal.c beyond it across), GatPoly heads
    of RES_HEAD with square contacts RES_SAL_CNT from the SalBlock (Rppd.c),
    pSD and EXTBlock RES_PSD_OV around the poly (Rppd.b, Rppd.d)."""
    w, l = sink["w"], sink["l"]
    assert w * J_RPPD >= ma, f"x{sink['name']}: {w:g} um of rppd for {ma:.2f} mA"
    pieces = [(a, b) for side, a, net, b in row.bus if side == "A"]
    xa, xb = max(pieces, key=lambda p: p[1])
    assert next(net for side, a, net, b in row.bus if side == "A" and b == xb) == x, "x is not the last bus on side A"
    band = (row.y0 + row.busy["A"][0], row.y0 + row.busy["A"][1])
    x0, x1 = ring_x1 + RES_RING_SP + RES_SAL_OV, ring_x1 + RES_RING_SP + RES_SAL_OV + w
    m0, m1 = x0 + RES_POLY_OV - 0.05, x1 - RES_POLY_OV + 0.05    # the PCell's Metal1, 0.05 um over the contacts
    top = band[0] - RES_SAL_CNT - CNT - RES_M1_OV                 # the top pad's Metal1 meets the band
    bot = top - l
    # body
    lay.rect(POLYRES, x0, bot, x1, top)
    for layer in (SALBLOCK, EXTBLOCK):
        lay.rect(layer, x0 - RES_SAL_OV, bot, x1 + RES_SAL_OV, top)
    lay.rect(PSD, x0 - RES_PSD_OV, bot, x1 + RES_PSD_OV, top)
    # heads, contacts spread as the PCell's
    n = max(1, int((w - 2 * RES_POLY_OV + CNT_SP) / (CNT + CNT_SP) + 1e-6))
    spare = snap((w - 2 * RES_POLY_OV - n * (CNT + CNT_SP) + CNT_SP) / 2)
    assert n * I_RPPD_CONT >= ma, f"x{sink['name']}: {n} contacts a head for {ma:.2f} mA"
    pads = []
    for edge, d in ((top, 1), (bot, -1)):
        lay.rect(GATPOLY, x0, edge, x1, edge + d * RES_HEAD)
        for layer in (PSD, EXTBLOCK):
            lay.rect(layer, x0 - RES_PSD_OV, edge, x1 + RES_PSD_OV, edge + d * (RES_HEAD + RES_PSD_OV))
        c0 = edge + d * RES_SAL_CNT
        for i in range(n):
            cx = x0 + RES_POLY_OV + spare + i * (CNT + CNT_SP)
            lay.rect(CONT, cx, c0, cx + CNT, c0 + d * CNT)
        pads.append((c0 - d * RES_M1_OV, c0 + d * (CNT + RES_M1_OV)))
    # x: the top pad's Metal1 up through the band, Via1 there, Metal2 back to the bus
    lay.rect(METAL[1], m0, pads[0][0], m1, band[1])
    cuts = lay.vias(1, m0, band[0], m1, band[1])
    assert cuts * J_VIA >= ma, f"x{sink['name']}: {cuts} Via1 for {ma:.2f} mA"
    assert (band[1] - band[0]) * J_MX >= ma, f"x{sink['name']}: the Metal2 to x is too narrow"
    lay.rect(METAL[2], xb - VIA_W, band[0], m1, band[1])
    # vss: a Metal1 strap from under the bottom pad to the ring's right column
    strap = max(ma / J_M1, RES_M1_OV * 2 + CNT)
    lo = pads[1][0] - strap
    assert ring_y[0] <= lo, f"x{sink['name']}: reaches under the ring"
    lay.rect(METAL[1], ring_x1 - RING_W, lo, m1, pads[1][0])


# ---------------------------------------------------------------- floorplan
def st_row(st, cs, n_st, n_left, n_right, nets, conn_st, conn_cs):
    """ST with CTs islands at a quarter and three quarters of the row; a
    quarter with no CTs finger merges the ST segments beside it."""
    s, x, vss, va = nets
    a = n_st // 4
    parts = [("st", a), ("cs", n_left), ("st", n_st - 2 * a), ("cs", n_right), ("st", a)]
    merged = []
    for kind, n in parts:
        if n == 0:
            continue
        if merged and kind == "st" == merged[-1][0]:
            merged[-1] = ("st", merged[-1][1] + n)
        else:
            merged.append((kind, n))
    islands = []
    for i, (kind, n) in enumerate(merged):
        if kind == "cs":
            islands.append(Island(cs, n, vss, va, conn_cs, special=True))
        else:
            start = x if i == len(merged) - 1 and n % 2 else s
            islands.append(Island(st, n, start, x if start == s else s, conn_st))
    return Row(islands, st["g"])


def build(devices, out):
    sinks = [d for d in devices.values() if d["model"] == "rppd"]
    devices = {k: d for k, d in devices.items() if d["model"] != "rppd"}
    mt, st, mc, cm, cr, cs, rf = (devices[k] for k in ("mt", "st", "mc", "cm", "cr", "cs", "ref"))
    s, x, dr, vss = mt["s"], mt["d"], mc["d"], mt["b"]
    gm, ga, vcas, vb, va, xr, ref = mt["g"], st["g"], mc["g"], cm["g"], cs["g"], cm["d"], rf["d"]
    # the circuit this floorplan is drawn for
    assert (st["d"], st["s"], mc["s"], cr["g"], cr["d"], cr["s"]) == (x, s, x, vcas, vb, xr)
    assert (cm["s"], cs["s"], cs["d"], rf["g"], rf["s"]) == (vss, vss, va, vb, vss)
    assert rf["ng"] % 2 == 0 and math.isclose(rf["w"] / rf["ng"], cm["w"] / cm["ng"]), "the DAC reference: CTm's fingers, half each side"
    assert all(d["b"] == vss for d in devices.values()), "lv NMOS bodies are the substrate, vss"
    assert len(sinks) <= 1, "one rppd at most, the sink from x to vss"
    sink = sinks[0] if sinks else None
    sink_ma = 0.0
    if sink:
        assert {sink["a"], sink["b"]} == {x, vss} and sink["sub"] == vss, f"x{sink['name']}: a sink from x to vss"
        assert min(sink["w"], sink["l"]) >= 0.5, f"x{sink['name']}: under 0.5 um (Rppd.a)"
        sink_ma = 1e3 * SINK_X_MAX / (SINK_RSH_MIN * sink["l"] / sink["w"])
    for d in devices.values():
        d["ma"] = CURRENT_MA[d["name"]] + (sink_ma if d is mc else 0.0)

    # transconductor rows ST, MT, ST on one centroid: CTs fingers dealt to
    # the quarters A-left, B-right, A-right, B-left in turn, CTm at the centre
    quarter = [cs["ng"] // 4 + (1 if i < cs["ng"] % 4 else 0) for i in range(4)]
    conn_st, conn_cs = {s: "A", x: "B"}, {vss: "down", va: "up"}
    n_mt_l = mt["ng"] // 2
    rows = [st_row(st, cs, st["ng"] - st["ng"] // 2, quarter[0], quarter[2], (s, x, vss, va), conn_st, conn_cs),
            Row([Island(mt, n_mt_l, s, x, conn_st),
                 Island(rf, rf["ng"] // 2, vss, ref, {vss: "down", ref: "A"}, special=True),
                 Island(cm, cm["ng"], vss, xr, {vss: "down", xr: "B"}, special=True),
                 Island(rf, rf["ng"] // 2, *((vss, ref) if (rf["ng"] // 2) % 2 == 0 else (ref, vss)),
                        {vss: "down", ref: "A"}, special=True),
                 Island(mt, mt["ng"] - n_mt_l, *((s, x) if (mt["ng"] - n_mt_l) % 2 == 0 else (x, s)), conn_st)],
                gm),
            st_row(st, cs, st["ng"] // 2, quarter[3], quarter[1], (s, x, vss, va), conn_st, conn_cs)]
    width = max(r.width for r in rows)

    # Mcas rows about as wide, CTr at the centre of the first
    conn_mc = {x: "A", dr: "B"}
    cr_isl = lambda: Island(cr, cr["ng"], xr, vb, {xr: "A", vb: "B"}, reach=True)
    mc_isl = lambda n, start=dr: Island(mc, n, start, x if start == dr else dr, conn_mc)
    n1 = 2
    while 2 * (n1 + 2) <= mc["ng"] and Row([mc_isl(n1 + 2), cr_isl(), mc_isl(n1 + 2)], vcas).width <= width:
        n1 += 2
    n1 = min(n1, mc["ng"] // 2)
    cap = 2
    while Row([mc_isl(cap + 2)], vcas).width <= width:
        cap += 2
    rest = mc["ng"] - 2 * n1
    n_rows = math.ceil(rest / cap) if rest > 0 else 0
    mrows = [Row([mc_isl(n1), cr_isl(), mc_isl(n1, dr if n1 % 2 == 0 else x)], vcas)]
    for i in range(n_rows):
        mrows.append(Row([mc_isl(rest // n_rows + (1 if i < rest % n_rows else 0))], vcas))
    rows += mrows
    lower, upper = rows[:3], rows[3:]

    # place rows, bottom to top
    xc, y = 0.0, 0.0
    for r in rows:
        r.place(xc, y)
        y += r.W + ROW_GAP
    ring_x0 = min(r.x0 for r in rows) - RING_SP - RING_W
    ring_x1 = max(r.x1 for r in rows) + RING_SP + RING_W
    edge_l, edge_r = ring_x0 - 0.6 - EDGE_W, ring_x1 + 0.6 + EDGE_W
    lay = Layout("venla_core")
    if sink:
        # the sink's current reaches its bus through the top row's x straps
        rows[-1].extra[x] = sink_ma

    # ring: a ptap under every row, one over the last, two side columns
    for r in rows:
        r.tap(lay, ring_x0, ring_x1)
    rows[-1].tap(lay, ring_x0, ring_x1, below=False)
    y_lo, y_hi = rows[0].y0 + TAP[0], rows[-1].y0 + rows[-1].W + ROW_GAP + TAP[1]
    for a in (ring_x0, ring_x1 - RING_W):
        lay.rect(ACTIV, a, y_lo, a + RING_W, y_hi)
        lay.rect(PSD, a - 0.03, y_lo - 0.03, a + RING_W + 0.03, y_hi + 0.03)
        lay.rect(METAL[1], a, y_lo, a + RING_W, y_hi)
        for j in range(int((y_hi - y_lo - 2 * CNT_ACT + CNT_SP) / (CNT + CNT_SP))):
            yy = snap(y_lo + CNT_ACT + j * (CNT + CNT_SP))
            lay.rect(CONT, a + (RING_W - CNT) / 2, yy, a + (RING_W + CNT) / 2, yy + CNT)
    lay.label(1, vss, ring_x0, y_lo, ring_x0 + RING_W, y_lo + RING_W)
    if sink:
        draw_sink(lay, sink, sink_ma, rows[-1], x, ring_x1, (y_lo, y_hi))

    # devices and gate straps; gm and vcas leave left, ga right
    exits = {gm: (edge_l, None), vcas: (edge_l, None), ga: (None, edge_r)}
    for r in rows:
        left, right = exits[r.main_gate]
        r.draw(lay, r.x0 if left is None else left, r.x1 if right is None else right)

    # Metal3 straps: (x0, x1, net, landings [(segment, via x0, via x1)], y span)
    m1 = rows[1]
    va_band = (m1.y0 + 0.1, m1.y0 + 0.6)          # va leaves on Metal4 here
    ref_band = (m1.y0 + 0.9, m1.y0 + 1.3)         # and ref here, to the left
    trunk_h = {net: max(TRUNK_H, 10 * GRID * math.ceil(sum(r.current(net) for r in rs) / J_MX / (10 * GRID) - 1e-9))
               for net, rs in ((s, lower), (dr, upper))}
    trunk_s = (rows[0].y0 + TAP[0] - 0.6 - trunk_h[s], rows[0].y0 + TAP[0] - 0.6)
    top_tap = rows[-1].y0 + rows[-1].W + ROW_GAP + TAP[1]
    trunk_d = (top_tap + 0.6, top_tap + 0.6 + trunk_h[dr])
    reach = {s: (lower, trunk_s), dr: (upper, trunk_d), x: (rows, None),
             va: ([rows[0], rows[2]], va_band), vb: ([rows[1], rows[3]], None), xr: ([rows[1], rows[3]], None),
             ref: ([rows[1]], ref_band)}
    straps = []

    def free(a, b):
        return all(b + STRAP_GAP <= st_[0] or a - STRAP_GAP >= st_[1] for st_ in straps)

    def strap(a, b, net, need=0, only=None):
        """A strap at a..b landing on every bus piece of net it overlaps by a
        via, in the rows that net reaches (or `only` those)."""
        rs, extra = reach[net]
        rs = only or rs
        lands = [(sg, max(a, sg[0]), min(b, sg[1])) for r in rs for sg in r.segments(net)
                 if min(b, sg[1]) - max(a, sg[0]) >= VIA_W + 2 * VIA_IN - 1e-9]
        if len(lands) < max(need, 1):
            return False
        ys = [y for sg, _, _ in lands for y in sg[2:]] + list(extra or ())
        straps.append((a, b, net, lands, (min(ys), max(ys))))
        return True

    # special straps: va on every CTs island, vb and xr from CTm to CTr
    sw = STRAP_W["special"]
    cts = [(r, i) for r in (rows[0], rows[2]) for i in r.islands if i.dev is cs]
    for half in (lambda c: c < xc, lambda c: c > xc):
        group = [(r, i) for r, i in cts if half(sum(i.g1) / 2)]
        lo, hi = max(i.g1[0] for r, i in group), min(i.g1[1] for r, i in group)
        if hi - lo >= sw:         # one strap lands on both rows' CTs
            assert strap((lo + hi - sw) / 2, (lo + hi + sw) / 2, va, need=len(group))
        else:
            for r, i in group:   # one each, joined on the Metal4 band
                c = sum(i.g1) / 2
                assert strap(c - sw / 2, c + sw / 2, va, only=[r])
    ctm = next(i for i in rows[1].islands if i.dev is cm)
    ctr = next(i for i in rows[3].islands if i.dev is cr)
    side = {net: k for k, (a, net, b) in ctr.bus.items()}
    vb_lo = max(ctm.g1[0], ctr.bus[side[vb]][0])
    xr_hi = min(ctm.bus["B"][2], ctr.bus[side[xr]][2])   # CTm's drain and CTr's source
    assert xr_hi - vb_lo >= 2 * sw + M2_SP, "no room for the vb and xr straps"
    assert strap(vb_lo, vb_lo + sw, vb, need=2) and strap(xr_hi - sw, xr_hi, xr, need=2)
    # ref: one strap on the middle of each half of the DAC reference
    halves = [i for i in rows[1].islands if i.dev is rf]
    for isl in halves:
        c = (isl.x0 + isl.x1) / 2
        assert free(c - sw / 2, c + sw / 2) and strap(c - sw / 2, c + sw / 2, ref), "no room for a ref strap"

    # regular straps mirrored about the centre, x and sd (s below, dr above) in turn
    kind = "x"
    pos = xc + max(max(abs(st_[0] - xc), abs(st_[1] - xc)) + STRAP_GAP for st_ in straps
                   if st_[0] - STRAP_GAP < xc < st_[1] + STRAP_GAP)
    while pos + STRAP_W[kind] < max(r.x1 for r in rows):
        a, b = pos, pos + STRAP_W[kind]
        if free(a, b) and free(2 * xc - b, 2 * xc - a):
            for a_, b_ in ((a, b), (2 * xc - b, 2 * xc - a)):
                for net in ((x,) if kind == "x" else (s, dr)):
                    strap(a_, b_, net)
            pos = b + STRAP_GAP
            kind = "sd" if kind == "x" else "x"
        else:
            pos += 10 * GRID

    # more straps where a bus piece has none, or a row too few Via2 for its
    # current (J_VIA a cut)
    def cuts(sg):
        return sum(Layout.count(c1 - c0, sg[3] - sg[2]) for a, b, n, lands, _ in straps
                   for land, c0, c1 in lands if land == sg)
    for r in rows:
        for net in (s, x, dr):
            w = STRAP_W["x" if net == x else "sd"]
            for sg in sorted(r.segments(net), key=cuts):
                while not cuts(sg) or sum(map(cuts, r.segments(net))) * J_VIA < r.current(net):
                    spots = [p for p in (sg[0] + k * 10 * GRID for k in range(int((sg[1] - sg[0] - w) / (10 * GRID)) + 1))
                             if free(p, p + w)]
                    assert spots, f"no room for a {net} strap at y {r.y0:.2f}"
                    p = min(spots, key=lambda p: abs(p + w / 2 - (sg[0] + sg[1]) / 2))
                    strap(p, p + w, net)
    for r in rows:
        for net in (s, x, dr):
            n = sum(map(cuts, r.segments(net)))
            assert n * J_VIA >= r.current(net), f"{net} at y {r.y0:.2f}: {n} Via2 for {r.current(net):.2f} mA"
            # a bus carries about its row's current over its landings, each way
            lands = sum(1 for st_ in straps if st_[2] == net for sg, _, _ in st_[3] if sg in r.segments(net))
            for sg in r.segments(net):
                assert r.current(net) / max(lands, 1) <= J_MX * (sg[3] - sg[2]), f"{net} bus at y {r.y0:.2f}"
    for net, rs in ((s, lower), (dr, upper)):
        width_m3 = sum(b - a for a, b, n, _, _ in straps if n == net)
        assert width_m3 * J_MX >= sum(r.current(net) for r in rs) <= trunk_h[net] * J_MX, f"{net} straps too narrow"
    for a, b, net, lands, (lo, hi) in straps:
        lay.rect(METAL[3], a, lo, b, hi)
        for sg, c0, c1 in lands:
            lay.vias(2, c0, sg[2], c1, sg[3], iny=VIA_SIDE)

    # trunks and edge columns
    lay.rect(METAL[3], ring_x0, trunk_s[0], ring_x1, trunk_s[1])
    lay.rect(METAL[3], ring_x0, trunk_d[0], ring_x1, trunk_d[1])
    lay.label(3, s, ring_x0, trunk_s[0], ring_x0 + 1.0, trunk_s[1])
    lay.label(3, dr, ring_x0, trunk_d[0], ring_x0 + 1.0, trunk_d[1])
    for net, rs, (a, b) in ((vcas, upper, (edge_l, edge_l + EDGE_W)),
                            (ga, [rows[0], rows[2]], (edge_r - EDGE_W, edge_r))):
        lo, hi = min(r.gate_span[0] for r in rs), max(r.gate_span[1] for r in rs)
        lay.rect(METAL[3], a, lo, b, hi)
        for r in rs:
            lay.vias(2, a, r.gate_span[0], b, r.gate_span[1], iny=VIA_SIDE)
        lay.label(3, net, a, lo, b, lo + EDGE_W)
    lay.label(2, gm, edge_l, m1.gate_span[0], edge_l + EDGE_W, m1.gate_span[1])

    # va and vb leave on Metal4
    va_x = []
    for a, b in sorted((a, b) for a, b, n, _, _ in straps if n == va):
        if va_x and a <= va_x[-1][1]:     # overlapping straps share one array
            va_x[-1] = (va_x[-1][0], max(b, va_x[-1][1]))
        else:
            va_x.append((a, b))
    lay.rect(METAL[4], va_x[0][0], va_band[0], edge_r, va_band[1])
    for a, b in va_x:
        lay.vias(3, a, va_band[0], b, va_band[1], iny=VIA_SIDE)
    lay.label(4, va, edge_r - EDGE_W, va_band[0], edge_r, va_band[1])
    a, b, _, _, (lo, hi) = next(st_ for st_ in straps if st_[2] == vb)
    lay.rect(METAL[4], edge_l, hi - 0.5, b, hi)
    lay.vias(3, a, hi - 0.5, b, hi, iny=VIA_SIDE)
    lay.label(4, vb, edge_l, hi - 0.5, edge_l + EDGE_W, hi)
    ref_x = sorted((a, b) for a, b, n, _, _ in straps if n == ref)
    lay.rect(METAL[4], edge_l, ref_band[0], ref_x[-1][1], ref_band[1])
    for a, b in ref_x:
        lay.vias(3, a, ref_band[0], b, ref_band[1], iny=VIA_SIDE)
    lay.label(4, ref, edge_l, ref_band[0], edge_l + EDGE_W, ref_band[1])

    # the cascode node keeps its name: a label on one of its straps
    a, b, _, _, (lo, hi) = next(st_ for st_ in straps if st_[2] == x)
    lay.label(3, x, a, (lo + hi) / 2 - 0.2, b, (lo + hi) / 2 + 0.2, port=False)

    lib = gdstk.Library("venla_core", unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    lib.write_gds(out)
    (bx0, by0), (bx1, by1) = lay.cell.bounding_box()
    count = {n: sum(1 for st_ in straps if st_[2] == n) for n in (s, x, dr)}
    print(f"{out}: {bx1 - bx0:.2f} x {by1 - by0:.2f} um; CTs by quarter {quarter}; "
          f"Mcas rows {[i.n for r in mrows for i in r.islands if i.dev is mc]}; straps {count}"
          + (f"; sink {sink['w']:g} x {sink['l']:g} um for {sink_ma:.2f} mA" if sink else ""))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    build(read_devices(sys.argv[2] if len(sys.argv) == 3 else "ip/venla_core.sp"), sys.argv[1])
