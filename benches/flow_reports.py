import re
import sys
from pathlib import Path

TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
STAGE = Path("ihp-sg13g2/misca_seq/base")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def single(text, prefix, pattern, source):
    """The one number on the line that starts with prefix; any other shape of that line fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise ReportError(f"{source}: no '{prefix}' line")
    if len(lines) > 1:
        raise ReportError(f"{source}: {len(lines)} '{prefix}' lines")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise ReportError(f"{source}: unparsed line '{lines[0]}'")
    return float(match.group(1))


def last(text, prefix, pattern, source):
    """The number on the last line that starts with prefix, each such line parsed."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix):
            continue
        match = re.fullmatch(pattern, line)
        if not match:
            raise ReportError(f"{source}: unparsed line '{line}'")
        values.append(int(match.group(1)))
    if not values:
        raise ReportError(f"{source}: no '{prefix}' line")
    return values[-1]


# ROUTING
def route_violations(route_log, drc_report, source="5_2_route.log"):
    drc = last(route_log, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", source)
    antenna = last(route_log, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.", source)
    markers = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if markers != drc:
        raise ReportError(f"{source} ends with {drc} violations but the DRC report lists {markers}")
    return drc + antenna


# TIMING
def corner_slack(text, source="corner report"):
    setup = single(text, "worst slack max", rf"worst slack max ({NUMBER})", source)
    hold = single(text, "worst slack min", rf"worst slack min ({NUMBER})", source)
    return setup, hold


def worst_slack(corners):
    if not corners:
        raise ReportError("no corner timed")
    setup = min(slack[0] for slack in corners.values())
    hold = min(slack[1] for slack in corners.values())
    return setup, hold


# POWER
def total_power_uw(text, source="power report"):
    unannotated = single(text, "unannotated", r"unannotated\s+(\d+)", source)
    if unannotated:
        raise ReportError(f"{source}: {int(unannotated)} pins have no activity from the VCD")
    watts = single(text, "Total", rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%", source)
    return watts * 1e6


def figures(work):
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    result = {"route_violations": route_violations(read(logs / "5_2_route.log"),
                                                   read(reports / "5_route_drc.rpt"))}

    corners = {}
    for corner in TIMED_CORNERS:
        name = f"7_corner_{corner}.rpt"
        corners[corner] = corner_slack(read(reports / name), name)
        result[f"setup_slack_{corner}_ns"], result[f"hold_slack_{corner}_ns"] = corners[corner]
    result["setup_slack_ns"], result["hold_slack_ns"] = worst_slack(corners)

    name = f"7_corner_{POWER_CORNER}.rpt"
    result["logic_uw"] = total_power_uw(read(reports / name), name)
    return result


def main(argv):
    work = argv[1] if len(argv) > 1 else "build/flow"
    try:
        result = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
