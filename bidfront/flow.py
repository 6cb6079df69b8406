# ==============================================================================
# flow.py  worst slack and route violations of the routed engine
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

REPORTS   = "build/flow/reports/ihp-sg13g2/calibration_engine/base"
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
SLACK     = "6_final_slack.rpt"
DRC       = "6_final_drc.rpt"
ANTENNAS  = "6_final_antennas.rpt"

SECTION   = re.compile(r"^==== (\S+) (\S+)\s*$")
SLACK_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type: \S")
DETAIL    = re.compile(r"^\s+(srcs|bbox|comment)\b")
ANTENNA   = re.compile(r"^antenna_violations (\d+)\s*$")


class FlowError(RuntimeError):
    """A flow report that is missing or cannot be read."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


# ==============================================================================
# Reports
# ==============================================================================

def slacks(path):
    """{(corner, check): worst slack in ns} from the final slack report."""
    found, current = {}, None
    for line in _text(path).splitlines():
        section = SECTION.match(line)
        if section:
            current = section.groups()
            if current[0] not in CORNERS or current[1] not in CHECKS:
                raise FlowError(f"{path}: unknown section '{line.strip()}'")
            if current in found:
                raise FlowError(f"{path}: section '{line.strip()}' appears twice")
            found[current] = []
        elif "slack (" in line:
            row = SLACK_ROW.match(line)
            if row is None or current is None:
                raise FlowError(f"{path}: unreadable slack line '{line.strip()}'")
            found[current].append(float(row.group(1)))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if not found.get((corner, check))]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return {key: min(values) for key, values in found.items()}


def drc_violations(path):
    """Number of violations in a check_drc report; an empty report has none."""
    count = 0
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif count == 0 or not DETAIL.match(line):
            raise FlowError(f"{path}: unreadable line '{line.strip()}'")
    return count


def antenna_violations(path):
    """Violating nets that check_antennas counted."""
    rows = [ANTENNA.match(line) for line in _text(path).splitlines() if line.strip()]
    if len(rows) != 1 or rows[0] is None:
        raise FlowError(f"{path}: expected one 'antenna_violations N' line")
    return int(rows[0].group(1))


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.flow")
    parser.add_argument("--reports", default=REPORTS, help="the flow's report folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.reports)
    try:
        worst = slacks(folder / SLACK)
        drc = drc_violations(folder / DRC)
        antennas = antenna_violations(folder / ANTENNAS)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"worst_slack_ns = {min(worst.values()):.4f}")
    print(f"route_violations = {drc + antennas}")
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {worst[corner, 'setup']:.4f} ns, "
              f"hold slack {worst[corner, 'hold']:.4f} ns")
    print(f"final design: {drc} DRC violations, {antennas} antenna violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
