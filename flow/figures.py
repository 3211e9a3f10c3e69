"""Flow figures of bgr_ctrl from the reports of one run of flow/run.sh."""

import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def fail(message):
    print(f"flow figures: {message}", file=sys.stderr)
    sys.exit(2)


def worst_slack(report):
    if not report.is_file():
        fail(f"{report} is missing")
    slacks = []
    for line in report.read_text().splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            fail(f"{report}: unparsed slack line '{line.strip()}'")
        slacks.append(float(match.group(1)))
    if not slacks:
        fail(f"{report} holds no slack line")
    worst = min(slacks)
    if not math.isfinite(worst) or abs(worst) > 1e6:
        fail(f"{report} gives slack {worst}, so nothing was timed")
    return worst


def route_violations(log, drc_report):
    if not log.is_file():
        fail(f"{log} is missing")
    counts = [int(match.group(1)) for match in DRT_COUNT.finditer(log.read_text())]
    if not counts:
        fail(f"{log} has no violation count of the detailed router")
    if not drc_report.is_file():
        fail(f"{drc_report} is missing")
    # the router's report lists each violation left after its last iteration
    listed = drc_report.read_text().count("violation type:")
    if listed != counts[-1]:
        fail(f"{drc_report} lists {listed} violations, the log {counts[-1]}")
    return counts[-1]


def main():
    if len(sys.argv) != 3:
        fail("usage: figures.py REPORTS_DIR LOG_DIR")
    reports, logs = Path(sys.argv[1]), Path(sys.argv[2])

    slacks = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            slacks[corner, check] = worst_slack(reports / f"timing_{corner}_{check}.rpt")
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")

    for (corner, check), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {min(slacks['slow', 'setup'], slacks['fast', 'setup']):.4f}")
    print(f"hold_slack_ns = {min(slacks['slow', 'hold'], slacks['fast', 'hold']):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
