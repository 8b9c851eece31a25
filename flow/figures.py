import argparse
import math
import re
import sys
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTER_DONE = "Complete detail routing."


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def corner_slacks(text, name):
    """Worst setup and hold slack (ns) from one OpenSTA run."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise ReportError(f"{name}: OpenSTA reported an error")
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{name}: worst {kind} slack given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst {kind} slack reads '{value}'") from None
        # OpenSTA prints INF when no path reaches an endpoint
        if not math.isfinite(slack):
            raise ReportError(f"{name}: worst {kind} slack is {value}, nothing was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{name}: no worst {kind} slack")
    return found["max"], found["min"]


def router_violations(report, log):
    """Violations that the detailed router left, from its DRC report and checked against its log."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if count == 0 and report.strip():
        raise ReportError("router report has text but no violation entry")
    if ROUTER_DONE not in log:
        raise ReportError("router log does not reach the end of detailed routing")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("router log gives no count of violations")
    if int(counts[-1]) != count:
        raise ReportError(f"router report lists {count} violations, its log ends at {counts[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sta", nargs="+", required=True, help="one OpenSTA log for each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    args = parser.parse_args(argv)

    try:
        slacks = [corner_slacks(read(path), path) for path in args.sta]
        violations = router_violations(read(args.drc), read(args.route_log))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
