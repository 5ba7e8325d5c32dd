import argparse
import concurrent.futures
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# gate nets and the two nets each switch connects
SWITCHES = {
    "ocm": ({"ocm", "ocmb"}, {"cm", "out"}),
    "az": ({"az", "azb"}, {"vaz", "out"}),
    "amp": ({"amp", "ampb"}, {"va", "out"}),
    "rst": ({"rst", "rstb"}, {"va", "cm"}),
    "smp": ({"smp", "smpb"}, {"vsel", "va"}),
    "sel_in": ({"sel_in", "sel_inb"}, {"vin", "vsel"}),
}
PHASES = set().union(*(gates for gates, _ in SWITCHES.values()))
SIGNALS = {"va", "vaz", "out", "vsel"}
# an ideal switch carries no channel charge and no leakage
IDEAL = ".model switch_ideal sw vt=0.9 vh=0.05 ron=5k roff=1e15"

VARIANTS = {
    "base": [],
    "ocm_ideal": ["ideal:ocm"],
    "ocm_dummy": ["dummy:ocm"],
    "az_ideal": ["ideal:az"],
    "smp_ideal": ["ideal:smp"],
    "rst_ideal": ["ideal:rst"],
    "sel_in_ideal": ["ideal:sel_in"],
    "amp_ideal": ["ideal:amp"],
    "switches_ideal": [f"ideal:{name}" for name in SWITCHES],
    "ocm_amp_dummy": ["dummy:ocm", "dummy:amp"],
    "ocm_dummy_amp_ideal": ["dummy:ocm", "ideal:amp"],
    "no_phase_coupling": ["uncouple"],
    "no_vaz_tail_coupling": ["untail"],
    "no_junction_leak": ["junctions"],
}

EXTRA_MEAS = """meas tran out_parked find v(xanalog.xcore.out) at=41.2u
meas tran cm_parked find v(cm) at=41.2u
"""
EXTRA_PRINT = "let out_cm_mv = 1e3 * (tran1.out_parked - tran1.cm_parked)\n"


def fet(line):
    fields = line.split()
    if len(fields) > 5 and fields[0][0] in "Xx" and re.match(r"sky130_fd_pr__[np]fet", fields[5]):
        return fields
    return None


def edit_core(lines, edits):
    out = []
    for line in lines:
        fields = fet(line)
        drop = False
        if fields:
            drain, gate, source = fields[1:4]
            for edit in edits:
                kind, _, name = edit.partition(":")
                if kind == "ideal":
                    gates, nets = SWITCHES[name]
                    if gate in gates and ({drain, source} == nets or (drain == source and drain in nets)):
                        drop = True
                if kind == "junctions":
                    # zero the junction of each terminal on va or vaz, keeping the device
                    if drain in ("va", "vaz"):
                        line = re.sub(r"\bad=\S+", "ad=0", re.sub(r"\bpd=\S+", "pd=0", line))
                    if source in ("va", "vaz"):
                        line = re.sub(r"\bas=\S+", "as=0", re.sub(r"\bps=\S+", "ps=0", line))
        if line.startswith("C"):
            nets = set(line.split()[1:3])
            if "uncouple" in edits and nets & PHASES and nets & SIGNALS:
                drop = True
            if "untail" in edits and nets == {"vaz", "xota_ta"}:
                drop = True
        if not drop:
            out.append(line)

    ends = out.pop()
    for edit in edits:
        kind, _, name = edit.partition(":")
        gates, nets = SWITCHES.get(name, (None, None))
        if kind == "ideal":
            first, second = sorted(nets)
            enable = min(gates, key=len)
            out.append(f"Sideal_{name} {first} {second} {enable} vss switch_ideal")
        if kind == "dummy":
            # half-size dummies on the output side, as eritau_tg has on each side
            disable = max(gates, key=len)
            enable = min(gates, key=len)
            out.append(f"Xdummy_{name}_n out {disable} out vss sky130_fd_pr__nfet_01v8 "
                       "ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.25")
            out.append(f"Xdummy_{name}_p out {enable} out vdd sky130_fd_pr__pfet_01v8 "
                       "ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.25")
    out.append(ends)
    return out


def make(sample, folder, edits, mismatch):
    # the extracted core interleaves switch and OTA devices, so removing one shifts every later draw
    if mismatch and any(edit.startswith("ideal") for edit in edits):
        raise SystemExit(f"{folder.name} removes devices, which changes the mismatch sample")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample.parent.parent.parent / "spice/.spiceinit", folder / ".spiceinit")

    cells = (sample / "cells.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(cells) if line.startswith(".subckt eritau_core"))
    end = next(i for i in range(start, len(cells)) if cells[i].startswith(".ends"))
    core = edit_core(cells[start:end + 1], edits)
    (folder / "cells.spice").write_text("\n".join(cells[:start] + core + cells[end + 1:] + [IDEAL]) + "\n")

    deck = (sample / "run.sp").read_text()
    if not mismatch:
        deck = deck.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    deck = deck.replace(".save v(xanalog.va)", ".save v(xanalog.xcore.out) v(xanalog.va)")
    deck = deck.replace("meas tran cm_at_az", EXTRA_MEAS + "meas tran cm_at_az")
    deck = deck.replace("let out_low = tran1.out_low", EXTRA_PRINT + "let out_low = tran1.out_low")
    deck = re.sub(r"^print (tau_us .*)$", r"print \1 out_cm_mv", deck, flags=re.M)
    (folder / "run.sp").write_text(deck)


def simulate(folder):
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)", run.stdout, re.M)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/offset_sources")
    parser.add_argument("--only", nargs="*", default=list(VARIANTS))
    parser.add_argument("--mismatch", action="store_true", help="keep the sample's mismatch")
    args = parser.parse_args()

    folders = {}
    for name in args.only:
        folders[name] = ROOT / args.out / name
        make(args.sample.resolve(), folders[name], VARIANTS[name], args.mismatch)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(folders, pool.map(simulate, folders.values())))

    columns = ["vos_uv", "frame_uv", "left_mv", "retention", "vaz_cm_mv", "out_cm_mv", "tau_us"]
    print(f"{'variant':18s} " + " ".join(f"{c:>10s}" for c in columns) + f" {'change_uv':>10s}")
    base = results.get("base", {}).get("vos_uv")
    for name, figures in results.items():
        values = " ".join(f"{figures.get(c, float('nan')):10.3f}" for c in columns)
        change = figures.get("vos_uv", float("nan")) - base if base is not None else float("nan")
        print(f"{name:18s} {values} {change:10.2f}")


if __name__ == "__main__":
    main()
