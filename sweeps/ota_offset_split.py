import argparse
import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
# the kit draws each MOSFET's threshold mismatch as AGAUSS/sqrt(l*w*mult), and mult appears nowhere
# else in the device's subcircuit: mult=1e12 keeps the draw, so every other device sees the same
# random sequence, and scales it by 1e-6
QUENCH = "mult=1e12"

# device groups by instance name, the bias cell being one group
GROUPS = {
    "pair_on": r"xp[pn]b\d|xp[pn]3\d",
    "nmos": r"xn(ld|rd|lm|rm)\d",
    "return": r"xpm[do]\d",
    "cascodes": r"xncl|xncr|xpcd|xpco",
    "aux": r"xpa",
    "tails": r"xqt[ma]\d",
    "pair_off": r"xp[pn][012]\d",
    "steering": r"xib|xs[pna]|xndp",
    "cascode_bias": r"xqcn|xnrp|xnsp|xprp",
    "bias": None,
}
REST = ["pair_off", "steering", "cascode_bias", "bias"]

# parts of two groups, outside the sum
DETAIL = {
    "pair_base": r"xp[pn]b\d",
    "pair_trim3": r"xp[pn]3\d",
    "nmos_loads": r"xn[lr]d\d",
    "nmos_mirrors": r"xn[lr]m\d",
}

HEADER = """\
eritau ota raw offset, mismatch on one group
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/continuous/parameters_fet_tt.spice
.include {pdk}/continuous/parameters_res_nom.spice
.include {pdk}/continuous/parameters_cap_nom.spice
.include {pdk}/continuous/models_global.spice
.include {pdk}/continuous/models_fet.spice
.include {pdk}/continuous/models_resistors.spice
.include {pdk}/continuous/models_capacitors.spice
.option seed={seed} reltol=1e-4
.temp {temp}
.param vdd=1.8
"""

BENCH = """\
.include cells.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbp_comparator eritau_bias
vcm cm 0 0.5
vin inp 0 0.5
vaux azn 0 0.5
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vheld outh 0 0.5
xheld vdd 0 inp cm cm azn outh vbp trim3 trim2 trim1 trim0 eritau_ota

.control
{newton}
let vos_raw_mv = 1000 * ({vin_zero} - 0.5)
let vaz_cm_mv = 1000 * ({vaz_zero} - 0.5)
let az_ratio = abs(op2.gm / {gm_aux} )
print vos_raw_mv vaz_cm_mv az_ratio
.endc
.end
"""
STEPS = 5


# A dc sweep of this deck fell back on gmin stepping at every point and took minutes a seed, so the
# held output's current is nulled by fixed-slope steps on operating points, first with vin and then
# with vaux. Each op makes a new plot, so figures are named by plot number.
def newton():
    lines = ["op", "let i0 = i(vheld)", "alter vin dc=0.501", "op",
             "let gm = (i(vheld) - op1.i0) / 0.001", "let x1 = 0.5 - op1.i0 / gm"]
    plot = 2
    for source, slope in (("vin", "op2.gm"), ("vaux", None)):
        if source == "vaux":
            lines += ["alter vin dc=0.5", "alter vaux dc=0.501", "op"]
            plot += 1
            slope = f"op{plot}.gm_aux"
            lines += ["let gm_aux = (i(vheld) - op1.i0) / 0.001", "let x1 = 0.5 - op1.i0 / gm_aux"]
            first = plot
        else:
            first = 2
        for step in range(1, STEPS):
            lines += [f"alter {source} dc=$&x{step}", "op"]
            plot += 1
            lines.append(f"let x{step + 1} = op{plot - 1}.x{step} - i(vheld) / {slope}")
        if source == "vin":
            vin_zero = f"op{plot}.x{STEPS}"
    return "\n".join(lines), vin_zero, f"x{STEPS}", f"op{first}.gm_aux"


SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def quench(text, keep):
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        is_fet = re.search(r"sky130_fd_pr__[pn]fet_", line) and name.lower().startswith("x")
        if is_fet and not (keep and re.fullmatch(keep, name)):
            body, dollar, comment = line.partition(" $")
            line = f"{body} {QUENCH}{dollar}{comment}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def check_groups():
    names = [line.split()[0] for line in (ROOT / "cells/eritau_ota.spice").read_text().splitlines()
             if line.startswith("x") and re.search(r"sky130_fd_pr__[pn]fet_", line)]
    for name in names:
        hits = [g for g, p in GROUPS.items() if p and re.fullmatch(f"({p}).*", name)]
        if len(hits) != 1:
            raise SystemExit(f"{name} falls in {hits or 'no group'}")


