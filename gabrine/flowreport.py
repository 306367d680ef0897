"""Figures of the encoder's flow, read from the log of flow/report.tcl.

    python3 -m gabrine.flowreport REPORT.log NETLIST.v
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def figures(text):
    slack = {}
    for name, setup, hold in re.findall(rf"^corner (\S+) setup (\S+) hold (\S+)$", text, re.M):
        if name in slack:
            raise ReportError(f"corner {name} is reported twice")
        if not re.fullmatch(NUMBER, setup) or not re.fullmatch(NUMBER, hold):
            raise ReportError(f"corner {name} has an unreadable slack: setup {setup}, hold {hold}")
        slack[name] = (float(setup), float(hold))
    if sorted(slack) != sorted(CORNERS):
        raise ReportError(f"slack of corners {sorted(slack)}, not of {' and '.join(CORNERS)}")
    counts = {}
    for key in ("routing_drc", "antenna_nets"):
        found = re.findall(rf"^{key} (\S+)$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ReportError(f"no single count {key} in the report")
        counts[key] = int(found[0])
    return {
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
        "violations": counts["routing_drc"] + counts["antenna_nets"],
    }, slack


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gabrine.flowreport REPORT.log NETLIST.v", file=sys.stderr)
        return 2
    try:
        netlist = Path(argv[1])
        if not netlist.is_file() or netlist.stat().st_size == 0:
            raise ReportError(f"no routed netlist at {netlist}")
        result, slack = figures(Path(argv[0]).read_text())
    except (OSError, ReportError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name in CORNERS:
        print(f"{name}: setup {slack[name][0]:.3f} ns, hold {slack[name][1]:.3f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
