#!/usr/bin/env python3
"""Gain decision, code error and row power of one column run, from what benches/column.sp prints."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from codeword import code_from_voltages, expected_code  # noqa: E402
from flow_reports import POWER_CORNER, STAGE, ReportError, read, total_power_uw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

THRESHOLD = 0.035  # V, VCM - VCMD
# The deck prints only the samples that lie inside its run: a 1x row stops before the last ones.
NEEDED = ["reset_level", "dcds_set", "vddd_level", "valid_end", "gain_end"] + [f"bit{i}" for i in range(13)]
SAMPLES = [f"sample{k}" for k in range(16)]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def levels(text):
    """{name: value} of the measures that the column deck prints; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in NEEDED + SAMPLES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
        if match[1] in found and found[match[1]] != value:
            raise ValueError(f"{match[1]} printed twice, as {found[match[1]]} and {value}")
        found[match[1]] = value
    if missing := [name for name in NEEDED if name not in found]:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return found


def logic(volt, vddd, name):
    if volt < 0.3 * vddd:
        return 0
    if volt > 0.7 * vddd:
        return 1
    raise ValueError(f"{name} at {volt} V is not a logic level at {vddd} V")


def figures(found):
    """gain_ok, code error in LSB, code, ideal code and CDS difference from one run's levels."""
    vddd = found["vddd_level"]
    if not logic(found["valid_end"], vddd, "VALID"):
        raise ValueError("VALID is low at the end of the row: the conversion did not finish")
    gain = 16 if logic(found["gain_end"], vddd, "GAIN16") else 1
    # COL at the end of each phase A that the row integrated
    if missing := [name for name in SAMPLES[:gain] if name not in found]:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    signal = sum(found[f"sample{k}"] for k in range(gain)) / gain
    measured = found["reset_level"] - signal
    code = code_from_voltages([found[f"bit{i}"] for i in range(12, -1, -1)], vddd)
    ideal = expected_code(measured, gain)
    wanted = 16 if found["dcds_set"] < THRESHOLD else 1
    return {"gain_ok": int(gain == wanted), "code_error_lsb": abs(code - ideal), "code": code,
            "ideal_code": ideal, "gain": gain, "cds_mv": 1000 * measured}


# POWER
SUPPLIES = ("analog_uw", "phase_logic_uw")


def supplies(text):
    """{analog_uw, phase_logic_uw} averaged by the deck from START to VALID; missing or garbled raises."""
    found = {}
    for name in SUPPLIES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise ReportError(f"the column run printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ReportError(f"{name} is not a number: {values[0]!r}") from None
        if not found[name] > 0:
            raise ReportError(f"{name} is {found[name]}, not a positive power")
    return found


def power(run_log, power_report):
    """Analog supply, the phase generator's 1.2 V supply and the sequencer's total from the flow, in uW."""
    parts = supplies(run_log)
    parts["sequencer_uw"] = total_power_uw(power_report)
    parts["total_uw"] = sum(parts.values())
    return parts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report = ROOT / "build" / "flow" / "reports" / STAGE / f"7_corner_{POWER_CORNER}.rpt"
    try:
        text = read(folder / "run.log")
        found = figures(levels(text)) | power(text, read(report))
    except (ValueError, ReportError) as error:
        sys.exit(f"column: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
