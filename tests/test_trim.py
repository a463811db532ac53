"""The trim procedure against predictions and readings with known answers."""

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import model_cases as C  # noqa: E402

from venla import model, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def prediction(code, iip3, slope=3.0, lower=None, upper=None):
    return SimpleNamespace(code=code, iip3_dbm=iip3, im3_slope=slope,
                           im3_slope_lower=slope if lower is None else lower,
                           im3_slope_upper=slope if upper is None else upper)


IIP3 = [1.0, 2.5, 4.0, 3.1, 2.0, 0.5, -1.0, -2.0]


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_in_either_order(order):
    codes = [prediction(k, v) for k, v in enumerate(IIP3)][::order]
    code, lines = trim.pick(codes)
    assert code == 2
    assert lines[-1].startswith("picked code 2")


@pytest.mark.parametrize("order", [1, -1])
def test_rising_and_falling_codes(order):
    # the best at either end of the range
    codes = [prediction(k, 0.5 * k * order) for k in range(8)]
    code, _ = trim.pick(codes[::-1])
    assert code == (7 if order == 1 else 0)


@pytest.mark.parametrize("slopes", [
    (3.28, 3.0, 3.0),   # fit above the guarded window, inside 2.7 to 3.3
    (2.69, 3.0, 3.0),   # fit below it
    (3.0, 2.6, 3.0),    # lower segment below
    (3.0, 3.0, 3.45),   # upper segment above
    (3.0, 3.276, 3.0),  # lower segment just above
    (3.0, 3.0, 2.692),  # upper segment just below
])
def test_a_slope_outside_the_window_is_never_picked(slopes):
    # code 2 has the best IIP3 but one slope outside the guarded window: code 3 wins
    codes = [prediction(k, v) for k, v in enumerate(IIP3)]
    codes[2] = prediction(2, 4.0, *slopes)
    code, lines = trim.pick(codes)
    assert code == 3
    assert "slope outside" in lines[2]


def test_slopes_on_the_edges_qualify():
    # 2.7 and 3.3 less the recorded errors +0.006 and +0.026
    assert trim.SLOPE_GUARD == (0.006, 0.026)
    assert trim.window() == (2.694, 3.274)
    codes = [prediction(0, 1.0, 2.694, 2.694, 2.694), prediction(1, 2.0, 3.274, 3.274, 3.274),
             prediction(2, 3.0, 3.0, 2.694, 3.274)]
    assert trim.pick(codes)[0] == 2
    assert trim.pick(codes[:2])[0] == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("null", [3, 5])
def test_guard_excludes_the_null_where_the_model_reads_low(order, null):
    # The null's code has the best predicted IIP3 and a predicted upper segment
    # of 3.2, inside 2.7 to 3.3; the model read 0.2 low there, so its two-tone
    # slope is 3.4. The guard (0, 0.2) holds predictions to 3.1 and takes its
    # neighbour with the next best IIP3, on either side of the null.
    iip3 = {k: 9.0 - abs(k - null) for k in range(8)}
    iip3[null - 1] += 0.3 if null == 3 else 0.0
    iip3[null + 1] += 0.3 if null == 5 else 0.0
    codes = [prediction(k, iip3[k], 3.05, 3.0, 3.2 if k == null else 3.08) for k in range(8)][::order]
    assert trim.pick(codes, guard=(0.0, 0.0))[0] == null
    code, lines = trim.pick(codes, guard=(0.0, 0.2))
    assert code == (null - 1 if null == 3 else null + 1)
    assert "slope outside 2.700 to 3.100" in lines[null]


def test_guard_raises_the_lower_edge_where_the_model_reads_high():
    # the model reads 0.06 high: a predicted 2.74 is a two-tone 2.68
    codes = [prediction(0, 5.0, 2.74, 2.74, 2.74), prediction(1, 4.0, 2.9, 2.9, 2.9)]
    assert trim.pick(codes, guard=(0.0, 0.0))[0] == 0
    assert trim.pick(codes, guard=(-0.06, 0.0))[0] == 1


def test_guard_is_the_recorded_sweeps_own():
    # SLOPE_GUARD is what sizing/slope_guard.py finds in the records of the circuit in ip/
    sys.path.insert(0, str(ROOT / "sizing"))
    import slope_guard
    assert slope_guard.guard(slope_guard.RECORDS["ip"]) == trim.SLOPE_GUARD


