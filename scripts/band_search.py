#!/usr/bin/env python3
# ==============================================================================
# band_search.py  Carrier at the band edges over matching-passive candidates
# ==============================================================================
"""Run the carrier at tt for each candidate set of matching passives and
print PAE, output, DC power, the driver's peak Vds and the gate and drain
fundamentals, one row a candidate and frequency.

usage: band_search.py OUT [--freq F]... [--jobs N] CANDIDATE...

A candidate is a comma-separated list of NAME=VALUE, for example
"xcs=4.5p,xlg=2.42n,xcb=1.5p"; "base" is the tree as it is. Coils take
henries, MIM capacitors farads (drawn as units of at most 30 x 30 um) and
xmpd its multiplier.

Each candidate is a copy of the tracked tree with the drawn core of
build/gds. Runs are recorded in OUT/summary.txt.
"""

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from ccf_pa import carrier, spectrum  # noqa: E402
from ccf_pa.traces import TraceError, read_values, read_wrdata  # noqa: E402
from coil_bracket import copy_tree  # noqa: E402
from variant_runs import run as run_bench  # noqa: E402

# instance: (file, kind)
PARTS = {
    "xlin": ("input_match", "coil"),
    "xlf":  ("interstage", "coil"),
    "xcs":  ("interstage", "mim"),
    "xlg":  ("interstage", "coil"),
    "xcgb": ("interstage", "mim"),
    "xld":  ("output_network", "coil"),
    "xcbp": ("output_network", "mim"),
    "xl2":  ("output_network", "coil"),
    "xc2":  ("output_network", "mim"),
    "xls":  ("output_network", "coil"),
    "xcp":  ("output_network", "mim"),
    "xcb":  ("output_network", "mim"),
    "xlb":  ("output_network", "coil"),
    "xcg":  ("bias", "mim"),
    "xmpd": ("bias", "mult"),
}

FIGURES = ("pae_pct", "pout_dbm", "pdc_mw", "driver_vds_peak_v", "idd_driver_dc_ma",
           "vd1_v", "z1_re_ohm", "z1_im_ohm")

# cap_mim_m3_1 as the generator draws it
MIM_AREA_F = 2.00e-15     # per um2
MIM_EDGE_F = 0.19e-15     # per um
MIM_SIDE_MAX = 30.0


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

def mim_units(farads):
    """Fewest square units of at most 30 um a side that make FARADS."""
    unit_max = MIM_AREA_F * MIM_SIDE_MAX**2 + MIM_EDGE_F * 4 * MIM_SIDE_MAX
    count = max(1, math.ceil(farads / unit_max - 1e-9))
    per_unit = farads / count
    # 2 s^2 + 0.76 s = C in fF, s in um
    a, b = MIM_AREA_F, 4 * MIM_EDGE_F
    side = (-b + math.sqrt(b * b + 4 * a * per_unit)) / (2 * a)
    return round(side, 2), count


def parse_candidate(text):
    if text == "base":
        return {}
    values = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in PARTS or not value:
            raise SystemExit(f"band_search: cannot read '{item}'")
        scale = {"p": 1e-12, "n": 1e-9, "f": 1e-15}.get(value[-1], 1.0)
        number = float(value[:-1]) if value[-1] in "pnf" else float(value)
        values[name] = number * scale
    return values


def set_part(text, name, kind, value):
    line = re.compile(rf"^({name}\s+.*)$", re.MULTILINE)
    match = line.search(text)
    if not match:
        raise SystemExit(f"band_search: no instance {name}")
    old = match.group(1)
    if kind == "coil":
        new, count = re.subn(r"l=\S+", f"l={value * 1e9:.4g}n", old, count=1)
    elif kind == "mim":
        side, units = mim_units(value)
        multiple = f" m={units} mult={units}" if units > 1 else ""
        new, count = re.subn(r"w=\S+\s+l=\S+(\s+m=\d+\s+mult=\d+)?",
                             f"w={side} l={side}{multiple}", old, count=1)
    else:
        units = int(round(value))
        new, count = re.subn(r"m=\d+\s+mult=\d+", f"m={units} mult={units}", old, count=1)
    if count != 1:
        raise SystemExit(f"band_search: cannot set {name} in '{old}'")
    return text.replace(old, new)


def make_tree(folder, values, base_tree):
    tree = folder / "tree"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copytree(base_tree, tree, symlinks=True)
    for name, value in values.items():
        block, kind = PARTS[name]
        path = tree / "circuits" / f"{block}.spice"
        path.write_text(set_part(path.read_text(), name, kind, value))
    return tree


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def gate_swing(run_folder):
    traces = read_wrdata(run_folder / "carrier.dat", [carrier.GATE])
    operating = read_values(run_folder / "carrier_op.txt")
    gate = spectrum.phasors(traces["time"], traces[carrier.GATE], operating["freq"], (1,),
                            carrier.WINDOW_PERIODS)[1]
    return abs(gate)


def run(tree, freq, folder):
    figures = run_bench(tree, "carrier", "tt", folder, (f"freq={freq:g}", "pin_dbm=0"))

    # run_bench has checked that the folder holds one run
    run_folder = next(folder.glob("spec/carrier/*/post.log")).parent
    try:
        figures["vg1_v"] = gate_swing(run_folder)
    except TraceError as error:
        raise SystemExit(f"band_search: {error}") from None
    return figures


def label(values):
    if not values:
        return "base"
    parts = []
    for name, value in values.items():
        kind = PARTS[name][1]
        text = (f"{value * 1e12:.3g}p" if kind == "mim" else
                f"{value * 1e9:.3g}n" if kind == "coil" else f"{value:g}")
        parts.append(f"{name}={text}")
    return ",".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--freq", type=float, action="append")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    out = args.out.resolve()
    freqs = args.freq or [2.1e9, 2.7e9]

    base_tree = out / "base_tree"
    copy_tree(base_tree)
    candidates = [parse_candidate(text) for text in args.candidates]

    jobs = []
    for number, values in enumerate(candidates):
        tree = make_tree(out / f"candidate_{number}", values, base_tree)
        for freq in freqs:
            jobs.append((number, freq, tree, out / f"candidate_{number}" / f"run_{freq / 1e9:.2f}"))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[2], job[1], job[3]), jobs))

    lines = []
    for (number, freq, _, _), figures in zip(jobs, results):
        row = "  ".join(f"{key}={figures[key]:.4g}" for key in (*FIGURES, "vg1_v"))
        lines.append(f"{freq / 1e9:.2f} GHz  {row}  {label(candidates[number])}")
    report = "\n".join(lines)
    with open(out / "summary.txt", "a") as summary:
        summary.write(report + "\n")
    print(report)


if __name__ == "__main__":
    main()
