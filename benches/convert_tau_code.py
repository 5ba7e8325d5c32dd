#!/usr/bin/env python3
"""Regeneration time constant of the converter at one trim code, from the convert bench's tau run."""

import os
import sys
from pathlib import Path

import convert

CODE = 8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    common = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": convert.ROOT}

    taus, seconds = convert.characterise(folder, common, (CODE,), vref)
    convert.figure(f"tau_code{CODE}_us", taus[CODE] * 1e6)
    convert.figure("cpu_tau_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: convert_tau_code: {error}", file=sys.stderr)
        sys.exit(1)
