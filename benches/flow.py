#!/usr/bin/env python3
"""Stock OpenROAD flow of dahwell_ctrl: violations, worst slack over the slow and fast corners, port timing."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "antenna_violations")
INPUTS = ("rst_n", "req", "we", "addr", "wdata")
OUTPUTS = ("ready", "wwl_sel", "rwl_sel", "wdata_q", "bdc_en", "ws", "pre", "rs_en", "sae_en", "sae_clr")
CONTROLS = OUTPUTS[1:]
TIMEOUT_S = 1200

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK = re.compile(rf"^(setup|hold)_slack_ns (\w+) = ({NUMBER})$")
COUNT = re.compile(r"^(\w+) = (\d+)$")
ROUTED = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FINISHED = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


# reading the flow's reports

def parse_summary(text):
    """Slack of each check at each corner, and the electrical and antenna counts."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise FlowError("flow summary has no end line")
    slack = {"setup": {}, "hold": {}}
    counts = {}
    for line in lines[:-1]:
        match = SLACK.match(line)
        if match and match.group(2) in CORNERS:
            slack[match.group(1)][match.group(2)] = float(match.group(3))
            continue
        match = COUNT.match(line)
        if match and match.group(1) in COUNTS:
            counts[match.group(1)] = int(match.group(2))
            continue
        raise FlowError(f"unparsed summary line: {line!r}")
    for check in slack:
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the flow summary")
    return slack, counts


def worst_slack(by_corner):
    return min(by_corner.values())


def routed_violations(log_text):
    """The detailed router's last violation count, from a log that reached the end of routing."""
    counts = ROUTED.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if FINISHED not in log_text[log_text.rfind("Number of violations"):]:
        raise FlowError("the detailed router's log stops before routing completes")
    return int(counts[-1])


def drc_markers(report_text):
    """Markers in the detailed router's DRC report; each starts with 'violation type:'."""
    markers = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unparsed DRC report line: {line!r}")
    return markers


def parse_ports(text):
    """Port timing in ns: inputs by setup and hold, outputs by latest and earliest clk-to-out."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[-1] != "end":
        raise FlowError("port report has no end line")
    ports = {}
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 6 or fields[1] not in CORNERS:
            raise FlowError(f"unparsed port line: {line!r}")
        name, corner = fields[:2]
        wanted = (2, 3) if name in INPUTS else (4, 5) if name in OUTPUTS else None
        if wanted is None:
            raise FlowError(f"unknown port {name}")
        try:
            ports[name, corner] = tuple(float(fields[i]) for i in wanted)
        except ValueError:
            raise FlowError(f"unparsed port line: {line!r}")
    missing = [f"{name} at {corner}" for name in INPUTS + OUTPUTS for corner in CORNERS if (name, corner) not in ports]
    if missing:
        raise FlowError(f"no port timing for {', '.join(missing)}")
    return ports


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def figures(work):
    """Every printed figure of a finished flow run in work, by name."""
    slack, counts = parse_summary(read_text(work / "summary.txt"))
    routed = routed_violations(read_text(work / "route.log"))
    markers = drc_markers(read_text(work / "route_drc.rpt"))
    ports = parse_ports(read_text(work / "ports.txt"))

    # the log and the report count the same markers; the larger one is kept if they differ
    result = {
        "violations": max(routed, markers) + sum(counts.values()),
        "drc_markers": max(routed, markers),
        "antenna_violations": counts["antenna_violations"],
        "setup_slack_ns": worst_slack(slack["setup"]),
        "hold_slack_ns": worst_slack(slack["hold"]),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack["setup"][corner]
        result[f"hold_slack_{corner}_ns"] = slack["hold"][corner]
    for corner in CORNERS:
        for name in INPUTS:
            setup, hold = ports[name, corner]
            early, late = ("recovery", "removal") if name == "rst_n" else ("setup", "hold")
            result[f"{name}_{early}_{corner}_ns"] = setup
            result[f"{name}_{late}_{corner}_ns"] = hold
        result[f"ready_delay_{corner}_ns"] = ports["ready", corner][0]
        result[f"ready_min_delay_{corner}_ns"] = ports["ready", corner][1]
        result[f"control_delay_{corner}_ns"] = max(ports[name, corner][0] for name in CONTROLS)
        result[f"control_min_delay_{corner}_ns"] = min(ports[name, corner][1] for name in CONTROLS)
    return result


def run_flow(work):
    try:
        done = subprocess.run(["sh", str(RUN), str(work)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow timed out after {TIMEOUT_S} s")
    if done.returncode != 0:
        raise FlowError(f"the flow failed: {done.stderr.strip()[-2000:]}")


def main():
    # flow.py [WORK_DIR] runs the flow; flow.py --read WORK_DIR only reads a finished run
    arguments = sys.argv[1:]
    read_only = arguments[:1] == ["--read"]
    if read_only:
        arguments = arguments[1:]
        if not arguments:
            raise FlowError("--read needs the flow's work folder")
    work = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work = work.resolve()
    if not read_only:
        run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
