#!/usr/bin/env python3
"""Stock OpenROAD flow on timing_gen for sky130hd, and the figures read from its reports."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
STAGE_PATH = Path("sky130hd") / "timing_gen" / "base"
TARGETS = ["finish", "drc"]

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def section(text, title):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title and index + 1 < len(lines) and lines[index + 1].startswith("-----"):
            body = []
            for following in lines[index + 2:]:
                if following.startswith("====="):
                    break
                body.append(following)
            return body
    raise ReportError(f"no section '{title}'")


def section_slack(text, title):
    slacks = []
    for line in section(text, title):
        match = SLACK_LINE.match(line)
        if match:
            slacks.append(float(match.group(1)))
        elif "slack" in line and "(" in line:
            raise ReportError(f"unread slack line in '{title}': {line.strip()}")
    if not slacks:
        raise ReportError(f"no slack in '{title}'")
    return min(slacks)


def worst_slack(text):
    setup = section_slack(text, "finish report_checks -path_delay max")
    hold = section_slack(text, "finish report_checks -path_delay min")
    return setup, hold


def route_violations(report_text, log_text):
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    counts = DRT_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the route DRC report lists {listed} violations, its log {counts[-1]}")
    return listed


def drc_violations(lyrdb_path):
    try:
        tree = ElementTree.parse(lyrdb_path)
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"cannot read {lyrdb_path}: {error}") from None
    root = tree.getroot()
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{lyrdb_path} is not a KLayout report database")
    return len(items.findall("item"))


def antenna_violations(log_text):
    counts = ANTENNA_NETS.findall(log_text)
    if not counts:
        raise ReportError("the detailed route log gives no antenna check")
    return int(counts[-1])


def figures(work):
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    setup, hold = worst_slack(read(reports / "6_finish.rpt"))
    route_log = read(logs / "5_2_route.log")
    route = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    drc = drc_violations(reports / "6_drc.lyrdb")
    antenna = antenna_violations(route_log)
    print(f"setup {setup:.3f} ns, hold {hold:.3f} ns; route DRC {route}, DRC {drc}, antenna {antenna}",
          file=sys.stderr)
    return min(setup, hold), route + drc + antenna


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the OpenROAD flow scripts")

    # reports of an earlier run must not be read as this one's
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # yosys-abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", *TARGETS]
    log = work / "flow.log"
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log).splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with status {status}, log in {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args()

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reports_only:
            run_flow(work)
        slack, violations = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_ns = {slack:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
