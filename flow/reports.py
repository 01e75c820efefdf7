"""Route violations and worst slacks of the routed decimator from the flow's reports."""
import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
CLOCK = "clk"

# One endpoint of `report_checks -format end`: name, required, actual, slack, verdict
ROW = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)\s+"
                 r"(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)$")
HEADER = re.compile(r"^(?P<kind>\w+/\w+) group (?P<group>\S+)$")


class ReportError(Exception):
    """A report that is missing, empty or not as OpenSTA writes it."""


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def worst_slack(text, check, clock=CLOCK, digits=3):
    """Least slack over every endpoint row of one check's report, in ns; every row is checked."""
    kind = CHECKS[check]
    worst = None
    groups = {}
    group = None
    tolerance = 1.5 * 10 ** -digits
    # Follow each group header to its endpoint rows
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        header = HEADER.match(line)
        if header:
            if header["kind"] != kind:
                raise ReportError(f"line {number}: a {header['kind']} section in the {check} report")
            group = header["group"]
            groups.setdefault(group, 0)
            continue
        row = ROW.match(line)
        if not row:
            if re.search(r"\((MET|VIOLATED)\)", line):
                raise ReportError(f"line {number}: unreadable endpoint row: {line}")
            continue
        if group is None:
            raise ReportError(f"line {number}: endpoint row before any group header")
        required, actual, slack = (float(row[name]) for name in ("required", "actual", "slack"))
        # Check each row's arithmetic and verdict, which catch a swapped column or check type
        expected = required - actual if check == "setup" else actual - required
        if not math.isclose(slack, expected, abs_tol=tolerance):
            raise ReportError(f"line {number}: slack {slack} is not the {check} slack {expected:.4f}")
        if (slack < 0) != (row["verdict"] == "VIOLATED"):
            raise ReportError(f"line {number}: slack {slack} marked {row['verdict']}")
        groups[group] += 1
        worst = slack if worst is None else min(worst, slack)
    # Demand the clock's own group and rows in every group
    if clock not in groups:
        raise ReportError(f"no {kind} section for clock {clock}")
    empty = [name for name, count in groups.items() if count == 0]
    if empty:
        raise ReportError(f"{kind} section with no endpoint: {', '.join(empty)}")
    return worst


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing; the metric and the marker file must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route metrics hold no violation count: {count!r}")
    # Count the marker file's violations against the metric
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if markers != count:
        raise ReportError(f"route metrics count {count} violations, the marker file {markers}")
    return count


def figures(reports_dir, logs_dir):
    """Every figure the flow bench prints, or ReportError."""
    values = {"route_violations": route_violations(read(os.path.join(logs_dir, "5_2_route.json")),
                                                   read(os.path.join(reports_dir, "5_route_drc.rpt")))}
    for corner in CORNERS:
        for check in CHECKS:
            text = read(os.path.join(reports_dir, f"flow_{corner}_{check}.rpt"))
            values[f"{check}_slack_{corner}_ns"] = worst_slack(text, check)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports_dir")
    parser.add_argument("logs_dir")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports_dir, args.logs_dir)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    # Print only once every figure is read
    for name in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {values[name]:g}" if name == "route_violations" else f"{name} = {values[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
