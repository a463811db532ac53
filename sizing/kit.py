"""ngspice on the SG13G2 kit for the sizing scripts."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_cold": ("ff", 1.32, -20, "bcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}

# a sweep point whose gmin or source stepping failed is not a converged one
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|stepping failed",
                     re.I | re.M)


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{passives}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run(body, corner):
    """Run a deck body at a corner; return the log and the folder it ran in."""
    folder = Path(tempfile.mkdtemp(prefix="venla_sizing_"))
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(f"* sizing run at {corner}\n{header(corner)}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode or FAILURE.search(log):
        raise RuntimeError(f"ngspice failed at {corner} in {folder}:\n{log[-2000:]}")
    return log, folder


def columns(path):
    """The x column and every y column of an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], data[:, 1::2]
