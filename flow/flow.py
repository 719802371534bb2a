#!/usr/bin/env python3
"""The kit's stock OpenROAD flow on the trim register, with its violations and its slack at the slow and fast corners."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent
PROJECT = ROOT.parent
CONFIG = ROOT / "trim_reg" / "config.mk"
SLACK_SCRIPT = ROOT / "slack.tcl"
THREADS = 2


class FlowError(RuntimeError):
    pass


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log, re.M)
    if not found:
        raise FlowError("the detailed route log gives no count of violations")
    if not found[-1].isdigit():
        raise FlowError(f"the detailed router's count of violations is not a number: {found[-1]}")
    return int(found[-1])


def drc_violations(text):
    """Markers in a KLayout report database, counted by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no list of items")
    rules = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError("a DRC marker has no rule")
        rules[category.strip("'")] += 1
    return rules


def slacks(output):
    """Worst setup and hold slack of each corner, from the slack script's lines."""
    values = {}
    for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (\S+)\s*$", output, re.M):
        if (corner, check) in values:
            raise FlowError(f"the {check} slack of {corner} is given twice")
        try:
            values[(corner, check)] = float(value)
        except ValueError as error:
            raise FlowError(f"the {check} slack of {corner} is not a number: {value}") from error
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in values:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return {corner: min(values[(corner, "setup")], values[(corner, "hold")]) for corner in ("slow", "fast")}


def run(command, log, environ):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environ)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}\n" + "\n".join(tail))
    return Path(log).read_text()


def main(environ=os.environ):
    work = Path(environ.get("SIGNOFF_DIR") or PROJECT / "build").resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    if not environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow_home = Path(environ["FLOW_HOME"])
    variables = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"PROJECT_ROOT={PROJECT}",
                 f"NUM_CORES={THREADS}"]
    environment = dict(environ, NUM_CORES=str(THREADS))
    results = work / "results" / "ihp-sg13g2" / "trim_reg" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "trim_reg" / "base"

    gds = results / "6_final.gds"
    drc_report = work / "drc.lyrdb"
    try:
        run(["make", "-C", str(flow_home), *variables, "finish"], work / "flow.log", environment)
        routing = route_violations((logs / "5_2_route.log").read_text())

        # the global density rules hold for a whole chip after its fill, not for one small block
        drc_report.unlink(missing_ok=True)
        run(["klayout", "-b", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={drc_report}",
             "-rd", "densityRules=false", "-r", str(flow_home / "platforms" / "ihp-sg13g2" / "drc" /
                                                  "sg13g2_minimal.lydrc")], work / "drc.log", environment)
        rules = drc_violations(drc_report.read_text())

        output = run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(SLACK_SCRIPT)],
                     work / "slack.log", dict(environment, RESULTS_DIR=str(results),
                                              SDC=str(ROOT / "trim_reg" / "constraint.sdc"),
                                              PLATFORM_DIR=str(flow_home / "platforms" / "ihp-sg13g2")))
        worst = slacks(output)
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for rule, count in sorted(rules.items()):
        print(f"note: {count} DRC markers of rule {rule}")
    violations = routing + sum(rules.values())
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
