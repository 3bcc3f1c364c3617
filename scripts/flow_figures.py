#!/usr/bin/env python3
"""Flow figures of the routed logic"""

import argparse
import re
import sys

SETUP_CORNERS = ("ss_n40C_1v60",)
HOLD_CORNERS = ("ff_n40C_1v95", "ff_100C_1v95")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def section(text, name, path):
    match = re.search(rf"^begin {name}\n(.*?)^end {name}$", text, re.M | re.S)
    if not match:
        raise ReportError(f"{path}: no {name} section")
    return match.group(1)


def worst_slack(text, path, corners, side):
    """Worst slack in ns of one side (max or min) from a corner's report of flow/timing.tcl."""
    found = re.findall(r"^corner (\S+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: no corner line, or more than one")
    if found[0] not in corners:
        raise ReportError(f"{path}: corner {found[0]}, expected one of {', '.join(corners)}")

    # Refuse timing with a constraint hole
    timer = re.findall(r"^\[(?:WARNING|ERROR) STA-\d+\].*$", text, re.M)
    if timer:
        raise ReportError(f"{path}: the timer warned:\n" + "\n".join(timer))
    warnings = section(text, "check_setup", path).strip()
    if warnings:
        raise ReportError(f"{path}: check_setup is not clean:\n{warnings}")

    worst = section(text, "worst", path)
    values = re.findall(rf"^worst slack {side} ({NUMBER})$", worst, re.M)
    if len(values) != 1:
        raise ReportError(f"{path}: no single numeric 'worst slack {side}' line")
    return float(values[0])


def route_violations(text, path):
    """Violations left by the last iteration of the detailed router."""
    counts = list(re.finditer(r"Number of violations = (\d+)\.", text))
    if not counts:
        raise ReportError(f"{path}: no violation count")
    done = text.rfind("Complete detail routing.")
    if done < counts[-1].end():
        raise ReportError(f"{path}: detailed routing did not complete after its last count")
    return int(counts[-1].group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", required=True, help="timing report at the slow corner")
    parser.add_argument("--hold", required=True, help="timing report at the fast corner")
    parser.add_argument("--route", required=True, help="log of the detailed route step")
    args = parser.parse_args(argv)

    try:
        texts = {}
        for path in (args.setup, args.hold, args.route):
            with open(path, encoding="utf-8", errors="replace") as handle:
                texts[path] = handle.read()
        setup = worst_slack(texts[args.setup], args.setup, SETUP_CORNERS, "max")
        hold = worst_slack(texts[args.hold], args.hold, HOLD_CORNERS, "min")
        violations = route_violations(texts[args.route], args.route)
    except (OSError, ReportError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
