#!/usr/bin/env python3
"""Run slew_encoder through the stock OpenROAD flow and print its sign-off figures."""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow/encoder/config.mk"
DESIGN = "sky130hd/slew_encoder/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    environment = dict(os.environ, NUM_CORES="2")
    # abc can hang under a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish", "drc"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace")[-3000:]
        raise FlowError(f"the flow stopped with exit code {result.returncode}\n{tail}")


def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(metrics, key, source):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{source} has no figure {key}")
    return value


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    # The flow's own worst slack covers both corners. Each corner is read as well,
    # so that a corner missing from the session stops the run.
    slacks = {}
    for check in ("setup", "hold"):
        values = [metric(final, f"finish__timing__{check}__ws", "6_report.json")]
        for corner in CORNERS:
            values.append(metric(final, f"finish__timing__{check}__ws__corner:{corner}", "6_report.json"))
        slacks[check] = min(values)

    routed = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    try:
        drc_items = ElementTree.parse(reports / "6_drc.lyrdb").getroot().find("items")
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read the KLayout DRC report: {error}")
    if drc_items is None:
        raise FlowError("the KLayout DRC report has no items section")
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": int(routed) + len(drc_items.findall("item")),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/encoder_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(work)
        results = figures(work)
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run.py: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, in {work}", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
