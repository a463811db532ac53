"""Reading ngspice-style Touchstone two-ports with known figures."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from venla import sparam

ROOT = Path(__file__).resolve().parents[1]
F = np.linspace(2.0e9, 3.0e9, 21)          # 50 MHz steps: 2.40 on the grid, 2.44 and 2.48 not


def write_s2p(path, f, s11, s21, s12, s22, z0=50):
    """Touchstone 1.0 as ngspice wrs2p writes it: RI, '%e' fields, S11 S21 S12 S22."""
    lines = ["!2-port S-parameter file", "!Title: test", f"# Hz S RI R {z0}",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    b = np.broadcast_arrays(f, s11, s21, s12, s22)
    for i in range(len(f)):
        vals = [b[0][i]]
        for s in b[1:]:
            vals += [complex(s[i]).real, complex(s[i]).imag]
        lines.append(" ".join(f"{x:e}" for x in vals))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def from_db(db, deg=0.0):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * np.deg2rad(deg))


@pytest.fixture
def attenuator(tmp_path):
    """Matched 10 dB attenuator: S11 = S22 = 0, S21 = S12 = 0.3162 at -40 deg."""
    s = from_db(-10.0, -40.0) * np.ones(F.size)
    return write_s2p(tmp_path / "att.s2p", F, 0.0, s, s, 0.0)


S21_DB = 14.0 - 10.0 * (F - 2.44e9) / 1e9            # 14 dB at 2.44 GHz, linear in dB
S11_DB = -20.0 + 20.0 * np.abs(F - 2.46e9) / 1e9     # V-shaped, least at 2.46 GHz


@pytest.fixture
def amplifier(tmp_path):
    s11 = from_db(S11_DB, -30.0)
    s21 = from_db(S21_DB, 150.0)
    s12 = 0.02 * np.exp(1j * np.deg2rad(20.0)) * np.ones(F.size)
    s22 = 0.3 * np.ones(F.size)
    return write_s2p(tmp_path / "amp.s2p", F, s11, s21, s12, s22)


def test_attenuator(attenuator):
    net = sparam.read(attenuator)
    assert net.nports == 2 and len(net.f) == F.size
    assert sparam.s21_db(net, 2.44e9) == pytest.approx(-10.0, abs=1e-4)
    assert sparam.s11_max_db(net, 2.40e9, 2.48e9) == -math.inf
    k, delta = sparam.rollett(net)
    # |delta| = |S21|^2 = 0.1, K = (1 + 0.01) / (2 x 0.1) = 5.05
    assert delta == pytest.approx(np.full(F.size, 0.1), abs=1e-6)
    assert k == pytest.approx(np.full(F.size, 5.05), abs=1e-4)


def test_amplifier_s21_and_s11(amplifier):
    net = sparam.read(amplifier)
    assert sparam.s21_db(net, 2.44e9) == pytest.approx(14.0, abs=1e-4)      # between points
    assert sparam.s21_db(net, 2.45e9) == pytest.approx(13.9, abs=1e-4)      # on a point
    assert sparam.s21_db(net, 2.0e9) == pytest.approx(18.4, abs=1e-4)       # at the data edge
    # band 2.40..2.48 holds 2.40 (-18.8 dB) and 2.45 (-19.8 dB)
    assert sparam.s11_max_db(net, 2.40e9, 2.48e9) == pytest.approx(-18.8, abs=1e-4)
    assert sparam.s11_max_db(net, 2.42e9, 2.48e9) == pytest.approx(-19.8, abs=1e-4)
    assert sparam.s11_max_db(net, 2.45e9, 2.55e9) == pytest.approx(-18.2, abs=1e-4)


def test_amplifier_rollett(amplifier):
    net = sparam.read(amplifier)
    k, delta = sparam.rollett(net)
    i = int(np.argmin(np.abs(F - 2.40e9)))
    s11 = from_db(S11_DB[i], -30.0)
    s21 = from_db(S21_DB[i], 150.0)
    s12 = 0.02 * np.exp(1j * np.deg2rad(20.0))
    d = s11 * 0.3 - s12 * s21
    k_hand = (1 - abs(s11) ** 2 - 0.09 + abs(d) ** 2) / (2 * abs(s12 * s21))
    assert delta[i] == pytest.approx(abs(d), rel=1e-5)
    assert k[i] == pytest.approx(k_hand, rel=1e-5)


def test_rollett_by_hand_real_values(tmp_path):
    # S11 0.2, S21 5, S12 0.02, S22 0.3: delta = 0.06 - 0.1 = -0.04,
    # K = (1 - 0.04 - 0.09 + 0.0016) / (2 x 0.1) = 4.358
    p = write_s2p(tmp_path / "h.s2p", F, 0.2, 5.0, 0.02, 0.3)
    k, delta = sparam.rollett(sparam.read(p))
    assert k == pytest.approx(np.full(F.size, 4.358), abs=1e-6)
    assert delta == pytest.approx(np.full(F.size, 0.04), abs=1e-9)


def test_unilateral_k_is_infinite(tmp_path):
    p = write_s2p(tmp_path / "u.s2p", F, 0.2, 5.0, 0.0, 0.3)
    k, delta = sparam.rollett(sparam.read(p))
    assert np.all(np.isposinf(k))
    assert delta == pytest.approx(np.full(F.size, 0.06), abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sparam.read(tmp_path / "none.s2p")


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "bad.s2p"
    p.write_text("# Hz S RI R 50\n2e9 0.1 0 abc\n")
    with pytest.raises(ValueError):
        sparam.read(p)


def test_outside_data_fails(amplifier):
    net = sparam.read(amplifier)
    with pytest.raises(ValueError, match="outside"):
        sparam.s21_db(net, 3.5e9)
    with pytest.raises(ValueError, match="outside"):
        sparam.s21_db(net, 1.9e9)
    with pytest.raises(ValueError, match="outside"):
        sparam.s11_max_db(net, 5.0e9, 6.0e9)
    with pytest.raises(ValueError, match="outside"):
        sparam.s11_max_db(net, 2.9e9, 3.1e9)       # partly outside
    with pytest.raises(ValueError, match="no data point"):
        sparam.s11_max_db(net, 2.41e9, 2.44e9)     # inside, but between points
    with pytest.raises(ValueError, match="above"):
        sparam.s11_max_db(net, 2.48e9, 2.40e9)     # swapped edges


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "venla.sparam", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli(amplifier):
    r = run_cli(amplifier, "--s21-at", "2.44e9", "--band", "2.40e9", "2.48e9", "--stability")
    assert r.returncode == 0, r.stderr
    out = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert list(out) == ["s21_db", "s11_max_db", "k_min", "k_min_ghz", "delta_max", "delta_max_ghz"]
    assert float(out["s21_db"]) == pytest.approx(14.0, abs=1e-3)
    assert float(out["s11_max_db"]) == pytest.approx(-18.8, abs=1e-3)
    k, delta = sparam.rollett(sparam.read(amplifier))
    assert k.min() > 1.0
    assert float(out["k_min"]) == pytest.approx(k.min(), abs=1e-4)
    assert float(out["delta_max"]) == pytest.approx(delta.max(), abs=1e-4)
    assert float(out["k_min_ghz"]) == pytest.approx(F[np.argmin(k)] / 1e9, abs=1e-4)
    assert float(out["delta_max_ghz"]) == pytest.approx(F[np.argmax(delta)] / 1e9, abs=1e-4)
    r = run_cli(amplifier, "--s21-at", "2.44e9", "--band", "2.40e9", "2.48e9")
    assert r.returncode == 0 and "k_min" not in r.stdout


@pytest.mark.parametrize("worst", [2, 18])
def test_cli_names_the_worst_frequencies(tmp_path, worst):
    # S12 peaks at one point, which sets the least K there; S11 and S22 peak at
    # the mirrored point, which sets the largest |delta|. Both orders are tried.
    s12 = np.full(F.size, 0.01 + 0j)
    s12[worst] = 0.05
    s11 = np.full(F.size, 0.1 + 0j)
    s22 = np.full(F.size, 0.1 + 0j)
    s11[20 - worst] = s22[20 - worst] = 0.6
    path = write_s2p(tmp_path / "worst.s2p", F, s11, from_db(14.0, 180.0), s12, s22)
    r = run_cli(path, "--stability")
    assert r.returncode == 0, r.stderr
    out = {name: float(value) for name, value in (line.split(" = ") for line in r.stdout.splitlines())}
    assert out["k_min_ghz"] == pytest.approx(F[worst] / 1e9, abs=1e-6)
    assert out["delta_max_ghz"] == pytest.approx(F[20 - worst] / 1e9, abs=1e-6)


@pytest.mark.parametrize("args", [
    ("none.s2p", "--s21-at", "2.44e9"),
    ("AMP", "--s21-at", "5e9"),
    ("AMP", "--band", "4e9", "5e9"),
])
def test_cli_fails(amplifier, args):
    args = [amplifier if a == "AMP" else amplifier.parent / a if a.endswith(".s2p") else a for a in args]
    r = run_cli(*args)
    assert r.returncode != 0
    assert "error" in r.stderr and r.stdout == ""


def test_real_ngspice_wrs2p(tmp_path):
    # A resistive two-port with a transconductance: Y11 = 1/100 + 1/5k,
    # Y12 = -1/5k, Y21 = -1/5k + 0.1, Y22 = 1/200 + 1/5k; S from Y for 50 ohm.
    out = tmp_path / "ng.s2p"
    deck = tmp_path / "sp.cir"
    deck.write_text(f"""* sp two-port
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 100
G1 out 0 in 0 -0.1
R2 out 0 200
Rf in out 5k
.control
sp lin 11 2e9 3e9
let Rbase = 50
wrs2p {out}
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    assert out.is_file(), r.stdout + r.stderr
    y = np.array([[1 / 100 + 1 / 5000, -1 / 5000], [-1 / 5000 - 0.1, 1 / 200 + 1 / 5000]])
    s = (np.eye(2) - 50 * y) @ np.linalg.inv(np.eye(2) + 50 * y)
    net = sparam.read(out)
    assert len(net.f) == 11
    assert sparam.s21_db(net, 2.44e9) == pytest.approx(20 * np.log10(abs(s[1, 0])), abs=1e-4)
    assert sparam.s11_max_db(net, 2.40e9, 2.50e9) == pytest.approx(20 * np.log10(abs(s[0, 0])), abs=1e-4)
    k, delta = sparam.rollett(net)
    d = abs(np.linalg.det(s))
    k_ref = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + d ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    assert k == pytest.approx(np.full(11, k_ref), rel=1e-4)
    assert delta == pytest.approx(np.full(11, d), rel=1e-4)
