# ============================================================================
# bist_flow.py : slack and violations of the routed March C- controller
# ============================================================================

import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
DRT_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(ValueError):
    pass


def timing(text):
    """Worst setup and hold slack over both corners, and the antenna count, from the report script's log."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise FlowError(f"{name} printed twice")
        figures[name] = float(value)
    wanted = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS] + ["antenna_violations"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    if not figures["antenna_violations"].is_integer() or figures["antenna_violations"] < 0:
        raise FlowError(f"antenna count {figures['antenna_violations']} is not a count")
    return {
        "setup_slack_ns": min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns":  min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS),
        "antenna_violations": int(figures["antenna_violations"]),
    }


def route_violations(text):
    """Violations in the detailed router's DRC report, which is empty when the routing is clean."""
    return len(DRT_VIOLATION.findall(text))


def drc_count(text):
    """The count that the flow's KLayout DRC step writes, one number."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"KLayout DRC count reads {text.strip()!r}, not a number")
    return int(words[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's flow")
    parser.add_argument("timing_log")
    parser.add_argument("route_drc")
    parser.add_argument("klayout_count")
    options = parser.parse_args(argv)

    try:
        figures = timing(pathlib.Path(options.timing_log).read_text())
        routed = route_violations(pathlib.Path(options.route_drc).read_text())
        drawn = drc_count(pathlib.Path(options.klayout_count).read_text())
    except (FlowError, OSError) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1

    print(f"router DRC {routed}, antenna {figures['antenna_violations']}, KLayout DRC {drawn}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {routed + figures['antenna_violations'] + drawn}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
