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
POLE_FIT_HZ = (1e2, 1e5)

# frame timing of the controller (slots of 2.5 us): az closed from 16.5 to 60 T, growth from 64.5 T
TAU = 40e-6
FRAME = 400e-6
AUTOZERO = 108.75e-6
HOLD = 11.25e-6
WINDOW_POINTS_PER_DECADE = 10000
WINDOW_COVERAGE = 0.99
SPLIT_TOLERANCE = 1e-3

# device groups by instance path, the ota's own instances under xdut
GROUPS = {
    "main_pair": [r"xdut\.xp[pn][b0-3]\d+"],
    "aux_pair": [r"xdut\.xpa[b0-3][pn]\d+"],
    "load_n": [r"xdut\.xn[lr]d\d+"],
    "mirror_n": [r"xdut\.xn[lr]m\d+"],
    "cascode_n": [r"xdut\.xnc[lr]"],
    "mirror_p": [r"xdut\.xpm[do]\d+"],
    "cascode_p": [r"xdut\.xpc[do]"],
    "tail": [r"xdut\.xqt[ma]\d+"],
    "steering": [r"xdut\.xib\d[pn]", r"xdut\.xs[pn]\d[ld]", r"xdut\.xsa\d[pn][ld]", r"xdut\.xndp\d+"],
    "cascode_bias": [r"xdut\.xqcn\d+", r"xdut\.xnrp\d+", r"xdut\.xnsp\d+", r"xdut\.xprp\d+"],
    "bias": [r"xbias\.\w+"],
    "rest": [r"xaux\.\w+", r"xladder\.\w+", r"rload"],
}


def read_raw(path):
    """Vectors of a real binary rawfile from ngspice's write, by name."""
    content = Path(path).read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary rawfile")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[number + 1:]:
                parts = entry.split()
                if len(parts) < 2 or parts[0] != str(len(names)):
                    raise ValueError(f"{path}: unreadable variable line {entry!r}")
                names.append(parts[1])
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data where a noise plot is real")
    if count != len(names) or points < 3:
        raise ValueError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    values = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path}: {values.size} values where {count} x {points} are due")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not numbers")
    table = values.reshape(points, count).T
    return dict(zip(names, table))


def read_figure(log_text, name):
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", log_text)
    if not found:
        raise ValueError(f"the run log has no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def device_noise(vectors):
    """Output noise power density of each device and the flicker part of each, from .noise's vectors.

    A vector is a generator of a device when its name less the last '.' or '_' field is the
    device's own vector, since ngspice joins the two with either.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ValueError("the noise plot lacks frequency or onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    total = {}
    flicker = {}
    for name in names:
        cut = max(name.rfind("."), name.rfind("_"))
        owner, generator = name[:cut], name[cut + 1:]
        if owner in vectors and owner != "onoise":
            if generator == "1overf":
                flicker[owner] = vectors[name] ** 2
        else:
            total[name] = vectors[name] ** 2
    if not total:
        raise ValueError("the noise plot has no device contributions")
    return total, flicker


def instance_path(name):
    """Instance path of a device vector: onoise.m.xdut.xppb0.msky130_fd_pr__pfet_01v8_lvt gives xdut.xppb0..."""
    path = re.sub(r"^onoise[._]", "", name).split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    return ".".join(path)


def group_of(name):
    path = instance_path(name)
    found = [group for group, patterns in GROUPS.items()
             if any(re.match(pattern + r"(\.|$)", path) for pattern in patterns)]
    if len(found) != 1:
        raise ValueError(f"device {path} falls in {len(found)} groups")
    return found[0]


def growth_window(frequency, tau, tau_autozero):
    """Power weight of the growth less the stored auto-zero sample, normalised to unit area."""
    omega = 2j * np.pi * frequency
    growth = 1 / (1 + omega * tau)
    keep = math.exp(-AUTOZERO / tau_autozero)
    phase = (1 - np.exp(-(1 / tau_autozero - omega) * AUTOZERO)) / (tau_autozero * (1 / tau_autozero - omega))
    stored = np.exp(omega * HOLD) * phase / (1 - keep * np.exp(omega * FRAME))
    return np.abs(growth - stored) ** 2 / (1 / (4 * tau) + 1 / (4 * tau_autozero))


def weighted_excess(frequency, powers, gm, kelvin, tau_autozero):
    """xi of each power density (A^2/Hz) under the growth window, in units of 4kT Gm."""
    if gm <= 0 or tau_autozero <= 0:
        raise ValueError("gm and tau_AZ must be positive")
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the noise frequencies are not a rising sweep")
    decades = math.log10(frequency[-1] / frequency[0])
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                       int(decades * WINDOW_POINTS_PER_DECADE) + 1)
    weight = growth_window(grid, TAU, tau_autozero)
    coverage = np.trapezoid(weight, grid)
    if coverage < WINDOW_COVERAGE:
        raise ValueError(f"the spectrum holds {coverage:.1%} of the growth window")
    scale = 4 * BOLTZMANN * kelvin * gm
    log_frequency = np.log(frequency)
    return {name: float(np.trapezoid(np.interp(np.log(grid), log_frequency, power) * weight, grid)) / scale
            for name, power in powers.items()}


def excess_split(vectors, gm, kelvin, tau_autozero):
    """xi, its share by device group and its flicker part; the groups must add up to xi."""
    total, flicker = device_noise(vectors)
    frequency = vectors["frequency"]
    spectrum = vectors["onoise_spectrum"] ** 2
    groups = {group: np.zeros_like(frequency) for group in GROUPS}
    for name, power in total.items():
        groups[group_of(name)] += power
    powers = {"xi": spectrum, "xi_flicker": sum(flicker.values(), np.zeros_like(frequency))}
    powers.update({f"xi_{group}": power for group, power in groups.items()})
    split = weighted_excess(frequency, powers, gm, kelvin, tau_autozero)
    parts = sum(split[f"xi_{group}"] for group in GROUPS)
    if abs(parts - split["xi"]) > SPLIT_TOLERANCE * split["xi"]:
        raise ValueError(f"the device groups add up to {parts:.4g} against xi = {split['xi']:.4g}")
    return split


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

    # the trim sets tau, so the auto-zero runs at Gm = C_A/tau with the measured Gm/gm_aux
    tau_autozero = C_AUTOZERO * (gm / gm_aux) * TAU / C_SAMPLE
    split = excess_split(read_raw(folder / "ota_noise.raw"), gm, kelvin, tau_autozero)
    load_hz, return_hz = mirror_poles(*read_transconductance(folder / "ota_gm.txt"))

    for name, value in split.items():
        print(f"{name} = {value:.4g}")
    print(f"gm_ratio = {gm / gm_aux:.4g}")
    print(f"tau_az_us = {tau_autozero * 1e6:.4g}")
    print(f"load_pole_khz = {load_hz / 1e3:.4g}")
    print(f"return_pole_khz = {return_hz / 1e3:.4g}")
    for name, value in budget(split["xi"], kelvin, cm_uv, gm_aux / gm).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: noise budget: {error}", file=sys.stderr)
        sys.exit(1)
