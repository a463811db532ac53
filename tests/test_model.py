"""The Volterra model against synthetic characterisations with known answers."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import model_cases as C  # noqa: E402

from venla import characterise, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
G1, G3 = 0.03, -0.02
DB2 = 10 * math.log10(2)  # a factor of 2 in g3 moves IIP3 by this


def predict(tmp_path, **kw):
    return model.predict(model.load(C.characterisation(tmp_path, **kw)), 4)


def cubic(g1=G1, g2=0.0, g3=G3, g5=0.0):
    return lambda vgs, vds, vbs: g1 * vgs + g2 * vgs ** 2 + g3 * vgs ** 3 + g5 * vgs ** 5


# a pure cubic


def test_pure_cubic_against_hand(tmp_path):
    p = predict(tmp_path, currents={"mt": cubic()}, transfers=C.amplifier(G1))
    # (4/3) g1 / |g3| = 2 V^2 of emf amplitude: 5 mW available from 50 ohm
    assert p.iip3_third_dbm == pytest.approx(10 * math.log10(5), abs=1e-6)
    assert p.iip3_dbm == pytest.approx(C.iip3_by_hand(-35, G1, G3), abs=1e-6)
    for level in C.LEVELS:
        assert p.im3_dbm[level] == pytest.approx(C.im3_by_hand(level, G3), abs=1e-6)
    assert p.im3_slope == pytest.approx(3.0, abs=1e-6)
    assert p.im3_slope_lower == pytest.approx(3.0, abs=1e-6)
    assert p.im3_slope_upper == pytest.approx(3.0, abs=1e-6)
    assert p.terms["mt_g3"].iip3_dbm == pytest.approx(10 * math.log10(5), abs=1e-6)
    assert p.gain_db == pytest.approx(20 * math.log10(2 * G1 * C.R), abs=1e-9)


def test_doubling_g3_costs_3_db(tmp_path):
    one = predict(tmp_path / "one", currents={"mt": cubic()}, transfers=C.amplifier(G1))
    two = predict(tmp_path / "two", currents={"mt": cubic(g3=2 * G3)}, transfers=C.amplifier(G1))
    assert one.iip3_dbm - two.iip3_dbm == pytest.approx(DB2, abs=0.005)


def test_st_cancels_mt_at_its_phase(tmp_path):
    # ST's g3 of opposite sign and half the size halves the IM3: +3 dB, and the
    # two terms stand 180 degrees apart
    st = lambda vgs, vds, vbs: -G3 / 2 * vgs ** 3  # noqa: E731
    transfers = {**C.amplifier(G1), ("src", "ga"): 1.0}
    p = predict(tmp_path, currents={"mt": cubic(), "st": st}, transfers=transfers)
    assert p.iip3_third_dbm == pytest.approx(10 * math.log10(5) + DB2, abs=1e-6)
    assert abs(p.terms["st_g3"].phase_deg) == pytest.approx(180.0, abs=1e-6)
    assert p.terms["st_g3"].iip3_dbm - p.terms["mt_g3"].iip3_dbm == pytest.approx(DB2, abs=1e-6)


# the second-order interaction


def test_known_g_ob(tmp_path):
    # the drain current returns through Z into the source: vgs = e - Z i
    g2, zd, z2 = 0.05, 4.0, -2.5
    def z(k):
        return zd if k <= 5 else (z2 if 55 <= k <= 68 else 0.0)
    transfers = {**C.amplifier(G1), ("inj_s", "s"): z}
    p = predict(tmp_path, currents={"mt": cubic(g2=g2)}, transfers=transfers)
    g_ob = 2 * g2 ** 2 / 3 * (2 * zd + z2)
    eps = G3 - g_ob
    hand = C.dbm_of_emf(math.sqrt(4 / 3 * G1 / abs(eps)))
    assert p.iip3_third_dbm == pytest.approx(hand, abs=1e-6)
    assert p.terms["mt_gob"].iip3_dbm == pytest.approx(C.dbm_of_emf(math.sqrt(4 / 3 * G1 / g_ob)), abs=1e-6)
    # g_OB adds to a negative g3 here (-g_OB < 0): in phase
    assert p.terms["mt_gob"].phase_deg == pytest.approx(0.0, abs=1e-6)


def test_g_ob_sign_follows_the_impedance(tmp_path):
    g2 = 0.05
    for zd, phase in ((4.0, 0.0), (-4.0, 180.0)):
        transfers = {**C.amplifier(G1), ("inj_s", "s"): (lambda k, zd=zd: zd if k <= 5 else 0.0)}
        p = predict(tmp_path / str(zd), currents={"mt": cubic(g2=g2)}, transfers=transfers)
        assert abs(p.terms["mt_gob"].phase_deg) == pytest.approx(phase, abs=1e-6)


# the fit


def test_fit_recovers_cross_terms():
    rng = np.random.default_rng(1)
    known = {(0, 0, 0): 4e-3, (1, 0, 0): 0.031, (2, 0, 0): 0.058, (3, 0, 0): -0.026, (0, 1, 0): 2.5e-3,
             (1, 1, 0): 0.0144, (2, 1, 0): 0.0386, (1, 2, 0): -0.028, (0, 2, 0): -2.4e-3, (0, 0, 1): 4e-3,
             (1, 0, 1): 0.0168}
    u = np.column_stack([rng.uniform(-0.06, 0.06, 400), rng.uniform(-0.05, 0.05, 400), rng.uniform(-0.02, 0.02, 400)])
    current = sum(c * u[:, 0] ** a * u[:, 1] ** b * u[:, 2] ** cc for (a, b, cc), c in known.items())
    poly = model.fit(u, current, (0.0, 0.0, 0.0), (5, 3, 2, 5), (0.0605, 0.052, 0.0215))
    for exponent, value in known.items():
        assert poly.coefficients[exponent] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert poly.coefficients[(3, 1, 0)] == pytest.approx(0.0, abs=1e-6)


def test_fit_about_a_moved_centre():
    # the same surface fitted about another point gives its Taylor coefficients there
    u = np.array([(a, b, c) for a in np.linspace(-0.1, 0.1, 21) for b in np.linspace(-0.1, 0.1, 13)
                  for c in np.linspace(-0.03, 0.03, 5)])
    current = 0.05 * u[:, 0] ** 2 + 0.02 * u[:, 0] * u[:, 1]
    poly = model.fit(u, current, (0.04, 0.01, 0.0), (5, 3, 2, 5), (0.0605, 0.052, 0.0215))
    assert poly.g(1) == pytest.approx(2 * 0.05 * 0.04 + 0.02 * 0.01, rel=1e-8)
    assert poly.coefficients[(0, 1, 0)] == pytest.approx(0.02 * 0.04, rel=1e-8)
    assert poly.g(2) == pytest.approx(0.05, rel=1e-8)


def cascode_grid(centre):
    """(vgs, vds, vbs) of Mcas's sweep in venla.characterise: vcas, dr and x
    stepped about the operating point, vgs = vcas - x, vds = dr - x, vbs = -x."""
    axes = [np.arange(-half, half + step / 2, step) for half, step in
            ((characterise.VCAS_HALF, characterise.VCAS_STEP), (characterise.DR_HALF, characterise.DR_STEP),
             (characterise.XC_HALF, characterise.XC_STEP))]
    vcas, dr, x = (a.ravel() for a in np.meshgrid(*axes, indexing="ij"))
    return np.column_stack([vcas - x, dr - x, -x]) + np.asarray(centre)


CASCODE_CENTRE = (0.455, 0.748, -0.426)  # Mcas of the sink candidate at tt, V


def test_cascode_fit_keeps_sixth_and_seventh_orders_out_of_g5():
    # Mcas in moderate inversion has large sixth and seventh orders (a degree-9
    # fit of the sink candidate at tt: c600 -344 A/V6, c700 2368 A/V7); with its
    # degrees and window the fit returns g1 to g5 and the cross terms exactly
    g = {1: 0.09, 2: 0.451, 3: 0.628, 4: 4.36, 5: 20.0, 6: -344.0, 7: 2368.0}
    cross = {(1, 1, 0): 0.057, (2, 1, 0): 0.03, (6, 1, 0): -600.0}
    u = cascode_grid(CASCODE_CENTRE)
    d = u - np.asarray(CASCODE_CENTRE)
    current = sum(c * d[:, 0] ** k for k, c in g.items()) + sum(c * d[:, 0] ** a * d[:, 1] ** b
                                                                for (a, b, _), c in cross.items())
    poly = model.fit(u, current, CASCODE_CENTRE, model.DEGREES["cas"], model.WINDOWS["cas"])
    for k in range(1, 6):
        assert poly.g(k) == pytest.approx(g[k], rel=1e-6)
    for exponent in ((1, 1, 0), (2, 1, 0)):
        assert poly.coefficients[exponent] == pytest.approx(cross[exponent], rel=1e-6)


def test_cascode_fit_of_an_exponential():
    # i = I0 exp(vgs / V) (1 + lam vds): every order present, g_k = I0 / (V^k k!).
    # Mcas's degrees and window hold g1 to g5 and the vgs-vds terms within 0.1 %;
    # a fifth-degree fit over the sweep's whole 60 mV of vgs, as the model had,
    # misses g4 and g5 by about 7 %, so the function does test the aliasing
    i0, v, lam = 5e-3, 0.05, 0.3
    u = cascode_grid(CASCODE_CENTRE)
    d = u - np.asarray(CASCODE_CENTRE)
    current = i0 * np.exp(d[:, 0] / v) * (1 + lam * d[:, 1])

    def taylor(k):
        return i0 / (v ** k * math.factorial(k))

    poly = model.fit(u, current, CASCODE_CENTRE, model.DEGREES["cas"], model.WINDOWS["cas"])
    for k in range(1, 6):
        assert poly.g(k) == pytest.approx(taylor(k), rel=1e-3)
    for k in range(4):
        assert poly.coefficients[(k, 1, 0)] == pytest.approx(lam * taylor(k), rel=1e-3)
    old = model.fit(u, current, CASCODE_CENTRE, (5, 5, 2, 5), (0.0605, 0.32, 0.0205))
    assert min(abs(old.g(k) / taylor(k) - 1) for k in (4, 5)) > 0.03


def test_sweep_fit_keeps_vds_and_cross_terms(tmp_path):
    def mt(vgs, vds, vbs):
        return G1 * vgs + 2.5e-3 * vds + 0.0144 * vgs * vds + 0.0386 * vgs ** 2 * vds - 0.028 * vgs * vds ** 2 \
            + 6.4e-3 * vds ** 3 + 0.0168 * vgs * vbs
    c = model.load(C.characterisation(tmp_path, currents={"mt": mt}))
    poly = c.polynomial("mt", 4)
    for exponent, value in {(0, 1, 0): 2.5e-3, (1, 1, 0): 0.0144, (2, 1, 0): 0.0386, (1, 2, 0): -0.028,
                            (0, 3, 0): 6.4e-3, (1, 0, 1): 0.0168}.items():
        assert poly.coefficients[exponent] == pytest.approx(value, rel=1e-6)
    assert c.window_change("mt", 4) < 1e-6


def test_cross_term_with_the_drain_swing(tmp_path):
    # i = c11 vgs vds with vds = -k e (x swings against the gate): IM3 from
    # c11 needs the vds swing's second order; with vds held (k = 0) it is nil
    c11 = 0.02
    def mt(vgs, vds, vbs):
        return G1 * vgs + c11 * vgs * vds
    for k, zx in ((0.0, 0.0), (0.5, 3.0)):
        transfers = {**C.amplifier(G1), ("src", "x"): -k, ("inj_x", "x"): (lambda f, zx=zx: zx if f <= 5 else 0.0)}
        p = predict(tmp_path / str(k), currents={"mt": mt}, transfers=transfers)
        if k == 0:
            assert p.terms["mt_gob"].iip3_dbm == math.inf
        else:
            # i2 = c11 [vgs1 vds1] = -k c11 [e^2], which leaves x: vds2 = k c11 Zx [e^2],
            # A^2 / 2 at w1 - w2; then i3 = c11 vgs1 vds2 holds (A / 2)(k c11 Zx A^2 / 2)
            # at 2w1 - w2, that is (3/8) A^3 eps with eps = (2/3) c11^2 k Zx
            eps = 2 / 3 * c11 ** 2 * k * zx
            assert p.terms["mt_gob"].iip3_dbm == pytest.approx(
                C.dbm_of_emf(math.sqrt(4 / 3 * G1 / abs(eps))), abs=1e-6)


# the fifth order


def test_fifth_order_bends_the_slope(tmp_path):
    g5 = 4.0  # opposite to g3: IM3 grows slower than 3 dB/dB
    p = predict(tmp_path, currents={"mt": cubic(g5=g5)}, transfers=C.amplifier(G1))
    im3 = [C.im3_by_hand(level, G3, g5) for level in C.LEVELS]
    assert p.im3_slope == pytest.approx(np.polyfit(C.LEVELS, im3, 1)[0], abs=1e-6)
    assert p.im3_slope_lower == pytest.approx((im3[1] - im3[0]) / 3, abs=1e-6)
    assert p.im3_slope_upper == pytest.approx((im3[2] - im3[1]) / 3, abs=1e-6)
    assert p.im3_slope < 2.9 and p.im3_slope_upper < p.im3_slope_lower
    assert p.iip3_dbm == pytest.approx(C.iip3_by_hand(-35, G1, G3, g5), abs=1e-6)
    # the same g5 in phase with g3 bends it the other way
    q = predict(tmp_path / "up", currents={"mt": cubic(g5=-g5)}, transfers=C.amplifier(G1))
    assert q.im3_slope > 3.1


# terminal charges


def test_nonlinear_gate_charge(tmp_path):
    # Q_G = q3 vgs^3: the gate takes j w Q_G, 3/8 q3 A^3 at the IM3 mixes; the
    # output sees R i_D (g3) and R (-j w Q_G): IM3 of R 3/8 A^3 (g3 - j w q3),
    # so the charge term stands +90 degrees from a negative g3; the worse
    # product is the upper one, at the higher frequency
    q3 = 2e-12
    caps = {"mt": {"cgg": lambda vgs, vds, vbs: 3 * q3 * vgs ** 2}}
    transfers = {**C.amplifier(G1), ("inj_gm", "out"): C.R}
    p = predict(tmp_path, currents={"mt": cubic()}, capacitances=caps, transfers=transfers)
    w_upper = 2 * math.pi * (2 * C.F2 - C.F1)
    assert p.im3_side == "upper"
    assert p.terms["mt_charge"].iip3_dbm == pytest.approx(
        C.dbm_of_emf(math.sqrt(4 / 3 * G1 / (w_upper * q3))), abs=1e-6)
    assert p.terms["mt_charge"].phase_deg == pytest.approx(90.0, abs=1e-6)
    assert p.iip3_third_dbm == pytest.approx(
        C.dbm_of_emf(math.sqrt(4 / 3 * G1 / abs(G3 - 1j * w_upper * q3))), abs=1e-6)


def test_charge_gradients_from_capacitances():
    one = {k: np.array([0.0]) for k in C.CAPACITANCES}
    junction = dict(one, cjd=np.array([1.0]))
    g = model.charge_gradients(junction)
    assert g["qd"].tolist() == [[0.0, 1.0, -1.0]] and g["qg"].tolist() == [[0.0, 0.0, 0.0]]
    overlap = dict(one, cgdol=np.array([1.0]))
    g = model.charge_gradients(overlap)
    assert g["qg"].tolist() == [[1.0, -1.0, 0.0]] and g["qd"].tolist() == [[-1.0, 1.0, 0.0]]


# probes and readings


def test_st_current_and_vgs_aux(tmp_path):
    st = lambda vgs, vds, vbs: 1.1e-4 + 2.7e-3 * vgs  # noqa: E731
    c = model.load(C.characterisation(tmp_path, currents={"st": st}))
    assert c.st_current_sweep(4) == pytest.approx(1.1e-4, rel=1e-9)
    assert c.st_current_op(4) == C.OP["st_current"]
    assert c.vgs_aux(4) == pytest.approx(C.OP["ga"] - C.OP["s"])
    # ST at another gate voltage: the fit moves with it
    assert c.polynomial("st", 4, va=C.OP["ga"] + 0.01).value() == pytest.approx(1.1e-4 + 2.7e-5, rel=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="no such characterisation"):
        model.load(tmp_path / "none.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "c.json"
    path.write_text("{not json")
    with pytest.raises(model.ModelError, match="not a readable JSON"):
        model.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda d: d["sweeps"].pop("st"), "missing or garbled"),
    (lambda d: d["sweeps"]["mt"]["rows"].__setitem__(3, [1.0, 2.0]), "sweep is not a finite table|missing or garbled"),
    (lambda d: d["sweeps"]["cas"]["rows"][5].__setitem__(8, float("nan")), "sweep is not a finite table"),
    (lambda d: d["sweeps"]["mt"].__setitem__("rows", d["sweeps"]["mt"]["rows"][:10]), "fewer than twice"),
    (lambda d: d.__setitem__("grid", d["grid"][:-1]), "transfer|miss the mixing"),
    (lambda d: d["points"][0]["op"].pop("x"), "missing or garbled"),
])
def test_missing_or_garbled_sweep(tmp_path, damage, message):
    path = C.characterisation(tmp_path, currents={"mt": cubic()}, transfers=C.amplifier(G1))
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data).replace("NaN", "NaN"))
    with pytest.raises(model.ModelError, match=message):
        model.predict(model.load(path), 4)


def test_old_sweep_of_the_x_source_is_refused(tmp_path):
    # older characterisations read the source holding x (i_x), which a sink at x enters
    path = C.characterisation(tmp_path, currents={"mt": cubic()}, transfers=C.amplifier(G1))
    data = json.loads(path.read_text())
    for sweep in data["sweeps"].values():
        sweep["columns"][sweep["columns"].index("i_d")] = "i_x"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="no device current i_d.*run the characterisation again"):
        model.load(path)


def test_unknown_code(tmp_path):
    c = model.load(C.characterisation(tmp_path, currents={"mt": cubic()}, transfers=C.amplifier(G1)))
    with pytest.raises(model.ModelError, match="no operating point 5"):
        model.predict(c, 5)


def test_command_line(tmp_path):
    path = C.characterisation(tmp_path, currents={"mt": cubic()}, transfers=C.amplifier(G1), points=(0, 4))
    run = subprocess.run([sys.executable, "-m", "venla.model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert "code 0: iip3_dbm +6.99" in run.stdout and "code 4: iip3_dbm +6.99" in run.stdout
    bad = subprocess.run([sys.executable, "-m", "venla.model", str(tmp_path / "none.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "no such characterisation" in bad.stderr


# ST's source on a node of its own


def test_st_vgs_from_its_own_source(tmp_path):
    # sa = j b e while s stays at 0: ST's vgs = (1 - j b) e lags MT's, and its
    # g3 term, |v|^2 v at 2 w1 - w2, stands 180 - atan(b) degrees from MT's
    b = 0.4
    st = lambda vgs, vds, vbs: -G3 / 2 * vgs ** 3  # noqa: E731
    transfers = {**C.amplifier(G1), ("src", "ga"): 1.0, ("src", "sa"): 1j * b}
    p = predict(tmp_path, currents={"mt": cubic(), "st": st}, transfers=transfers, aux_source=True)
    assert abs(p.terms["st_g3"].phase_deg) == pytest.approx(180.0 - math.degrees(math.atan(b)), abs=1e-6)
    v = abs(1 - 1j * b)
    assert p.terms["st_g3"].iip3_dbm - p.terms["mt_g3"].iip3_dbm == pytest.approx(
        10 * math.log10(2 / v ** 3), abs=1e-6)


def test_st_current_returns_into_its_own_source(tmp_path):
    # ST's drain current enters sa, whose impedance z sets ST's g_OB; an
    # impedance at s, MT's source, must not enter it
    g2, zd, z2 = 0.05, 4.0, -2.5
    def z(k):
        return zd if k <= 5 else (z2 if 55 <= k <= 68 else 0.0)
    st = lambda vgs, vds, vbs: g2 * vgs ** 2  # noqa: E731
    transfers = {**C.amplifier(G1), ("src", "ga"): 1.0, ("inj_sa", "sa"): z, ("inj_s", "s"): 7.0}
    p = predict(tmp_path, currents={"mt": cubic(), "st": st}, transfers=transfers, aux_source=True)
    g_ob = 2 * g2 ** 2 / 3 * (2 * zd + z2)
    assert p.terms["st_gob"].iip3_dbm == pytest.approx(C.dbm_of_emf(math.sqrt(4 / 3 * G1 / g_ob)), abs=1e-6)


def test_vgs_aux_from_its_own_source(tmp_path):
    op = dict(C.OP, sa=C.OP["s"] + 0.01)
    st = lambda vgs, vds, vbs: 1.1e-4 + 2.7e-3 * vgs  # noqa: E731
    c = model.load(C.characterisation(tmp_path, currents={"st": st}, op=op, aux_source=True))
    assert c.terminals["st"]["s"] == "sa" and c.terminals["mt"]["s"] == "s"
    assert c.vgs_aux(4) == pytest.approx(op["ga"] - op["sa"])
    assert c.st_current_sweep(4) == pytest.approx(1.1e-4, rel=1e-9)
