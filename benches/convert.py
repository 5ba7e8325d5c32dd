#!/usr/bin/env python3
"""Regeneration time constant against the trim code, and log conformity of the whole converter at the chosen code."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import conformity, function_codes, waves  # noqa: E402

# Gm is linear in the code, so 1/tau is interpolated between these; they span the search's codes, and
# the chosen code gets its own run when it is not among them. Bits 0 and 1 are not seen alone, to save
# CPU time
CHARACTERISED = (1, 4, 8, 12, 15)
# longest run, for code 1 at the slow corner; each run stops at its own crossing of 1.1 tap16
TAU_STOP = "800u"
AMP_CLOSES = 23.75e-6
APPLIED = (2e-3, -5e-3, 20e-3, -50e-3, -2e-3, 5e-3, -20e-3, 50e-3)
# reset is released at 10 us, and frame 0 starts at the third rising clock edge after it
FRAME_ZERO = 16.25e-6
# the step limit of the function bench: with 0.25 us the comparators gave false pulses at ff_hot
FRAMES_STEP = "0.1u"
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such command|undefined parameter|too (few|many) parameters|"
                     r"is not a valid .* line", re.I | re.M)


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.findall(r"@\w+@", text):
        raise ValueError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, name, deck):
    """Run one deck in batch mode and return its CPU seconds; any simulator error fails."""
    (folder / f"{name}.sp").write_text(deck)
    start = cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or (found := FAILURE.search(text)):
        line = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise ValueError(f"ngspice failed on {name}.sp ({line}); see {folder / name}.log")
    if "Transient op finished" in text:
        print(f"note: {name}.sp reached its operating point only through the transient fallback", file=sys.stderr)
    return cpu_seconds() - start


def characterise(folder, common, codes, vref, name="convert_tau"):
    """tau of the growth of va - cm between tap128 and tap16 above cm on the whole analog part, with the
    comparators strobing on both edges as in the search frames, one transient per code. Each run stops
    once va passes cm + 1.1 (tap16 - cm), so a slow code costs only its own growth. The stop condition
    is an absolute level on va, since ngspice's stop takes no expression of two nodes."""
    low, high = vref / 128, vref / 16
    runs = []
    for code in codes:
        runs += [f"alterparam code = {code}", "reset", "delete all",
                 f"stop when v(xanalog.va) > {vref / 2 + 1.1 * high:.6g}", f"tran {FRAMES_STEP} {TAU_STOP}",
                 f"wrdata convert_tau_code{code}.txt v(xanalog.va) v(cm)"]
    deck = fill("convert_tau.sp", common | {"runs": "\n".join(runs)})
    seconds = ngspice(folder, name, deck)
    taus = {}
    for code in codes:
        table = waves.read_table(folder / f"convert_tau_code{code}.txt")
        growth = table["v(xanalog.va)"] - table["v(cm)"]
        after = table["time"] >= AMP_CLOSES
        taus[code] = conformity.fit_tau(table["time"][after], growth[after], low, high)
    return taus, seconds


def signal_steps(frame):
    """PWL points of the front-end sample: each value from 50 us into the frame that converts it."""
    points = [(0.0, APPLIED[0])]
    first = FRAME_ZERO + frame
    for index, (before, after) in enumerate(zip(APPLIED, APPLIED[1:]), 1):
        change = first + index * frame + 50e-6
        points += [(change, before), (change + 1e-6, after)]
    return " ".join(f"{time * 1e6:.4f}u {volts * 1e3:g}m" for time, volts in points)


def controller_include(folder):
    """controller.inc with its $ROOT path made local, since ngspice lowers the case of sim_args."""
    model = ROOT / "build" / "rtl" / "eritau_controller.vvp"
    if not model.exists():
        raise ValueError(f"{model} is missing; make rtl builds it")
    link = folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    text = (ROOT / "benches" / "controller.inc").read_text()
    if "$ROOT/build/rtl/eritau_controller.vvp" not in text:
        raise ValueError("benches/controller.inc no longer names $ROOT/build/rtl/eritau_controller.vvp")
    (folder / "controller.inc").write_text(text.replace("$ROOT/build/rtl/eritau_controller.vvp", "./controller.vvp"))
    return folder / "controller.inc"


def convert(folder, common, code, vdd, fclk):
    frame = 160 / fclk
    # frame 0 only auto-zeroes, and a frame's result is valid in slot 1 of the next frame
    stop = FRAME_ZERO + (len(APPLIED) + 1) * frame + 12.5e-6
    deck = fill("convert_frames.sp", common | {
        "controller": controller_include(folder), "code": code, "signal": signal_steps(frame),
        "step": FRAMES_STEP, "stop": f"{stop * 1e6:.2f}u"})
    seconds = ngspice(folder, "convert_frames", deck)
    found = function_codes.conversions(waves.read_table(folder / "convert_wave.txt"), vdd)
    return conformity.match_conversions(found, APPLIED), seconds


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    common = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT}

    # characterisation of the core
    taus, tau_seconds = characterise(folder, common, CHARACTERISED, vref)
    for code, tau in taus.items():
        figure(f"tau_code{code}_us", tau * 1e6)

    # trim code from the characterised tau, whose own run gives tau at that code
    code = conformity.choose_code(list(taus), list(taus.values()))
    if code not in taus:
        more, seconds = characterise(folder, common, (code,), vref, "convert_tau_chosen")
        taus |= more
        tau_seconds += seconds
        figure(f"tau_code{code}_us", taus[code] * 1e6)
    figure("trim_code", code)
    figure("trim_half_counts", conformity.half_counts(taus[code]))
    figure("tau_us", taus[code] * 1e6)
    figure("cpu_tau_s", tau_seconds)

    # conversions at that code
    results, frame_seconds = convert(folder, common, code, vdd, fclk)
    for volts, sign, result in results:
        figure(f"code_{'pos' if volts > 0 else 'neg'}_{abs(volts) * 1e3:g}mv", result)
    figure("cpu_frames_s", frame_seconds)
    figure("cpu_frame_s", frame_seconds / (len(APPLIED) + 1))
    worst_db, _, per_sign, slopes = conformity.worst(results)
    for positive, slope in slopes.items():
        side = "pos" if positive else "neg"
        figure(f"slope_{side}_counts", slope)
        figure(f"conformity_{side}_db", per_sign[positive])
    figure("conformity_db", worst_db)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: convert: {error}", file=sys.stderr)
        sys.exit(1)