def netlist(group):
    ota = (ROOT / "cells/eritau_ota.spice").read_text()
    bias = (ROOT / "cells/eritau_bias.spice").read_text()
    if group in ("all", "nominal"):
        return ota + bias
    if group == "none":
        return quench(ota, None) + quench(bias, None)
    if group == "bias":
        return quench(ota, None) + bias
    pattern = GROUPS.get(group) or DETAIL[group]
    return quench(ota, f"({pattern}).*") + quench(bias, None)


def simulate(folder, group, seed, temp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = netlist(group)
    switch = 0 if group == "nominal" else 1
    lines, vin_zero, vaz_zero, gm_aux = newton()
    deck = HEADER.format(switch=switch, pdk=PDK, seed=seed, temp=temp) + BENCH.replace(
        "{newton}", lines).replace("{vin_zero}", vin_zero).replace("{vaz_zero}", vaz_zero).replace(
        "{gm_aux}", gm_aux)
    # a folder that already ran this exact deck and netlist is read again
    log = folder / "run.log"
    same = all((folder / name).exists() and (folder / name).read_text() == text
               for name, text in (("run.sp", deck), ("cells.spice", cells)))
    if same and log.exists():
        figures = dict(re.findall(r"^(\w+) = (\S+)", log.read_text(), re.M))
        if "az_ratio" in figures:
            return {key: float(figures[key]) for key in ("vos_raw_mv", "vaz_cm_mv", "az_ratio")}
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)", run.stdout, re.M))
    try:
        return {key: float(figures[key]) for key in ("vos_raw_mv", "vaz_cm_mv", "az_ratio")}
    except KeyError:
        raise RuntimeError(f"no figures in {folder}/run.log")


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--temp", type=float, default=70)
    parser.add_argument("--out", default="build/ota_split")
    args = parser.parse_args()
    out = ROOT / args.out
    check_groups()

    groups = ["all", "none"] + list(GROUPS) + list(DETAIL)
    tasks = [("nominal", 1)] + [(group, seed) for group in groups for seed in range(1, args.seeds + 1)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {task: pool.submit(simulate, out / task[0] / f"seed_{task[1]}", *task, args.temp)
                   for task in tasks}
        results = {task: future.result() for task, future in futures.items()}

    seeds = range(1, args.seeds + 1)
    nominal = results[("nominal", 1)]
    raw = {g: [results[(g, s)]["vos_raw_mv"] - nominal["vos_raw_mv"] for s in seeds] for g in groups}
    total = sigma(raw["all"]) ** 2

    print(f"nominal, no mismatch: vos_raw_mv {nominal['vos_raw_mv']:.4f}  "
          f"vaz_cm_mv {nominal['vaz_cm_mv']:.3f}  az_ratio {nominal['az_ratio']:.3f}")
    print(f"{'group':14s} {'sigma_mv':>9s} {'share':>7s}")
    for group in groups:
        spread = sigma(raw[group])
        print(f"{group:14s} {spread:9.3f} {spread ** 2 / total:7.3f}")
    rest = [sum(raw[g][i] for g in REST) for i in range(len(seeds))]
    print(f"{'rest':14s} {sigma(rest):9.3f} {sigma(rest) ** 2 / total:7.3f}")

    # the groups' sum, seed by seed, against every device at once
    parts = [g for g in GROUPS]
    summed = [sum(raw[g][i] for g in parts) for i in range(len(seeds))]
    residual = [summed[i] - raw["all"][i] for i in range(len(seeds))]
    print(f"sum of groups' variances {sum(sigma(raw[g]) ** 2 for g in parts):.3f} mV2, "
          f"all devices {total:.3f} mV2")
    print(f"seed by seed, sum of groups minus all: largest {max(abs(r) for r in residual):.4f} mV")
    ratios = [results[("all", s)]["az_ratio"] for s in seeds]
    vaz = [results[("all", s)]["vaz_cm_mv"] for s in seeds]
    print(f"all devices: az_ratio {min(ratios):.2f} to {max(ratios):.2f}, vaz_cm_mv sigma {sigma(vaz):.2f}")
    print("seed all_mv " + " ".join(groups[1:]))
    for i, seed in enumerate(seeds):
        print(seed, f"{raw['all'][i]:.3f}", " ".join(f"{raw[g][i]:.3f}" for g in groups[1:]))


if __name__ == "__main__":
    main()
