#!/usr/bin/env python3
"""Transconductor variants on the Volterra model: each is a copy of the project
with a few netlist edits, run through the model, sparam and noise benches.

    python3 sizing/variants.py                  list the variants
    python3 sizing/variants.py NAME [CORNER]    run one (tt by default)

Besides each code's predicted IIP3 and slopes, it prints how far ST's g3
alone could take the third order. IM3 is linear in ST's g3 term B, so with
the rest A the best any ST g3 can do is |A + kB| at k = -Re(A B*)/|B|^2: the
floor. Its angle between A and B tells why: at 180 degrees ST can cancel the
rest, at 150 it can take off only half.
"""

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venla import model  # noqa: E402

CORE, BIAS, TOP = "ip/venla_core.sp", "ip/venla_bias.sp", "ip/venla.sp"
MT = (CORE, r"^xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50", "xmt x gm s vss sg13_lv_nmos w={w}u l={l}u ng=50")
CTM = (CORE, r"^xcm xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1", "xcm xr vb vss vss sg13_lv_nmos w={f}u l={l}u ng=1")
ST = (CORE, r"^xst x ga s vss sg13_lv_nmos w=160u l=0.13u ng=80", "xst x ga s vss sg13_lv_nmos w={w}u l=0.13u ng={n}")
MCAS = (CORE, r"^xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200", "xmc dr vcas x vss sg13_lv_nmos w={w}u l={l}u ng={n}")
MARGIN = (BIAS, r"^xmargin top mid vss rppd w=0.5u l=11.5u", "xmargin top mid vss rppd w=0.5u l={l}u")


def edit(rule, **values):
    path, pattern, replacement = rule
    return path, pattern, replacement.format(**values)


def main_transistor(finger, length):
    return [edit(MT, w=round(50 * finger, 2), l=length), edit(CTM, f=finger, l=length)]


VARIANTS = {
    "as_built": [],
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
}


def copy_with(edits) -> Path:
    folder = Path(tempfile.mkdtemp(prefix="venla_variant_"))
    shutil.copytree(ROOT, folder, dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    for path, pattern, replacement in edits:
        text = (folder / path).read_text()
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"variants: {pattern!r} matches {count} lines of {path}")
        (folder / path).write_text(text)
    return folder


def sim(folder, bench, corner):
    done = subprocess.run(["signoff", "sim", "signoff/venla.toml", bench, "--corner", corner, "--schematic"],
                          cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def floor(prediction):
    """IIP3 of the third order with ST's g3 at its best scale, the scale and the angle."""
    total = sum(term.im3 for term in prediction.terms.values())
    aux = prediction.terms["st_g3"].im3
    rest = total - aux
    scale = -(rest * aux.conjugate()).real / abs(aux) ** 2
    best = prediction.iip3_third_dbm + 10 * math.log10(abs(total) / abs(rest + scale * aux))
    angle = math.degrees(abs(math.atan2((rest * aux.conjugate()).imag, (rest * aux.conjugate()).real)))
    return best, scale, angle


def run(name, corner):
    folder = copy_with(VARIANTS[name])
    log = sim(folder, "model", corner)
    path = folder / f"build/signoff/venla.sim.model/spec/model/{corner}/characterisation.json"
    if not path.exists():
        raise SystemExit(f"variants: the model bench failed in {folder}:\n{log[-2000:]}")
    lna = model.load(path)
    print(f"{name} at {corner}: {VARIANTS[name] or 'the netlists as built'}")
    for code in sorted(lna.points):
        p = model.predict(lna, code)
        best, scale, angle = floor(p)
        print(f"  code {code}: IIP3 {p.iip3_dbm:+.2f} dBm, slopes {p.im3_slope:.2f} {p.im3_slope_lower:.2f} "
              f"{p.im3_slope_upper:.2f}, gain {p.gain_db:.2f} dB, ST {lna.st_current_op(code) * 1e6:.0f} uA, "
              f"g3 ST {lna.polynomial('st', code).g(3) * 1e3:.0f} MT {lna.polynomial('mt', code).g(3) * 1e3:.0f} mA/V3; "
              f"ST's g3 x{scale:.2f} would give {best:+.2f} dBm (angle {angle:.0f} deg)")
    for bench in ("sparam", "noise"):
        for line in sim(folder, bench, corner).splitlines():
            if line.startswith("row "):
                print(f"  {line}")
    shutil.rmtree(folder)


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in VARIANTS:
        print("variants: " + " ".join(VARIANTS))
        sys.exit(len(sys.argv) > 1)
    run(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tt")
