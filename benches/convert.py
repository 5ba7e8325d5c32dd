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

from measure import conformity, slope_count, waves  # noqa: E402

# Gm is linear in the code, so 1/tau is interpolated between these; they span the search's codes, and
# the chosen code gets its own run when it is not among them. Codes 4 and 12 are left out to save CPU
# time. Without them the choice was the same at tt, ss_cold and ff_hot, and the predicted d of the
# chosen code and its neighbours moved by 0.76 half counts at most (convert bench, signoff sim)
CHARACTERISED = (1, 8, 15)
# longest run, for code 1 at the slow corner; each run stops at its own crossing of 1.1 tap16
TAU_STOP = "800u"
APPLIED = (2e-3, -5e-3, 20e-3, -50e-3, -2e-3, 5e-3, -20e-3, 50e-3)
# the step limit of the function bench: with 0.25 us the comparators gave false pulses at ff_hot
STEP = "0.1u"

# frame times in the decks, which start at slot 59
PERIOD = slope_count.CLOCK_PERIOD
FIRST_SLOT = 59
SAMPLE_ENDS = (64 - FIRST_SLOT) * PERIOD
AMP_CLOSES = (64.5 - FIRST_SLOT) * PERIOD
FIRST_STROBE = (65 - FIRST_SLOT) * PERIOD
# the last strobe is at slot 160, read at the falling edge in that slot
CODES_STOP = (161 - FIRST_SLOT) * PERIOD
# The decision stops are armed a quarter clock after the first strobe, once its outputs have moved, so
# that an output left high by the operating point can't stop a run before any strobe has been read.
ARMED = FIRST_STROBE + PERIOD / 4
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
    comparators on va and their strobes held off, one transient per code. Each run stops
    once va passes cm + 1.1 (tap16 - cm), so a slow code costs only its own growth. The stop condition
    is an absolute level on va, since ngspice's stop takes no expression of two nodes."""
    low, high = vref / 128, vref / 16
    runs = []
    for code in codes:
        runs += [f"alterparam code = {code}", "reset", "delete all", "save v(xanalog.va) v(cm)",
                 f"stop when v(xanalog.va) > {vref / 2 + 1.1 * high:.6g}", f"tran {STEP} {TAU_STOP}",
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


def conversion_runs(vdd):
    """ngspice lines that convert each applied sample from its own auto-zero operating point.

    Each run stops one clock after the first comparator output rises, or at the end of the frame,
    and ngspice's stop takes one node against a level, so each comparator has its own.
    """
    runs = []
    for index, volts in enumerate(APPLIED):
        runs += [f"alterparam sample = {volts:.6g}", "reset", "delete all",
                 "save v(cmp_hi) v(cmp_lo) v(vin) v(cm)",
                 f"stop when time > {ARMED:.6g} when v(cmp_hi) > {vdd / 2:.6g}",
                 f"stop when time > {ARMED:.6g} when v(cmp_lo) > {vdd / 2:.6g}",
                 f"tran {STEP} {CODES_STOP:.6g}",
                 "let last = time[length(time) - 1]",
                 f"if last < {CODES_STOP * (1 - 1e-6):.9g}",
                 "  delete all",
                 f"  let until = last + {PERIOD:.6g}",
                 "  stop when time > $&until",
                 "  resume",
                 "end",
                 f"wrdata convert_code{index}.txt v(cmp_hi) v(cmp_lo) v(vin) v(cm)"]
    return runs


def convert(folder, common, code, vdd):
    deck = fill("convert_codes.sp", common | {"code": code, "runs": "\n".join(conversion_runs(vdd))})
    seconds = ngspice(folder, "convert_codes", deck)
    found = []
    for index in range(len(APPLIED)):
        table = waves.read_table(folder / f"convert_code{index}.txt")
        time = table["time"]
        sample = waves.at(time, table["v(vin)"] - table["v(cm)"], SAMPLE_ENDS - 0.1e-6)
        sign, result = slope_count.count(time, table["v(cmp_hi)"], table["v(cmp_lo)"], FIRST_STROBE, vdd, PERIOD)
        found.append((float(sample), sign, result))
    return conformity.match_conversions(found, APPLIED), seconds


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    if not math.isclose(float(os.environ["SIGNOFF_FCLK"]) * PERIOD, 1):
        raise ValueError(f"the decks' frame times assume a clock of {1 / PERIOD:g} Hz")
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
    results, code_seconds = convert(folder, common, code, vdd)
    for volts, sign, result in results:
        figure(f"code_{'pos' if volts > 0 else 'neg'}_{abs(volts) * 1e3:g}mv", result)
    figure("cpu_codes_s", code_seconds)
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
