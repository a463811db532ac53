"""venla_core's layout script on the sink transconductor, with and without its
sink, and on the circuit before it."""

import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import core_netlists as N  # noqa: E402

spec = importlib.util.spec_from_file_location("venla_core_layout", ROOT / "layout" / "venla_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

SINK_LINE = "xxsink x vss vss rppd w=4u l=3.97u"
# the sink's worst case: x at 0.5 V over the fast corner's 230 ohm/sq
SINK_MA = 1e3 * 0.5 / (230 * 3.97 / 4)


def drawn(tmp_path, text):
    netlist = tmp_path / "venla_core.sp"
    netlist.write_text(text)
    devices = layout.read_devices(netlist)
    gds = tmp_path / "venla_core.gds"
    layout.build(devices, str(gds))
    return devices, gdstk.read_gds(str(gds)).top_level()[0]


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def test_core_in_ip_is_the_case():
    """CORE mirrors ip/venla_core.sp, so these tests follow the netlist."""
    ip = layout.read_devices(ROOT / "ip" / "venla_core.sp")
    for name, dev in ip.items():
        assert (f"x{name} " in N.CORE) and all(f"{k}={v:g}u" in N.CORE for k, v in dev.items() if k in ("w", "l")), name


def test_sink_is_read_as_a_resistor(tmp_path):
    devices, _ = drawn(tmp_path, N.CORE)
    assert devices["xsink"] == dict(name="xsink", a="x", b="vss", sub="vss", model="rppd", w=4.0, l=3.97)


def test_sink_drawn_as_the_kits_rppd(tmp_path):
    devices, cell = drawn(tmp_path, N.CORE)
    (body,) = boxes(cell, layout.POLYRES)
    (x0, y0), (x1, y1) = body
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (4.0, 3.97)
    # SalBlock over the body only, GatPoly heads at both ends with a row of contacts each
    (sal,) = boxes(cell, layout.SALBLOCK)
    assert (sal[0][1], sal[1][1]) == (y0, y1)
    heads = [b for b in boxes(cell, layout.GATPOLY) if b[0][0] == x0 and b[1][0] == x1]
    assert len(heads) == 2
    contacts = [b for b in boxes(cell, layout.CONT) if x0 < b[0][0] < x1 and not y0 < b[0][1] < y1]
    assert len(contacts) == 2 * 11
    # Mcas carries the sink's worst case on top of MT's and ST's
    assert devices["mc"]["ma"] == pytest.approx(layout.CURRENT_MA["mc"] + SINK_MA)
    assert layout.CURRENT_MA["mc"] == pytest.approx(layout.CURRENT_MA["mt"] + layout.CURRENT_MA["st"])


def test_sink_link_carries_the_worst_case(tmp_path):
    """Metal2 and Metal3 from the ring to the sink's x head, together, at J_MX."""
    _, cell = drawn(tmp_path, N.CORE)
    (body,) = boxes(cell, layout.POLYRES)
    (x0, y0), _ = body
    xs = x0 - 1.0      # between the ring and the ga column, level with the x head
    h = 0
    for level in (2, 3):
        spans = [b for b in boxes(cell, layout.METAL[level]) if b[0][0] < xs < b[1][0] and y0 - 0.5 < b[1][1] <= y0]
        assert len(spans) == 1, level
        h += spans[0][1][1] - spans[0][0][1]
    assert h * layout.J_MX >= SINK_MA > 1.8


def test_every_port_labelled(tmp_path):
    _, cell = drawn(tmp_path, N.CORE)
    pins = {lab.text for lab in cell.get_labels() if lab.texttype == 2}
    assert pins == {"gm", "ga", "s", "dr", "vb", "va", "vcas", "xr", "vss"}


def test_no_sink_draws_no_resistor(tmp_path):
    devices, cell = drawn(tmp_path, N.CORE_NO_SINK)
    assert not boxes(cell, layout.POLYRES) and not boxes(cell, layout.SALBLOCK)
    assert all(d["model"] == "sg13_lv_nmos" for d in devices.values())
    assert devices["mc"]["ma"] == layout.CURRENT_MA["mc"]


def test_dac_reference_refused(tmp_path):
    """The circuit before the sink had the DAC reference xref beside CTm,
    which this floorplan no longer draws."""
    with pytest.raises(AssertionError, match="this floorplan draws"):
        drawn(tmp_path, N.SCHEMATIC)


@pytest.mark.parametrize("line, message", [
    ("xxsink x dr vss rppd w=4u l=3.97u", "a sink from x to vss"),
    ("xxsink x vss vss rppd w=0.4u l=3.97u", "Rppd.a"),
    ("xxsink x vss vss rppd w=4u l=3.97u b=1", "bent"),
    ("xxsink x vss vss rppd w=1u l=1u", "um of rppd for"),
])
def test_other_resistors_refused(tmp_path, line, message):
    with pytest.raises(AssertionError, match=message):
        drawn(tmp_path, N.CORE.replace(SINK_LINE, line))
