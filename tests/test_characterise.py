"""The core's transistors found in the netlist that signoff serves."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import core_netlists as N  # noqa: E402

from venla import characterise  # noqa: E402
from venla.spice import SimulationError  # noqa: E402


def fingers_of(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text("* pads and other cells\n.subckt other a b\nxq a gm b vss sg13_lv_nmos w=1u l=0.13u\n.ends other\n" + text)
    return characterise.core_fingers(path)


def test_schematic_one_instance_a_device(tmp_path):
    fingers = fingers_of(tmp_path, N.SCHEMATIC)
    assert fingers == {"mt": [("xmt", "x")], "st": [("xst", "x")], "cas": [("xmc", "dr")]}
    assert characterise.representatives(fingers) == {
        "mt": ("@n.xdut.xcore.xmt.nsg13_lv_nmos", 1),
        "st": ("@n.xdut.xcore.xst.nsg13_lv_nmos", 1),
        "cas": ("@n.xdut.xcore.xmc.nsg13_lv_nmos", 1)}


def test_extracted_fingers_in_both_orientations(tmp_path):
    fingers = fingers_of(tmp_path, N.EXTRACTED)
    assert [name for name, _ in fingers["mt"]] == ["x2", "x4", "x6"]
    assert [name for name, _ in fingers["st"]] == ["x1", "x3", "x7", "x8"]
    assert [name for name, _ in fingers["cas"]] == ["x0", "x5"]
    # capacitances come from a finger drawn drain to the device's drain net
    assert characterise.representatives(fingers) == {
        "mt": ("@n.xdut.xcore.x2.nsg13_lv_nmos", 3),
        "st": ("@n.xdut.xcore.x3.nsg13_lv_nmos", 4),
        "cas": ("@n.xdut.xcore.x5.nsg13_lv_nmos", 2)}


def test_st_current_sums_every_finger(tmp_path):
    lines = characterise.st_current_lines(fingers_of(tmp_path, N.EXTRACTED)).splitlines()
    assert lines[0] == "let st_current = 0"
    assert sorted(lines[1:]) == sorted(f"let st_current = st_current + @n.xdut.xcore.{name}.nsg13_lv_nmos[ids]"
                                       for name in ("x1", "x3", "x7", "x8"))


def test_swapped_finger_adds_as_a_straight_one(tmp_path):
    # PSP's ids runs from the higher channel terminal to the lower, so a
    # finger drawn drain to source reads as a straight one
    fingers = fingers_of(tmp_path, N.EXTRACTED)
    assert characterise.finger_sign("st", "x") == characterise.finger_sign("st", "s") == 1
    assert characterise.finger_sign("cas", "dr") == characterise.finger_sign("cas", "x") == 1
    saves, lines, vector = characterise.sweep_current_lines(fingers, "cas")
    assert vector == "id_cas"
    assert saves.splitlines() == [f"save @n.xdut.xcore.{name}.nsg13_lv_nmos[ids]" for name in ("x0", "x5")]
    assert lines.splitlines() == ["let id_cas = 0",
                                  "let id_cas = id_cas + @n.xdut.xcore.x0.nsg13_lv_nmos[ids]",
                                  "let id_cas = id_cas + @n.xdut.xcore.x5.nsg13_lv_nmos[ids]"]


def sweep_file(path, rows):
    """A wrdata file of Mcas's sweep: node voltages, id_cas and one finger's capacitances."""
    probe = "@n.xdut.xcore.x5.nsg13_lv_nmos"
    names = ["v-sweep"] + [f"v({node})" for node in characterise.NODES.values()] + ["id_cas"]
    names += [f"{probe}[{c}]" for c in characterise.CAPACITANCES]
    lines = [" ".join(names)]
    for x, dr, current in rows:
        volts = {"gm": 0.0, "ga": 0.0, "s": 0.0, "x": x, "dr": dr, "vcas": 0.9, "va": 0.4}
        values = [dr] + [volts[name] for name in characterise.NODES] + [current]
        values += [1e-15] * len(characterise.CAPACITANCES)
        lines.append(" ".join(f"{v:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return probe


def test_sweep_current_takes_the_sign_of_vds(tmp_path):
    path = tmp_path / "sweep_cas.txt"
    probe = sweep_file(path, [(0.40, 1.10, 2e-3), (0.40, 0.30, 1e-4)])
    sweep = characterise._sweep(path, "cas", probe, 2, characterise.NODES)
    column = sweep["columns"].index("i_d")
    assert [row[column] for row in sweep["rows"]] == [2e-3, -1e-4]
    # capacitances scale by the count of fingers; the current does not
    assert sweep["rows"][0][sweep["columns"].index("cgg")] == 2e-15
    assert "i_x" not in sweep["columns"]


def test_sweep_without_its_device_current_fails(tmp_path):
    path = tmp_path / "sweep_cas.txt"
    probe = sweep_file(path, [(0.40, 1.10, 2e-3)])
    path.write_text(path.read_text().replace("id_cas", "i(vhold_x)"))
    with pytest.raises(SimulationError, match="lacks id_cas"):
        characterise._sweep(path, "cas", probe, 2, characterise.NODES)


def test_sink_stays_out_of_the_swept_currents(tmp_path, monkeypatch):
    # a DC sink at x: each sweep's current is its own device's fingers, never
    # the source that holds x, whose current carries the sink's x / R as well
    path = tmp_path / "cells.spice"
    path.write_text(N.SINK)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    text = characterise.deck(characterise._case({}), tmp_path)
    assert "i(vhold_x)" not in text
    assert "xxsink" not in text
    marks = ["* MT alone", "* ST alone", "* Mcas alone", 'echo "characterisation done"']
    sections = [text[text.index(a):text.index(b)] for a, b in zip(marks, marks[1:])]
    for section, branch, device in zip(sections, ("mt", "st", "cas"), ("xmt", "xst", "xmc")):
        written = next(line for line in section.splitlines() if f"sweep_{branch}.txt" in line).split()
        assert f"id_{branch}" in written
        assert not any(word.startswith("i(") for word in written)
        sums = [line.strip() for line in section.splitlines() if line.strip().startswith(f"let id_{branch} ")]
        assert sums == [f"let id_{branch} = 0",
                        f"let id_{branch} = id_{branch} + @n.xdut.xcore.{device}.nsg13_lv_nmos[ids]"]


def test_cts_current_sums_both_orientations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(N.EXTRACTED)
    lines = characterise.cts_current_lines(path).splitlines()
    assert lines[0] == "let cts_current = 0"
    assert sorted(lines[1:]) == sorted(f"let cts_current = cts_current + abs(@n.xdut.xcore.{name}.nsg13_lv_nmos[ids])"
                                       for name in ("x11", "x12"))


def test_no_cts_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(N.ST_ALL_FLIPPED)
    with pytest.raises(SimulationError, match="no CTs"):
        characterise.cts_current_lines(path)


def test_no_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt venla_trim va vbp t2 t1 t0 auxen vdd vss\n.ends venla_trim\n")
    with pytest.raises(SimulationError, match="no venla_core"):
        characterise.core_fingers(path)


def test_device_without_a_straight_finger_fails(tmp_path):
    with pytest.raises(SimulationError, match="no st finger"):
        fingers_of(tmp_path, N.ST_ALL_FLIPPED)


def test_dac_reference_is_its_own_noise_group(tmp_path):
    from venla import noise
    path = tmp_path / "cells.spice"
    path.write_text(N.EXTRACTED)
    groups = noise.core_groups(path)
    assert groups["x13"] == groups["x14"] == "dac_ref"
    assert groups["x9"] == "ctm"


# ST's source on a port of its own

AUX_CORE = N.SCHEMATIC.replace("venla_core gm ga s dr", "venla_core gm ga s sa dr").replace(
    "xst x ga s vss", "xst x ga sa vss")


def test_nodes_as_built(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(N.SCHEMATIC)
    top = "xcore gm ga s dr iref va vcas vss venla_core\n"
    assert characterise.lna_nodes(path, top) == characterise.NODES


def test_nodes_with_st_on_its_own_source(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(AUX_CORE)
    nodes = characterise.lna_nodes(path, "xcore gm ga s sa dr iref va vcas vss venla_core\n")
    assert nodes == {**characterise.NODES, "sa": "xdut.sa"}
    assert characterise.excitations(True)[-1] == "inj_sa"
    # the port tied to s at the top level: ST's source is s
    assert characterise.lna_nodes(path, "xcore gm ga s s dr iref va vcas vss venla_core\n") == characterise.NODES
