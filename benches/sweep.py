#!/usr/bin/env python3
"""Table of the column sweep at tt: code, ideal code and error at each CDS difference, failures too."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from column_post import figures, levels  # noqa: E402

FOLDER = re.compile(r"^(\w+)_dcds_([0-9.eE+-]+)$")
STALL = re.compile(r"time ?step too small.*?(?:time\s*=\s*|at\s+)([0-9.eE+-]+)", re.IGNORECASE)


def stall_time(text):
    """The simulated time at which ngspice gave up, in us, or None."""
    match = STALL.search(text)
    if not match:
        return None
    try:
        return 1e6 * float(match[1])
    except ValueError:
        return None


def result(folder):
    """One row: CDS difference, and either the figures of its run or the reason it has none."""
    match = FOLDER.match(folder.name)
    if not match:
        raise ValueError(f"{folder.name} is not a run folder of the sweep")
    row = {"corner": match[1], "dcds": float(match[2])}
    log = folder / "run.log"
    if not log.is_file():
        row["failure"] = "no run.log"
        return row
    text = log.read_text(errors="replace")
    try:
        row.update(figures(levels(text)))
    except ValueError as error:
        stalled = stall_time(text)
        row["failure"] = f"stopped at {stalled:.2f} us, time step too small" if stalled else str(error)
    return row


def table(folders):
    """Rows sorted by CDS difference; an empty sweep raises."""
    rows = sorted((result(folder) for folder in folders), key=lambda row: row["dcds"])
    if not rows:
        raise ValueError("the sweep holds no run")
    return rows


def render(rows):
    lines = ["dcds (mV)  gain  code   ideal     error (LSB)  result"]
    for row in rows:
        if "failure" in row:
            lines.append(f"{1000 * row['dcds']:9.1f}  {'':4}  {'':5}  {'':8}  {'':11}  failed: {row['failure']}")
        else:
            verdict = "gain right" if row["gain_ok"] else "gain wrong"
            lines.append(f"{1000 * row['dcds']:9.1f}  {row['gain']:4d}  {row['code']:5d}  {row['ideal_code']:8.2f}"
                         f"  {row['code_error_lsb']:11.2f}  {verdict}")
    failed = sum("failure" in row or not row["gain_ok"] for row in rows)
    lines.append(f"{len(rows)} levels, {failed} failed or with the wrong gain")
    return "\n".join(lines)


def main():
    base = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sweep") / "spec" / "column"
    if not base.is_dir():
        sys.exit(f"sweep: no run folders under {base}")
    try:
        print(render(table(sorted(path for path in base.iterdir() if path.is_dir()))))
    except ValueError as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main()
