"""Converter power: the analog frame from ngspice plus the controller from OpenSTA."""

import os
import re
import sys
from pathlib import Path

CONTROLLER_REPORT = Path("build/rtl/controller_power.log")
# the ladder alone draws about 1 uW from vref and the bias over 0.2 uW from vdd
LEAST_UW = 0.1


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
    if supply < LEAST_UW or reference < LEAST_UW:
        raise ValueError(f"supply {supply} uW and reference {reference} uW: a converter that draws nothing did not run")
    print(f"controller_uw = {controller:.4g}")
    print(f"power_uw = {supply + reference + controller:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: power: {error}", file=sys.stderr)
        sys.exit(1)
