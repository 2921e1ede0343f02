#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# flow.py   routed guerun_ctrl checks and slack
#-------------------------------------------------------------------------------
"""Run flow/run.sh on guerun_ctrl, or read a finished run folder, and print
the routed violations and the worst slack at the slow and fast corners.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
COUNTS = ("drc_markers", "antenna_nets", "unrouted_nets")
ELECTRICAL = "electrical_violations"
SLACKS = ("setup_slack_ns", "hold_slack_ns")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
GDS = Path("results/ihp-sg13g2/guerun_ctrl/base/6_final.gds")


class ReportError(Exception):
    pass


#-------------------------------------------------------------------------------
# Report parsing
#-------------------------------------------------------------------------------
def parse_report(text):
    """Figures of one corner's figures.txt; every count and slack must be there once."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise ReportError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise ReportError(f"{name} = {value} is not finite")
        figures[name] = number

    missing = [name for name in COUNTS + (ELECTRICAL,) + SLACKS if name not in figures]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    for name in COUNTS + (ELECTRICAL,):
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise ReportError(f"{name} = {figures[name]} is not a count")
    return figures


def combine(reports):
    """Bench figures from {corner: parsed report}; a count is the worst of the corners."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReportError(f"no report for {', '.join(missing)}")

    violations = sum(max(int(reports[corner][name]) for corner in CORNERS) for name in COUNTS)
    figures = {"violations": violations}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = reports[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = reports[corner]["hold_slack_ns"]
    figures[ELECTRICAL] = max(int(reports[corner][ELECTRICAL]) for corner in CORNERS)
    return figures


def read_run(work):
    gds = work / GDS
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ReportError(f"{gds} is missing or empty")
    reports = {}
    for corner in CORNERS:
        log = work / "checks" / corner / "figures.txt"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        try:
            reports[corner] = parse_report(log.read_text())
        except ReportError as error:
            raise ReportError(f"{log}: {error}") from None
    return combine(reports)


#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="finished run folder to read, in place of a new run")
    options = parser.parse_args(argv)

    if options.run:
        work = Path(options.run).resolve()
    else:
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
        work.mkdir(parents=True, exist_ok=True)
        with open(work / "run.log", "w") as log:
            result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                    stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"flow/run.sh failed with exit code {result.returncode}, log in {work / 'run.log'}",
                  file=sys.stderr)
            return 1

    try:
        figures = read_run(work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"run folder: {work}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
