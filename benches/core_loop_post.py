#!/usr/bin/env python3
"""OTA loop bench: the worst open-loop gain and phase margin over the integrator's configurations."""

import math
import os
import re
import sys
from pathlib import Path

# benches/core_loop.sp prints one gain and one phase margin for each of these
CONFIGURATIONS = ("azr", "azc", "dec", "inta", "intb", "amp", "samp", "hold")


class LoopLogError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = number'; missing, repeated or not a finite number raises."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise LoopLogError(f"the loop run printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise LoopLogError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise LoopLogError(f"{name} is {value}")
    return value


def worst(text):
    """{gain_db, phase_margin_deg}: the lowest of each over every configuration."""
    gains = [figure(text, f"gain_db_{name}") for name in CONFIGURATIONS]
    margins = [figure(text, f"pm_deg_{name}") for name in CONFIGURATIONS]
    return {"gain_db": min(gains), "phase_margin_deg": min(margins)}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = worst(log.read_text())
    except (OSError, LoopLogError) as error:
        sys.exit(f"core_loop: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
