#!/usr/bin/env python3
"""Column power of a 16x row: the transistor supplies plus the sequencer's share from the flow."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from flow_reports import POWER_CORNER, STAGE, ReportError, read, total_power_uw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NEEDED = ("analog_uw", "phase_logic_uw")


def supplies(text):
    """{analog_uw, phase_logic_uw} that the power deck printed; a missing or garbled one raises."""
    found = {}
    for name in NEEDED:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise ReportError(f"the power run printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ReportError(f"{name} is not a number: {values[0]!r}") from None
        if not found[name] > 0:
            raise ReportError(f"{name} is {found[name]}, not a positive power")
    return found


def total(run_log, power_report):
    """Analog supply, the phase generator's 1.2 V supply and the sequencer's total, in uW."""
    parts = supplies(run_log)
    parts["sequencer_uw"] = total_power_uw(power_report)
    parts["total_uw"] = sum(parts.values())
    return parts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report = ROOT / "build" / "flow" / "reports" / STAGE / f"7_corner_{POWER_CORNER}.rpt"
    try:
        parts = total(read(folder / "run.log"), read(report))
    except ReportError as error:
        sys.exit(f"power: {error}")
    for name, value in parts.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
