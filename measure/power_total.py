"""Converter power: the analog frame from ngspice plus the controller from OpenSTA."""

import os
import re
import sys
from pathlib import Path

CONTROLLER_REPORT = Path("build/rtl/controller_power.log")


def figure(text, name, where):
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"{where} has no {name}")
    value = float(found[-1])
    if not value >= 0:
        raise ValueError(f"{name} = {found[-1]} in {where} is not a power")
    return value


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    supply = figure(log.read_text(), "supply_uw", log)
    reference = figure(log.read_text(), "reference_uw", log)
    controller = figure(CONTROLLER_REPORT.read_text(), "controller_uw", CONTROLLER_REPORT)
    print(f"controller_uw = {controller:.4g}")
    print(f"power_uw = {supply + reference + controller:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: power: {error}", file=sys.stderr)
        sys.exit(1)
