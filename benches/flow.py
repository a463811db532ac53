#!/usr/bin/env python3
"""venla_trimreg through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), from
the RTL to the routed GDS and the flow's KLayout DRC (make finish drc). Prints
violations (the detailed router's DRC markers, nets with antenna violations
and the DRC deck's markers but its chip-level density rules), then setup_slack_ns and hold_slack_ns at the slow and at the
fast corner. The flow's `make lvs` fails as installed and is not run.

Exits non-zero with no figure when the flow fails or a report is missing or
does not parse."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

CONFIG = Path("flow/venla_trimreg/config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "venla_trimreg"
CORNERS = ("slow", "fast")
# OpenROAD's threads, shared with the other runs on the machine
MOST_CORES = 4
# the DRC deck's chip-level rules, by their own wording
CHIP_LEVEL = re.compile(r"\bglobal\b.*\bdensity\b|\bchip area\b", re.IGNORECASE)
# the flow's own worst slack over both corners must be the least of ours
AGREE_NS = 1e-3
# slack beyond this is no path at all (OpenSTA's infinity)
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"no report {path}") from error


def metric(logs, stage, key, count=True):
    """A metric from the flow's JSON log of one stage: a count, or a number."""
    path = logs / f"{stage}.json"
    try:
        value = json.loads(read(path))[key]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path} has no {key}") from error
    if count and (not isinstance(value, int) or value < 0):
        raise FlowError(f"{path}: {key} = {value!r} is no count")
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} = {value!r} is no number")
    return value


def klayout_drc(reports):
    """Markers of the flow's DRC deck, split into the block's own and the
    chip-level density rules. The deck words the latter as global densities
    or as coverage of any 800 x 800 um chip area: they are met by the chip's
    fill around this 140 um block, so they are counted apart."""
    path = reports / "6_drc.lyrdb"
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} does not parse: {error}") from error
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    chip_level = set()
    for category in database.find("categories").iter("category"):
        name, words = category.findtext("name"), category.findtext("description") or ""
        if CHIP_LEVEL.search(words):
            chip_level.add(name)
    block = density = 0
    for item in database.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name in chip_level:
            density += 1
        else:
            block += 1
    count = read(reports / "6_drc_count.rpt").split()
    if len(count) != 1 or not count[0].isdigit() or int(count[0]) != block + density:
        raise FlowError(f"6_drc_count.rpt ({count!r}) disagrees with {path}")
    return block, density


def corner_slack(reports):
    """Worst setup and hold slack of each corner, from corner_slack.tcl."""
    slack = {}
    line_form = re.compile(r"^(setup|hold) (\w+) (-?\d+\.\d+)$")
    for line in read(reports / "6_corner_slack.rpt").splitlines():
        found = line_form.match(line)
        if not found:
            raise FlowError(f"6_corner_slack.rpt: a line that does not parse: {line!r}")
        check, corner, value = found.group(1), found.group(2), float(found.group(3))
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"6_corner_slack.rpt: no constrained {check} path at {corner}")
        if (check, corner) in slack:
            raise FlowError(f"6_corner_slack.rpt: {check} at {corner} twice")
        slack[check, corner] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowError(f"6_corner_slack.rpt has no {', '.join(missing)}")
    return slack


def main():
    root = Path.cwd()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the OpenROAD flow's Makefile", file=sys.stderr)
        return 1
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):     # a whole run, every time
        shutil.rmtree(work / stale, ignore_errors=True)
    cores = min(os.cpu_count() or 1, MOST_CORES)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={(root / CONFIG).resolve()}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish", "drc"]
    log = work / "flow.log"
    environment = dict(os.environ, TMPDIR="/tmp")   # Yosys's abc hangs on a long TMPDIR
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: make exited {done.returncode}; the whole log is {log}", file=sys.stderr)
        return 1

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        route_drc = metric(logs, "5_2_route", "detailedroute__route__drc_errors")
        antenna = metric(logs, "5_2_route", "detailedroute__antenna__violating__nets")
        deck, density = klayout_drc(reports)
        slack = corner_slack(reports)
        for check in ("setup", "hold"):
            flow_worst = metric(logs, "6_report", f"finish__timing__{check}__ws", count=False)
            ours = min(slack[check, corner] for corner in CORNERS)
            if abs(flow_worst - ours) > AGREE_NS:
                raise FlowError(f"worst {check} slack {ours} ns over the corners is not the "
                                f"flow's own {flow_worst} ns")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna}")
    print(f"klayout_drc = {deck}")
    print(f"chip_density_drc = {density}")
    print(f"violations = {route_drc + antenna + deck}")
    for corner in CORNERS:
        print(f"flow: {corner} corner", file=sys.stderr)
        print(f"setup_slack_ns = {slack['setup', corner]:.4f}")
        print(f"hold_slack_ns = {slack['hold', corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
