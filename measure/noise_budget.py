"""Input-referred noise budget of the converter, estimated from the ota's .noise and kT/C."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
C_SAMPLE = 5e-12
C_AUTOZERO = 1.5e-12
AUX_RATIO = 0.1
WHITE_BAND_HZ = (1e3, 2e4)


def read_spectrum(path):
    """Frequency and output current noise density (A/rtHz) from ngspice's wrdata."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: no noise spectrum")
    return np.array(rows).T


def read_figure(log_text, name):
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", log_text)
    if not found:
        raise ValueError(f"the run log has no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def excess_factor(frequency, density, gm, kelvin):
    """xi: output current noise in the white band, in units of 4kT Gm."""
    band = (frequency >= WHITE_BAND_HZ[0]) & (frequency <= WHITE_BAND_HZ[1])
    if band.sum() < 2:
        raise ValueError("the spectrum does not cover the white band")
    if gm <= 0:
        raise ValueError("gm must be positive")
    return float(np.mean(density[band] ** 2)) / (4 * BOLTZMANN * kelvin * gm)


def budget(xi, kelvin, cm_uv):
    kt = BOLTZMANN * kelvin
    terms = {
        "vn_sampling_uv": math.sqrt(kt / C_SAMPLE) * 1e6,
        "vn_regeneration_uv": math.sqrt(xi * kt / C_SAMPLE) * 1e6,
        "vn_autozero_uv": math.sqrt(xi * kt * AUX_RATIO / C_AUTOZERO) * 1e6,
        "vn_cm_uv": cm_uv,
    }
    terms["vn_uv"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    log = (folder / "run.log").read_text()
    gm = read_figure(log, "gm_s")
    cm_uv = read_figure(log, "cm_noise_uv")
    frequency, density = read_spectrum(folder / "ota_noise.txt")
    xi = excess_factor(frequency, density, gm, kelvin)
    print(f"xi = {xi:.4g}")
    for name, value in budget(xi, kelvin, cm_uv).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: noise budget: {error}", file=sys.stderr)
        sys.exit(1)
