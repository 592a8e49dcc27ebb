#!/usr/bin/env python3
"""Routing, DRC and timing figures of the controller's stock-flow run (signoff's flow bench)."""

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = "results/ihp-sg13g2/torgm_ctrl/base"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Rules on the density of a whole chip or of 800 um windows. The controller
# is one small block of the chip, so they are judged on the assembled chip
# and counted apart here.
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class BenchError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


# detailed routing

def route_violations(report, log):
    """Violations in the router's DRC report, which must agree with the last count in its log."""
    listed = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the routing log gives no final violation count")
    if int(counts[-1]) != listed:
        raise BenchError(f"the routing log counts {counts[-1]} violations, its report lists {listed}")
    return listed


# KLayout DRC

def drc_violations(text):
    """(rule violations, density violations) in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"DRC report does not parse: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None or len(categories) == 0:
        raise BenchError("DRC report has no rules or no item list")

    density = {}
    for category in categories.findall("category"):
        name, about = category.findtext("name"), category.findtext("description") or ""
        if not name:
            raise BenchError("DRC report has a rule without a name")
        density[name] = bool(DENSITY.search(about))

    rules = chip = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in density:
            raise BenchError(f"DRC item of unknown rule {name!r}")
        if density[name]:
            chip += 1
        else:
            rules += 1
    return rules, chip


def run_drc(gds, deck, report, log):
    command = ["klayout", "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}", "-r", str(deck)]
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=600).returncode
    if status != 0:
        raise BenchError(f"KLayout DRC failed (status {status}), see {log}")
    return drc_violations(read(report))


# timing

def worst_slack(text):
    """Worst of the setup and hold slack in a report_worst_slack pair, in ns."""
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{len(values)} lines of worst {side} slack, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"worst {side} slack {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"worst {side} slack is {values[0]}, no path is timed")
        found[side] = value
    return min(found.values())


def run_timing(corner, odb, sdc, rules, report):
    environment = dict(
        os.environ,
        FLOW_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / KIT_LIB / CORNERS[corner]),
        FLOW_ODB=str(odb), FLOW_SDC=str(sdc), FLOW_RCX_RULES=str(rules), FLOW_REPORT=str(report),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "flow_timing.tcl")]
    log = report.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(command, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=600).returncode
    if status != 0:
        raise BenchError(f"timing at the {corner} corner failed (status {status}), see {log}")
    if re.search(r"^\[ERROR", read(log), re.MULTILINE):
        raise BenchError(f"timing at the {corner} corner reports an error, see {log}")
    problems = read(f"{report}.check").strip()
    if problems:
        raise BenchError(f"check_setup at the {corner} corner: {problems.splitlines()[0]}")
    return worst_slack(read(report))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=ROOT / "build" / "flow", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("--sdc", default=ROOT / "flow" / "constraint.sdc", type=Path)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."), type=Path)
    arguments = parser.parse_args(argv)

    work = arguments.work.resolve()
    out = arguments.out.resolve()
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    results = work / STAGE
    try:
        if "PDK_ROOT" not in os.environ:
            raise BenchError("PDK_ROOT is not set")
        for path in (results / "6_final.odb", results / "6_final.gds", arguments.sdc):
            if not path.is_file():
                raise BenchError(f"{path} is missing, run make logic first")
        out.mkdir(parents=True, exist_ok=True)

        routed = route_violations(
            read(work / STAGE.replace("results", "reports") / "5_route_drc.rpt"),
            read(work / STAGE.replace("results", "logs") / "5_2_route.log"))
        rules, chip = run_drc(results / "6_final.gds", platform / "drc" / "sg13g2_minimal.lydrc",
                              out / "drc.lyrdb", out / "drc.log")
        slacks = {
            corner: run_timing(corner, results / "6_final.odb", arguments.sdc.resolve(),
                               platform / "rcx_patterns.rules", out / f"timing_{corner}.rpt")
            for corner in CORNERS
        }
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routed + rules}")
    print(f"drc_density_violations = {chip}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
