#!/usr/bin/env python3
# Sequencer through the stock flow

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")


class ReportError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from the slack-only report of each."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        heading = re.fullmatch(r"==== (\w+) (\w+)", line)
        if heading:
            current = heading.groups()
            if current in sections:
                raise ReportError(f"section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if current is None:
            raise ReportError(f"line outside any section: {line}")
        if re.fullmatch(r"Group\s+Slack", line) or re.fullmatch(r"-+", line):
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?)", line)
        if row is None:
            raise ReportError(f"unread line in {' '.join(current)}: {line}")
        sections[current].append(float(row.group(2)))

    worst = {}
    for check in CHECKS:
        values = []
        for corner in corners:
            slacks = sections.get((check, corner))
            if slacks is None:
                raise ReportError(f"no {check} section for corner {corner}")
            if not slacks:
                raise ReportError(f"{check} at {corner} has no path group")
            values.extend(slacks)
        worst[check] = min(values)
    return worst


def route_violations(log):
    """Violations left by the detailed router, from its log."""
    if "Complete detail routing" not in log:
        raise ReportError("the detailed router did not finish")
    counts = re.findall(r"Number of violations = (\d+)\.?", log)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    return int(counts[-1])


def drc_markers(text):
    """Markers in KLayout's DRC report database, as (local, density) counts."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report does not parse: {error}") from None
    if database.tag != "report-database":
        raise ReportError("DRC report is not a KLayout report database")
    items = database.find("items")
    categories = database.find("categories")
    if items is None or categories is None:
        raise ReportError("DRC report has no item or category list")

    # Keep the deck's global density and coverage rules apart, because they are met by the chip's fill
    rules = {}
    for category in categories.iter("category"):
        rules[category.findtext("name", "")] = category.findtext("description", "")
    local = density = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ReportError(f"DRC marker of unknown rule {name!r}")
        if re.search(r"\b(density|coverage)\b", rules[name], re.IGNORECASE):
            density += 1
        else:
            local += 1
    return local, density


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow():
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    environment.setdefault("NUM_CORES", "2")
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Start from an empty work folder so that no earlier result is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={environment['NUM_CORES']}"]

    with open(WORK / "make.log", "w") as log:
        for step in STEPS:
            say(f"running {step}")
            start = time.monotonic()
            result = subprocess.run(command + [step], cwd=WORK, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise ReportError(f"step {step} stopped with exit code {result.returncode}, "
                                  f"see {(WORK / 'make.log').relative_to(ROOT)}")
            say(f"{step} done in {time.monotonic() - start:.0f} s")


def figures():
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    routing = route_violations(read(logs / "5_2_route.log"))
    local, density = drc_markers(read(reports / "6_drc.lyrdb"))
    say(f"{routing} routing violations, {local} DRC markers, {density} density markers left to the chip's fill")
    return slack["setup"], slack["hold"], routing + local


def main():
    try:
        if "--reports-only" not in sys.argv[1:]:
            run_flow()
        setup, hold, violations = figures()
    except ReportError as error:
        print(f"flow: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
