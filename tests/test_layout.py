"""venla_core's layout script on the circuit as built and with a sink at x."""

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


def drawn(tmp_path, text):
    netlist = tmp_path / "venla_core.sp"
    netlist.write_text(text)
    devices = layout.read_devices(netlist)
    gds = tmp_path / "venla_core.gds"
    layout.build(devices, str(gds))
    return devices, gdstk.read_gds(str(gds)).top_level()[0]


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def test_sink_is_read_as_a_resistor(tmp_path):
    devices, _ = drawn(tmp_path, N.SINK)
    assert devices["xsink"] == dict(name="xsink", a="x", b="vss", sub="vss", model="rppd", w=4.0, l=10.0)


def test_sink_drawn_as_the_kits_rppd(tmp_path):
    devices, cell = drawn(tmp_path, N.SINK)
    (body,) = boxes(cell, layout.POLYRES)
    (x0, y0), (x1, y1) = body
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (4.0, 10.0)
    # SalBlock over the body only, GatPoly heads at both ends with a row of contacts each
    (sal,) = boxes(cell, layout.SALBLOCK)
    assert (sal[0][1], sal[1][1]) == (y0, y1)
    heads = [b for b in boxes(cell, layout.GATPOLY) if b[0][0] == x0 and b[1][0] == x1]
    assert len(heads) == 2
    contacts = [b for b in boxes(cell, layout.CONT) if x0 < b[0][0] < x1 and not y0 < b[0][1] < y1]
    assert len(contacts) == 2 * 11
    # Mcas carries the sink's current on top of MT's and ST's: x at 0.5 V over 230 ohm/sq
    assert devices["mc"]["ma"] == pytest.approx(5.94 + 1e3 * 0.5 / (230 * 10 / 4))
    assert layout.CURRENT_MA["mc"] == 5.94


def test_as_built_draws_no_resistor(tmp_path):
    devices, cell = drawn(tmp_path, N.SCHEMATIC)
    assert not boxes(cell, layout.POLYRES) and not boxes(cell, layout.SALBLOCK)
    assert all(d["model"] == "sg13_lv_nmos" for d in devices.values())


@pytest.mark.parametrize("line, message", [
    ("xxsink x dr vss rppd w=4u l=10u", "a sink from x to vss"),
    ("xxsink x vss vss rppd w=0.4u l=10u", "Rppd.a"),
    ("xxsink x vss vss rppd w=4u l=10u b=1", "bent"),
])
def test_other_resistors_refused(tmp_path, line, message):
    with pytest.raises(AssertionError, match=message):
        drawn(tmp_path, N.SINK.replace("xxsink x vss vss rppd w=4u l=10u", line))
