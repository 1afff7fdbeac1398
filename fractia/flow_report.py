"""Figures of the control's place-and-route run: violations and worst slack."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^corner (\w+) (setup|hold)_slack_ns (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def route_violations(route_json):
    """Violations left by the detailed router."""
    metrics = json.loads(Path(route_json).read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{route_json} has no {key}")
    return int(metrics[key])


def corner_slacks(timing_log):
    """Setup and hold slack that the timing script printed for one corner."""
    found = {}
    for line in Path(timing_log).read_text().splitlines():
        match = SLACK.match(line.strip())
        if match:
            found[(match.group(1), match.group(2))] = float(match.group(3))
    return found


def report(log_dir):
    log_dir = Path(log_dir)
    figures = {"route_violations": route_violations(log_dir / "5_2_route.json")}
    worst = {"setup": None, "hold": None}
    for corner in CORNERS:
        slacks = corner_slacks(log_dir / f"timing_{corner}.log")
        for kind in worst:
            if (corner, kind) not in slacks:
                raise ValueError(f"timing_{corner}.log has no {kind} slack for corner {corner}")
            value = slacks[(corner, kind)]
            figures[f"{corner}_{kind}_slack_ns"] = value
            if worst[kind] is None or value < worst[kind]:
                worst[kind] = value
    figures["setup_slack_ns"] = worst["setup"]
    figures["hold_slack_ns"] = worst["hold"]
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fractia.flow_report LOG_DIR", file=sys.stderr)
        return 2
    try:
        figures = report(argv[0])
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"fractia.flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
