import re
import sys
from pathlib import Path

from .runlog import NUMBER, MeasurementError, read_text

RUN = Path("sky130hd/etaquad_seq/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


def read_report(path):
    return read_text(path, "report")


def last_count(path, text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise MeasurementError(f"{path}: no {what}")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise MeasurementError(f"{path}: {what} '{counts[-1]}' is not a count")
    return int(counts[-1])


def violations(route_log):
    """DRC violations left by the last pass of detailed routing, plus the nets that the antenna check after it
    flags (its pin count would list the same violations again)."""
    text = read_report(route_log)
    drc = last_count(route_log, text, r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$",
                     "violation count from detailed routing")
    antenna = last_count(route_log, text, r"\[INFO ANT-0002\] Found (\S+) net violations\.?$",
                         "antenna check after detailed routing")
    return drc + antenna


def group_slacks(path, title, body):
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    header = [i for i, line in enumerate(lines) if re.fullmatch(r"Group\s+Slack", line)]
    if len(header) != 1 or not re.fullmatch(r"-+", "".join(lines[header[0] + 1:header[0] + 2])):
        raise MeasurementError(f"{path}: section '{title}' holds no slack table")
    slacks = []
    for line in lines[header[0] + 2:]:
        match = re.fullmatch(rf"(.+?)\s+({NUMBER})", line)
        if not match:
            raise MeasurementError(f"{path}: section '{title}': '{line}' holds no slack")
        slacks.append(float(match[2]))
    if not slacks:
        raise MeasurementError(f"{path}: section '{title}' lists no path group")
    return slacks


def corner_slacks(report):
    """Worst of setup and hold slack at each corner, in ns."""
    text = read_report(report)
    sections = {}
    for block in re.split(r"^=+$", text, flags=re.MULTILINE)[1:]:
        title, _, body = block.strip("\n").partition("\n")
        sections[title.strip()] = body

    worst = {}
    for corner in CORNERS:
        slacks = []
        for check in CHECKS:
            title = f"{corner} {check}"
            if title not in sections:
                raise MeasurementError(f"{report}: no section '{title}'")
            slacks += group_slacks(report, title, sections[title])
        worst[corner] = min(slacks)
    return worst


def figures(work):
    work = Path(work)
    slacks = corner_slacks(work / "reports" / RUN / "6_corner_slack.rpt")
    return {
        "violations": violations(work / "logs" / RUN / "5_2_route.log"),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
    }


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m etaquad.flow WORK_HOME")
    try:
        results = figures(argv[0])
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    print(f"violations = {results['violations']}")
    print(f"slack_slow_ns = {results['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {results['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
