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
WHITE_BAND_HZ = (1e3, 2e4)
POLE_FIT_HZ = (1e2, 1e5)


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


def read_transconductance(path):
    """Frequency and complex Gm from wrdata of real(i) and imag(i) on one scale."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            frequency, real, imaginary = (float(field) for field in line.split()[:3])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 10:
        raise ValueError(f"{path}: no Gm sweep")
    frequency, gm = zip(*rows)
    return np.array(frequency), np.array(gm)


def mirror_model(frequency, gm0, load_hz, return_hz):
    """Gm of the symmetrical ota: half through the nMOS load and mirror, half also through the return mirror."""
    s = 1j * frequency
    return gm0 / (1 + s / load_hz) * (1 + 1 / (1 + s / return_hz)) / 2


def mirror_poles(frequency, gm):
    """nMOS load and pMOS return mirror poles (Hz), fitted to the ota's Gm over POLE_FIT_HZ."""
    from scipy.optimize import least_squares

    band = (frequency >= POLE_FIT_HZ[0]) & (frequency <= POLE_FIT_HZ[1])
    if band.sum() < 10:
        raise ValueError("the Gm sweep does not cover the pole fit band")
    frequency, gm = frequency[band], gm[band]
    gm0 = abs(gm[0])

    def misfit(log_poles):
        error = mirror_model(frequency, gm0, *np.exp(log_poles)) / gm - 1
        return np.concatenate([error.real, error.imag])

    fit = least_squares(misfit, np.log([1e5, 3e4]))
    if not fit.success:
        raise ValueError(f"the mirror pole fit failed: {fit.message}")
    load_hz, return_hz = np.exp(fit.x)
    worst = float(np.max(np.abs(mirror_model(frequency, gm0, load_hz, return_hz) / gm - 1)))
    if worst > 0.05:
        raise ValueError(f"the two-pole model misses the Gm sweep by {worst:.1%}")
    return float(load_hz), float(return_hz)


def budget(xi, kelvin, cm_uv, aux_ratio):
    """Input-referred terms (uV); aux_ratio is gm_aux / Gm at the code of the noise run."""
    kt = BOLTZMANN * kelvin
    terms = {
        "vn_sampling_uv": math.sqrt(kt / C_SAMPLE) * 1e6,
        "vn_regeneration_uv": math.sqrt(xi * kt / C_SAMPLE) * 1e6,
        "vn_autozero_uv": math.sqrt(xi * kt * aux_ratio / C_AUTOZERO) * 1e6,
        "vn_cm_uv": cm_uv,
    }
    terms["vn_uv"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    log = (folder / "run.log").read_text()
    gm = read_figure(log, "gm_s")
    gm_aux = read_figure(log, "gm_aux_s")
    cm_uv = read_figure(log, "cm_noise_uv")
    frequency, density = read_spectrum(folder / "ota_noise.txt")
    xi = excess_factor(frequency, density, gm, kelvin)
    load_hz, return_hz = mirror_poles(*read_transconductance(folder / "ota_gm.txt"))
    print(f"xi = {xi:.4g}")
    print(f"gm_ratio = {gm / gm_aux:.4g}")
    print(f"load_pole_khz = {load_hz / 1e3:.4g}")
    print(f"return_pole_khz = {return_hz / 1e3:.4g}")
    for name, value in budget(xi, kelvin, cm_uv, gm_aux / gm).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: noise budget: {error}", file=sys.stderr)
        sys.exit(1)
