"""ngspice decks of the whole LNA for the command benches (twotone, model, trim_mc)."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice messages that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


class SimulationError(Exception):
    """An ngspice run that failed or left no usable output."""


def top_netlist() -> str:
    """ip/venla.sp without its includes of the signed-off cells, which come from signoff."""
    text = (ROOT / "ip" / "venla.sp").read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    lines = []
    for line in text.splitlines():
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include and Path(include[1]).stem in cells:
            continue
        if include:
            line = f".include {ROOT / 'ip' / include[1]}"
        lines.append(line)
    return "\n".join(lines)


def lna_deck(title: str, code: int, auxen: int, body: str) -> str:
    """A deck of the whole LNA on the bench fixture, with the corner's models and cells from signoff."""
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{top_netlist()}
.param code={code} auxen={auxen}
.include {ROOT / 'benches' / 'fixture.inc'}

vsupply vdd 0 {{vdd}}
ibench pref 0 100u

{body}
.end
"""


def start(folder: Path, name: str, text: str) -> subprocess.Popen:
    """Write NAME.sp in folder and start ngspice on it, its log in NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def check(folder: Path, name: str, process: subprocess.Popen, outputs=()) -> str:
    """Wait for a run; return its log, or raise SimulationError if it failed or left an output missing."""
    process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    missing = [str(path) for path in outputs if not (folder / path).exists()]
    if process.returncode or FAILURE.search(text) or missing:
        reason = f"missing {', '.join(missing)}" if missing else f"exit {process.returncode}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp ({reason}); see {name}.log")
    return text


def run(folder: Path, name: str, text: str, outputs=()) -> str:
    """Run one deck to its end; return its log."""
    return check(folder, name, start(folder, name, text), outputs)