def test_no_code_qualifies():
    codes = [prediction(k, v, 3.5) for k, v in enumerate(IIP3)]
    with pytest.raises(trim.NoCodeQualifies, match="no code qualifies") as error:
        trim.pick(codes)
    assert len(error.value.lines) == 9 and "2.7 to 3.3" in error.value.lines[-1]
    assert isinstance(error.value, trim.TrimError)


def test_predictions_as_a_dict():
    codes = {k: prediction(k, v) for k, v in enumerate(IIP3)}
    assert trim.pick(codes)[0] == 2
    with pytest.raises(trim.TrimError, match="no code was predicted"):
        trim.pick({})


# readings


def test_reading(tmp_path):
    path = tmp_path / "va.txt"
    path.write_text("# code va\n0 0.366232\n4 0.402043\n\n7 0.417473\n")
    assert trim.read_reading(path) == {0: 0.366232, 4: 0.402043, 7: 0.417473}


@pytest.mark.parametrize("text, message", [
    ("0 0.36\n1\n", "expected 'code va'"),
    ("0 0.36\n1 0.37 0.38\n", "expected 'code va'"),
    ("0 0.36\none 0.37\n", "integer code"),
    ("0 0.36\n1 volts\n", "integer code and a voltage"),
    ("0 0.36\n0 0.37\n", "read twice"),
    ("0 nan\n", "not a reading"),
    ("0 -0.2\n", "not a reading"),
    ("0 12\n", "not a reading"),
    ("", "holds no code"),
    ("\x00\xff\xfe", "cannot read|expected|holds no code|integer"),
])
def test_garbled_reading(tmp_path, text, message):
    path = tmp_path / "va.txt"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(trim.TrimError, match=message):
        trim.read_reading(path)


def test_missing_reading(tmp_path):
    with pytest.raises(trim.TrimError, match="no va reading"):
        trim.read_reading(tmp_path / "none.txt")


def test_reading_of_an_unknown_code(tmp_path):
    c = model.load(C.characterisation(tmp_path, points=(0, 4)))
    with pytest.raises(trim.TrimError, match=r"codes \[5\]"):
        trim.predictions(c, {0: 0.4, 5: 0.4})


def test_reading_moves_st(tmp_path):
    # the model takes ST's gate from the reading, not from the operating point
    st = lambda vgs, vds, vbs: 1.1e-4 + 2.7e-3 * vgs - 0.1 * vgs ** 3  # noqa: E731
    transfers = {**C.amplifier(0.03), ("src", "ga"): 1.0}
    c = model.load(C.characterisation(tmp_path, currents={"st": st}, transfers=transfers, points=(3, 4)))
    same = trim.predictions(c, {3: C.OP["va"], 4: C.OP["va"]})
    assert same[0].iip3_dbm == pytest.approx(same[1].iip3_dbm, abs=1e-9)
    # 20 mV up the cubic, ST's g2 is 3 (-0.1) 0.02 = -6 mA/V2 and its g1 grows
    # by 3 (-0.1) 0.02^2; g3 stays
    moved = c.polynomial("st", 4, va=C.OP["va"] + 0.02)
    assert moved.g(2) == pytest.approx(-6e-3, rel=1e-6)
    assert moved.g(1) == pytest.approx(2.7e-3 - 1.2e-4, rel=1e-6)
    assert moved.g(3) == pytest.approx(-0.1, rel=1e-6)


def test_command_line(tmp_path):
    cubic = lambda vgs, vds, vbs: 0.03 * vgs - 0.02 * vgs ** 3  # noqa: E731
    path = C.characterisation(tmp_path, currents={"mt": cubic}, transfers=C.amplifier(0.03), points=(0, 4, 7))
    run = subprocess.run([sys.executable, "-m", "venla.trim", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "code = 0"  # equal IIP3: the first of the best
    (tmp_path / "va_reading.txt").write_text("0 0.4\n4 garbled\n")
    bad = subprocess.run([sys.executable, "-m", "venla.trim", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "va_reading.txt:2: expected an integer code and a voltage" in bad.stderr
    (tmp_path / "va_reading.txt").unlink()
    gone = subprocess.run([sys.executable, "-m", "venla.trim", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert gone.returncode == 1 and "no va reading" in gone.stderr
