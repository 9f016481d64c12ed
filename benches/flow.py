#!/usr/bin/python3
"""Slack and routed violations of the sequencer from the stock OpenROAD flow."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE_DIRS = ("logs", "reports", "results")
CORNERS = ("slow", "fast")

# OpenSTA reports a slack of 1e30 where no path is constrained
UNCONSTRAINED = 1e29

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def stage_folders(work):
    folders = {}
    for name in STAGE_DIRS:
        folders[name] = Path(work, name, "sky130hd", "sequencer", "base")
        if not folders[name].is_dir():
            raise FlowError(f"the flow wrote no {folders[name]}")
    return folders


# Liberty views, as the flow's final report read them

def liberty_corners(text):
    corners = {}
    for line in text.splitlines():
        if not line.startswith("read_liberty"):
            continue
        match = re.fullmatch(r"read_liberty -corner (\S+) (\S+\.lib)", line.strip())
        if not match:
            raise FlowError(f"unexpected Liberty line: {line.strip()}")
        corner, path = match.groups()
        if corner in corners:
            raise FlowError(f"corner {corner} reads more than one Liberty file")
        corners[corner] = path
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"the flow timed corners {sorted(corners)}, not {list(CORNERS)}")
    return corners


# Figures of one corner's timing session (benches/flow_timing.tcl)

def read_timing(text, corner):
    slack = {}
    for line in text.splitlines():
        if not line.startswith("timing "):
            continue
        match = re.fullmatch(rf"timing (\S+) (setup|hold) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"garbled timing line: {line.strip()}")
        name, check, value = match.groups()
        if name != corner:
            raise FlowError(f"timing line of corner {name} in the log of {corner}")
        if check in slack:
            raise FlowError(f"{check} slack of {corner} given twice")
        value = float(value)
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{check} slack of {corner} is {value}: no constrained path")
        slack[check] = value
    for check in ("setup", "hold"):
        if check not in slack:
            raise FlowError(f"no {check} slack of {corner}")
    return slack["setup"], slack["hold"]


def read_routing(text):
    counts = {}
    for line in text.splitlines():
        if not line.startswith("routing "):
            continue
        match = re.fullmatch(r"routing (antenna_nets|unrouted_nets) (\d+)", line.strip())
        if not match:
            raise FlowError(f"garbled routing line: {line.strip()}")
        name, value = match.groups()
        if name in counts:
            raise FlowError(f"{name} given twice")
        counts[name] = int(value)
    for name in ("antenna_nets", "unrouted_nets"):
        if name not in counts:
            raise FlowError(f"no {name} count")
    return counts


def timing_figures(logs):
    """Slack at each corner and the worst of them, from the timing logs by corner."""
    if not logs:
        raise FlowError("no timing logs")
    figures = {}
    for corner, text in logs.items():
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = read_timing(text, corner)
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in logs)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in logs)
    return figures


# The flow's own reports

def count_drc(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"garbled DRC report line: {line.strip()}")
        count += 1
    return count


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 \
            or not float(value).is_integer():
        raise FlowError(f"{key} in {source} is {value!r}, not a count")
    return int(value)


def routed_violations(route_metrics, final_metrics, drc_report, routing):
    """The violations left after routing, by kind."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors", "the route metrics")
    markers = count_drc(drc_report)
    if markers != drc:
        raise FlowError(f"the DRC report holds {markers} markers, the route metrics {drc}")

    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", "the route metrics")
    electrical = sum(metric(final_metrics, f"finish__timing__drv__{name}", "the final metrics")
                     for name in ("max_slew", "max_cap", "max_fanout"))
    return {
        "drc_violations": drc,
        "antenna_violations": max(antenna, *(counts["antenna_nets"] for counts in routing)),
        "unrouted_nets": max(counts["unrouted_nets"] for counts in routing),
        "electrical_violations": electrical,
    }


# Flow and timing runs

def run_flow():
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def run_timing(corner, liberty, results):
    env = dict(os.environ,
               FLOW_CORNER=corner,
               FLOW_LIBERTY=liberty,
               FLOW_RESULTS=str(results),
               SEQUENCER_SDC=str(ROOT / "flow" / "sequencer.sdc"))
    log = WORK / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "flow_timing.tcl")]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    text = read_text(log)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {result.returncode}:\n{text[-2000:]}")
    return text


def flow_figures(folders, logs):
    """Every printed figure, from the flow's folders and the timing logs by corner."""
    figures = timing_figures(logs)
    violations = routed_violations(
        read_json(folders["logs"] / "5_2_route.json"),
        read_json(folders["logs"] / "6_report.json"),
        read_text(folders["reports"] / "5_route_drc.rpt"),
        [read_routing(text) for text in logs.values()])
    figures.update(violations)
    figures["violations"] = sum(violations.values())
    return figures


def main():
    try:
        run_flow()
        folders = stage_folders(WORK)
        corners = liberty_corners(read_text(folders["logs"] / "6_report.log"))
        logs = {corner: run_timing(corner, corners[corner], folders["results"]) for corner in CORNERS}
        figures = flow_figures(folders, logs)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
