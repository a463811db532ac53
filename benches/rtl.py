#!/usr/bin/env python3
"""Logic benches of venla_trimreg in Icarus: the self-checking bench against its
model and the reset test. Prints failures, checks, unknowns and samples; exits
non-zero with no figure when a tool is missing, a compile or run fails, or a
line of the simulation's output is not one that it knows."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/venla_trimreg.sv"]
BENCHES = {
    # top module: (bench file, figures that it must print once each)
    "tb_venla_trimreg": ("tests/rtl/tb_venla_trimreg.sv", ("checks", "failures")),
    "tb_venla_trimreg_reset": ("tests/rtl/tb_venla_trimreg_reset.sv", ("samples", "unknowns")),
}
FIGURE = re.compile(r"^(\w+) = (\d+)$")
MISMATCH = re.compile(r"^mismatch at ")
# the bench's own minimum of checks, so that a bench that runs short fails
LEAST = {"checks": 10000, "samples": 80}


class BenchError(Exception):
    pass


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as missing:
        raise BenchError(f"{command[0]} is not on PATH") from missing
    except subprocess.TimeoutExpired as slow:
        raise BenchError(f"{' '.join(command)} did not finish") from slow
    return done


def simulate(top, bench, names, root, folder):
    """Compiles and runs one bench; returns its figures by name."""
    image = folder / f"{top}.vvp"
    sources = [str(root / path) for path in RTL + [bench]]
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources, folder)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"iverilog on {bench} (exit {compiled.returncode}):\n"
                         f"{compiled.stdout}{compiled.stderr}")
    ran = run(["vvp", "-n", str(image)], folder)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"vvp {top} (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")

    figures = {}
    for line in ran.stdout.splitlines():
        if MISMATCH.match(line):
            print(f"{top}: {line}", file=sys.stderr)
            continue
        found = FIGURE.match(line)
        if not found or found.group(1) not in names or found.group(1) in figures:
            raise BenchError(f"{top} printed a line this script does not know: {line!r}")
        figures[found.group(1)] = int(found.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{top} printed no {', '.join(missing)}")
    for name, least in LEAST.items():
        if name in figures and figures[name] < least:
            raise BenchError(f"{top} made {figures[name]} {name}, fewer than {least}")
    return figures


def main():
    root = Path.cwd()
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("rtl: iverilog and vvp must be on PATH", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "rtl"))
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, (bench, names) in BENCHES.items():
            figures.update(simulate(top, bench, names, root, folder))
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    for name in ("checks", "failures", "samples", "unknowns"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
