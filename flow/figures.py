#!/usr/bin/env python3
"""Route, timing and clock skew figures of channel_logic from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "channel_logic" / "base"

# The metrics give the worst slack over both corners, and the final report
# names the corner of each path group's worst path. The worst setup path must
# be at slow and the worst hold path at fast, so that each metric is exactly
# that corner's figure.
CORNER_OF = {"max": "slow", "min": "fast"}


class ReportError(Exception):
    pass


def read_metric(path, key):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ReportError(f"cannot read {path}: {err}")
    if key not in metrics or not isinstance(metrics[key], (int, float)):
        raise ReportError(f"no {key} in {path}")
    return metrics[key]


def worst_path(report, delay):
    """Slack and corner of the worst path in the report_checks -path_delay section."""
    if not report.is_file():
        raise ReportError(f"missing report {report}")
    text = report.read_text()
    heading = f"finish report_checks -path_delay {delay}\n"
    start = text.find(heading)
    if start < 0:
        raise ReportError(f"no report_checks -path_delay {delay} in {report}")
    section = text[start + len(heading):].split("=" * 20, 1)[0]

    paths = []
    for block in section.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not corner or not slack:
            raise ReportError(f"a {delay} path in {report} has no corner or slack")
        paths.append((float(slack.group(1)), corner.group(1)))
    if not paths:
        raise ReportError(f"no {delay} paths in {report}")
    return min(paths)


def skews(report):
    """CLKQ arrival minus CLKI arrival at each corner, the larger of the rising and falling edges."""
    if not report.is_file():
        raise ReportError(f"missing report {report}")
    arrivals = {}
    for line in report.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 5 or words[0] not in ("path", "arrival"):
            raise ReportError(f"unread line in {report}: {line!r}")
        kind, corner, edge, port = words[:4]
        if kind == "path":
            # The path is the flip-flop's output and the port, with nothing between them
            if len(words) != 6 or words[5] != port:
                raise ReportError(f"the {edge} path to {port} at {corner} is not a flip-flop "
                                  f"straight into the port: {' '.join(words[4:])}")
        else:
            try:
                arrivals[corner, edge, port] = float(words[4])
            except ValueError:
                raise ReportError(f"arrival {words[4]!r} in {report} is not a number") from None
    lines = []
    for corner in ("slow", "fast"):
        differences = []
        for edge in ("rise", "fall"):
            if (corner, edge, "clki") not in arrivals or (corner, edge, "clkq") not in arrivals:
                raise ReportError(f"no {edge} arrival of CLKI and CLKQ at {corner} in {report}")
            differences.append(arrivals[corner, edge, "clkq"] - arrivals[corner, edge, "clki"])
        skew = max(differences, key=abs)
        lines.append(f"clk_skew_{corner}_ps = {1000 * skew:.1f}")
    return lines


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE

    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    lines = [f"route_violations = {int(violations)}"]

    for delay, name in (("max", "setup"), ("min", "hold")):
        slack = read_metric(logs / "6_report.json", f"finish__timing__{name}__ws")
        path_slack, corner = worst_path(reports / "6_finish.rpt", delay)
        if corner != CORNER_OF[delay]:
            raise ReportError(f"the worst {name} path is at {corner}, not {CORNER_OF[delay]}, "
                              f"so the report gives no {name} figure for {CORNER_OF[delay]}")
        # The report prints two decimals
        if abs(path_slack - slack) > 0.006:
            raise ReportError(f"worst {name} slack {slack} in the metrics disagrees "
                              f"with {path_slack} in 6_finish.rpt")
        lines.append(f"{name}_slack_ns = {slack:.4f}")

    lines += skews(reports / "6_skew.rpt")
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_HOME")
    try:
        lines = figures(Path(sys.argv[1]))
    except ReportError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
