"""The effective-gm noise figure (venla.nf) against values computed by hand.

Most cases take Ls = 0 and r_Ls = 0, where eta = 1 and the loop is plain:
R_loop = R_th + r_Lg, G_m = g / (w C R_loop |a|), so

    F_MT = gamma g_MT (w C R_loop |a|)^2 / (R_s g^2),   F_Lg = |a|^2 r_Lg / R_s

with w = 2 pi 2.44 GHz = 1.5330972e10 rad/s, C = 0.5 pF (w C = 7.665486e-3 S),
g_m = 40 mS, R_s = 50 ohm, r_Lg = 10 ohm. The numbers below were worked out
from these lines, not from venla.nf.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import core_netlists as N  # noqa: E402
from cases import nf_cases as K  # noqa: E402

from venla import characterise, model, nf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BASE = dict(gm_mt=0.04, gm_st=0.0, gm_cas=0.07, c_gate=0.5e-12, rs=50.0, f=2.44e9, r_lg=10.0, r_ls=0.0,
            gamma=1.0, ls=0.0)


def db(f_minus_1):
    return 10 * math.log10(1 + f_minus_1)


def case(**changes):
    return {**BASE, **changes}


# MT and Lg


def test_mt_and_lg_against_hand():
    # F_MT = (w C 60)^2 / (50 * 0.04) = 0.211536 / 2, F_Lg = 10 / 50
    terms = nf.nf_terms(**case())
    assert terms["mt"] == pytest.approx(0.1057674182, rel=1e-9)
    assert terms["lg"] == pytest.approx(0.2, rel=1e-12)
    assert all(terms[n] == 0 for n in ("st", "ls", "pad", "rm", "ra", "cascode", "load"))
    assert nf.nf_db(**case()) == pytest.approx(1.1586582778, abs=1e-9)


def test_twice_the_gm_halves_mt_term():
    # g_m in the denominator of F_MT: 0.1057674182 / 2; NF from 1.1587 to 0.9791 dB
    terms = nf.nf_terms(**case(gm_mt=0.08))
    assert terms["mt"] == pytest.approx(0.0528837091, rel=1e-9)
    assert nf.nf_db(**case(gm_mt=0.08)) == pytest.approx(0.9791076226, abs=1e-9)


def test_matched_lossless_stage_is_the_known_result():
    # w_T = 0.04 / 0.5 pF = 8e10, L_s = R_s / w_T = 0.625 nH: R_loop = 2 R_s,
    # eta = 1/2, F = gamma g_m R_s (w / w_T)^2 = 2 * 0.0367248 = 0.0734496
    matched = case(r_lg=0.0, ls=0.625e-9)
    assert nf.nf_terms(**matched)["mt"] == pytest.approx(0.0734495960, rel=1e-9)
    assert nf.nf_db(**matched) == pytest.approx(0.3078165686, abs=1e-9)
    # twice the gm at the same C and L_s: w_T L_s = 2 R_s, R_loop = 3 R_s,
    # eta = 1/3, G_m = 2 w_T / (3 w R_s): F = gamma g_m R_s (w / w_T)^2 / 2, half
    doubled = case(r_lg=0.0, ls=0.625e-9, gm_mt=0.08)
    assert nf.nf_terms(**doubled)["mt"] == pytest.approx(0.0367247980, rel=1e-9)
    assert nf.nf_db(**doubled) == pytest.approx(0.1566348678, abs=1e-9)


# the source resistance


def test_source_of_75_ohm_against_50():
    # R_s = 75: F_MT = (w C 85)^2 / (75 * 0.04) = 0.1415128882, F_Lg = 10 / 75
    terms = nf.nf_terms(**case(rs=75.0))
    assert terms["mt"] == pytest.approx(0.1415128882, rel=1e-9)
    assert terms["lg"] == pytest.approx(10 / 75, rel=1e-12)
    assert nf.nf_db(**case(rs=75.0)) == pytest.approx(1.0545780111, abs=1e-9)
    assert nf.nf_db(**case(rs=50.0)) == pytest.approx(1.1586582778, abs=1e-9)


def test_source_and_lg_resistance_swapped():
    # R_s = 10, r_Lg = 50: the same R_loop of 60 ohm, so F_MT grows by 50/10
    # to 0.5288370909, and F_Lg = 50 / 10 = 5
    terms = nf.nf_terms(**case(rs=10.0, r_lg=50.0))
    assert terms["mt"] == pytest.approx(0.5288370909, rel=1e-9)
    assert terms["lg"] == pytest.approx(5.0, rel=1e-12)
    assert nf.nf_db(**case(rs=10.0, r_lg=50.0)) == pytest.approx(8.1483583212, abs=1e-9)


def test_pad_capacitance_as_a_thevenin_source():
    # a = 1 + j w C_p R_s, |a|^2 = 1 + 0.1533097^2 = 1.0235039, R_th = 50 / |a|^2
    # = 48.8518: F_Lg = 0.2 |a|^2, F_MT = (w C (R_th + 10))^2 |a|^2 / 2
    terms = nf.nf_terms(**case(c_pad=0.2e-12))
    assert terms["lg"] == pytest.approx(0.2047007741, rel=1e-9)
    assert terms["mt"] == pytest.approx(0.1041497665, rel=1e-9)
    assert terms["pad"] == 0.0


def test_pad_loss():
    # G_p = 1 mS: a = 1.05, F_pad = G_p R_s = 0.05, F_Lg = 0.2 * 1.05^2,
    # R_th = 50 / 1.05: F_MT = (w C (R_th + 10))^2 1.05^2 / 2
    terms = nf.nf_terms(**case(g_pad=1e-3))
    assert terms["pad"] == pytest.approx(0.05, rel=1e-12)
    assert terms["lg"] == pytest.approx(0.2205, rel=1e-12)
    assert terms["mt"] == pytest.approx(0.1075375534, rel=1e-9)


def test_hot_corner_with_a_290_k_source():
    # every internal source at 85 C, the source at 290 K: t = 358.15 / 290 = 1.235
    terms = nf.nf_terms(**case(temp_k=358.15))
    assert terms["mt"] == pytest.approx(0.1306227614, rel=1e-9)
    assert terms["lg"] == pytest.approx(0.247, rel=1e-12)


# ST, Rm and Ra, the cascode and the load


def test_st_in_parallel():
    # g = 42 mS: F_MT = 0.04 (w C 60)^2 / (50 g^2), F_ST = 0.6 * 0.002 (w C 60)^2 / (50 g^2),
    # F_ST / F_MT = gamma_ST g_ST / (gamma_MT g_MT) = 0.03 (equation 10's two terms)
    terms = nf.nf_terms(**case(gm_st=0.002, gamma_st=0.6))
    assert terms["mt"] == pytest.approx(0.0959341661, rel=1e-9)
    assert terms["st"] == pytest.approx(0.002878024984, rel=1e-9)


def test_gate_resistors():
    # |R_s + r_Lg + j w L_g|^2 / (R_m R_s) = (60^2 + 107.317^2) / (30k * 50)
    terms = nf.nf_terms(**case(lg=7e-9, r_m=30e3, r_a=60e3))
    assert terms["rm"] == pytest.approx(0.0100779311, rel=1e-9)
    assert terms["ra"] == pytest.approx(0.0100779311 / 2, rel=1e-9)


def test_cascode_term_of_equation_10():
    # G_m = 0.04 / (w C 60) = 0.0869699 S. kappa = 1 (w C_x = g_cas) is the
    # reference's term gamma g_m,LT / (R_s G_m^2) = 0.07 / (50 G_m^2)
    g_cas = 0.08
    full = nf.nf_terms(**case(g_cas=g_cas, c_x=g_cas / (2 * math.pi * 2.44e9)))
    assert full["cascode"] == pytest.approx(0.1850929818, rel=1e-9)
    # C_x = 0.2 pF: kappa = w C_x / g_cas = 0.0383274, F = 0.07 kappa^2 / (50 G_m^2)
    terms = nf.nf_terms(**case(g_cas=g_cas, c_x=0.2e-12, g_ld=1.7e-3))
    assert terms["cascode"] == pytest.approx(2.7190009e-4, rel=1e-7)
    # the load: g_Ld / (R_s G_m^2 p^2), p^2 = g_cas^2 / (g_cas^2 + (w C_x)^2)
    assert terms["load"] == pytest.approx(0.004501718560, rel=1e-9)


def test_tank_conductance_and_coil_resistance():
    # 3.72 nH at Q = 10, 2.44 GHz: r = 5.7031 ohm, w L = 57.031 ohm, g = r / (r^2 + (w L)^2)
    r = nf.coil_resistance(3.72e-9)
    assert r == pytest.approx(5.703121640, rel=1e-9)
    assert nf.tank_conductance(3.72e-9, r, 2.44e9) == pytest.approx(r / (r ** 2 + (10 * r) ** 2), rel=1e-12)


def test_coil_model_is_venla_coil():
    # the series R of ip/venla_coil.sp, evaluated as it is written, is coil_resistance()
    text = (ROOT / "ip" / "venla_coil.sp").read_text()
    expression = re.search(r"(?im)^r1\s+\S+\s+\S+\s+\{(.*)\}", text)[1]
    for inductance in (0.8e-9, 7.0e-9, 3.72e-9):
        value = eval(expression, {}, {"l": inductance})  # noqa: S307, the repository's own netlist
        assert nf.coil_resistance(inductance) == pytest.approx(value, rel=1e-8)


# from a characterisation


def test_inputs_from_a_characterisation(tmp_path):
    path, netlist = K.characterisation(tmp_path)
    c = model.load(path)
    a = nf.inputs(c, 4, netlist)
    assert a["gm_mt"] == pytest.approx(K.GM_MT, rel=1e-9)
    assert a["gm_st"] == pytest.approx(K.GM_ST, rel=1e-9)
    assert a["gm_cas"] == pytest.approx(K.GM_CAS, rel=1e-9)
    assert a["g_cas"] == pytest.approx(K.G_CAS, rel=1e-9)
    assert a["c_x"] == pytest.approx(K.C_X, rel=1e-9)
    assert a["c_gate"] == pytest.approx(K.C_GATE, rel=1e-9)
    assert a["c_pad"] == pytest.approx(K.C_PAD, rel=1e-9)
    assert a["g_pad"] == pytest.approx(K.G_PAD, rel=1e-9)
    assert (a["gamma"], a["gamma_st"], a["gamma_cas"]) == pytest.approx(
        (K.GAMMA["mt"], K.GAMMA["st"], K.GAMMA["cas"]), rel=1e-12)
    assert (a["r_lg"], a["r_ls"]) == pytest.approx((K.R_LG, K.R_LS), rel=1e-12)
    assert (a["lg"], a["ls"]) == pytest.approx((K.LG, K.LS), rel=1e-12)
    assert a["g_ld"] == pytest.approx(K.R_LD / (K.R_LD ** 2 + (2 * math.pi * 2.44e9 * K.LD) ** 2), rel=1e-12)
    assert a["temp_k"] == pytest.approx(K.T_K)
    assert (a["rs"], a["f"], a["r_m"], a["r_a"]) == (50.0, 2.44e9, nf.R_BIAS, nf.R_BIAS)

    fig = nf.figure(c, 4, netlist)
    assert fig.nf_db == pytest.approx(nf.nf_db(**a), abs=1e-12)
    assert fig.ft_eff_hz == pytest.approx((K.GM_MT + K.GM_ST) / K.C_GATE / (2 * math.pi), rel=1e-9)


def test_bench_prints_nf_db_once(tmp_path):
    path, netlist = K.characterisation(tmp_path)
    printed = nf.lines(nf.figure(model.load(path), 4, netlist))
    assert sum(line.startswith("nf_db = ") for line in printed) == 1
    for name in nf.TERMS:
        assert sum(line.startswith(f"nf_term_{name}_db = ") for line in printed) == 1
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in printed)


def test_characterisation_without_probes(tmp_path):
    path, netlist = K.characterisation(tmp_path, probes=False)
    with pytest.raises(model.ModelError, match="no noise probes"):
        nf.figure(model.load(path), 4, netlist)


def test_characterisation_without_temperature(tmp_path):
    path, netlist = K.characterisation(tmp_path, temp_c=None)
    with pytest.raises(model.ModelError, match="no temperature"):
        nf.figure(model.load(path), 4, netlist)


def test_unknown_code(tmp_path):
    path, netlist = K.characterisation(tmp_path)
    with pytest.raises(model.ModelError, match="no operating point 5"):
        nf.figure(model.load(path), 5, netlist)


# the netlists read


def test_coils_from_the_top_level(tmp_path):
    netlist = tmp_path / "venla.sp"
    netlist.write_text(".subckt other a b\n.param lg=1n\n.ends other\n"
                       ".subckt venla rfin rfout\n.param lg=6.5n ls=0.75n ld=4n\n.ends venla\n")
    assert nf.coils(netlist) == pytest.approx({"lg": 6.5e-9, "ls": 0.75e-9, "ld": 4e-9})
    netlist.write_text(".subckt venla rfin rfout\n.param lg=6.5n\n.ends venla\n")
    with pytest.raises(model.ModelError, match="no coil values"):
        nf.coils(netlist)


def test_spice_numbers():
    assert nf.spice_number("3.72n") == pytest.approx(3.72e-9)
    assert nf.spice_number("1meg") == pytest.approx(1e6)
    assert nf.spice_number("30k") == pytest.approx(3e4)
    assert nf.spice_number("2.5e-9") == pytest.approx(2.5e-9)


def test_characterisation_deck_reads_one_finger_of_each_device(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(N.EXTRACTED)
    text, vectors = characterise.noise_probe_lines(characterise.core_fingers(cells))
    assert "let nf_sid_mt = @n.xdut.xcore.x2.nsg13_lv_nmos[sid]" in text.splitlines()
    assert "let nf_gm_cas = @n.xdut.xcore.x5.nsg13_lv_nmos[gm]" in text.splitlines()
    assert vectors.split() == ["nf_sid_mt", "nf_gm_mt", "nf_sid_st", "nf_gm_st", "nf_sid_cas", "nf_gm_cas"]


def test_characterisation_reads_its_noise_records(tmp_path):
    # the files as ngspice's wrdata writes them, read back into the JSON's record
    (tmp_path / "op_4_noise.txt").write_text(
        " sub! nf_sid_mt nf_gm_mt nf_sid_st nf_gm_st nf_sid_cas nf_gm_cas\n"
        " 0 8.7e-24 6.4e-04 1.5e-25 1.5e-05 5.1e-24 3.5e-04\n")
    rows = [" frequency v(rfin) v(rfin) v(xdut.in) v(xdut.in)"]
    for k in characterise.grid_indices():
        rows.append(f" {k * characterise.FD:.6e} {0.4 + k * 1e-3} {0.05} {0.1} {-1.0 - k * 1e-3}")
    (tmp_path / "ac_4_src_input.txt").write_text("\n".join(rows) + "\n")
    record = characterise._noise(tmp_path, 4)
    assert record["sid"] == {"mt": 8.7e-24, "st": 1.5e-25, "cas": 5.1e-24}
    assert record["gm"] == {"mt": 6.4e-4, "st": 1.5e-5, "cas": 3.5e-4}
    position = characterise.grid_indices().index(30)
    assert record["input"]["rfin"][position] == pytest.approx([0.43, 0.05])
    assert record["input"]["in"][position] == pytest.approx([0.1, -1.03])


def test_command_line(tmp_path):
    path, _ = K.characterisation(tmp_path)
    run = subprocess.run([sys.executable, "-m", "venla.nf", str(path), "--code", "4"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.startswith("nf_db = ")
    bad = subprocess.run([sys.executable, "-m", "venla.nf", str(tmp_path / "none.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "no such characterisation" in bad.stderr
