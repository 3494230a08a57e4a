#!/usr/bin/env python3
# ==============================================================================
# variant_runs.py  Carrier and stability runs of a design variant
# ==============================================================================
"""Run a design variant through the attempt runs and print one row.

usage: variant_runs.py OUT [--base REV] [--patch FILE]... [--schematic CELL]... [--quick]
                       [--jobs N] [--laws LAW...]

The tracked tree (or commit REV) is copied to OUT/tree, each patch is applied to the copy
(patch -p1), the copy draws its own core (make layout), and the carrier is
run at 2.1, 2.4 and 2.7 GHz at tt, at 2.4 GHz at slow_hot and slow_cold, and
at fast_cold across the band at 0 and +3 dBm. The stability testbench runs at
every corner with each coil law (skin effect, Q of 10 at every f, flat L).
--quick keeps tt at the band edges, the two slow corners, fast_cold at
2.4 GHz and +3 dBm, and stability at slow_cold and fast_cold with every law.
--schematic simulates a drawn cell from its schematic, for a variant of a
cell that is not redrawn yet.
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from ccf_pa.traces import TraceError, read_values  # noqa: E402
from coil_bracket import copy_tree  # noqa: E402

CONFIG = "signoff/ccf_pa.toml"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
LAWS = {"skin": [], "flat_q": ["--flat-q"], "flat_l": ["--flat-l"]}
FIGURES = ("pout_dbm", "pae_pct", "pdc_mw", "idd_driver_dc_ma", "driver_vds_peak_v",
           "driver_vgd_peak_v", "vds_peak_v", "settle_db")
STABILITY = ("k_min", "k_min_ghz", "delta_max", "gate_g_min_ms", "gate_g_min_ghz")


def carrier_points(quick, edges):
    if edges:
        return [("tt", 2.1e9, 0), ("tt", 2.7e9, 0)]
    band = (2.1e9, 2.7e9) if quick else (2.1e9, 2.4e9, 2.7e9)
    points = [("tt", f, 0) for f in band]
    points += [("slow_hot", 2.4e9, 0), ("slow_cold", 2.4e9, 0)]
    if quick:
        points.append(("fast_cold", 2.4e9, 3))
    else:
        points += [("fast_cold", f, p) for p in (0, 3) for f in (2.1e9, 2.4e9, 2.7e9)]
    return points


def stability_points(quick, laws):
    corners = ("slow_cold", "fast_cold") if quick else CORNERS
    return [(law, corner) for law in laws for corner in corners]


def drop_layout(config, cell):
    """Simulate CELL from its schematic in the copy's configuration."""
    text = config.read_text()
    block = re.compile(r'\[\[cell\]\]\nname\s*=\s*"' + cell + r'"\n(?:[^\[\n][^\n]*\n)*')
    text, count = block.subn("", text)
    if count != 1:
        raise SystemExit(f"variant_runs: no drawn cell {cell} in {config}")
    config.write_text(text)


def make_tree(out, patches, laws, schematic, base):
    tree = out / "tree"
    shutil.rmtree(out, ignore_errors=True)
    tree.mkdir(parents=True)
    if base:
        archive = subprocess.run(["git", "archive", base], cwd=ROOT, check=True,
                                 capture_output=True).stdout
        subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    else:
        copy_tree(tree)
    for patch in patches:
        subprocess.run(["patch", "-p1", "-s", "-i", str(Path(patch).resolve())], cwd=tree, check=True)
    subprocess.run(["make", "-s", "layout"], cwd=tree, check=True, stdout=subprocess.DEVNULL)
    for cell in schematic:
        drop_layout(tree / CONFIG, cell)

    # one copy a coil law, sharing the drawn core
    trees = {}
    for law in laws:
        if law == "skin":
            trees[law] = tree
            continue
        copy = out / f"tree_{law}"
        shutil.copytree(tree, copy)
        subprocess.run([sys.executable, str(ROOT / "scripts" / "coil_ladder.py"), *LAWS[law],
                        str(copy / "circuits" / "coil.spice")], check=True)
        trees[law] = copy
    return trees


def read_figures(folder):
    logs = sorted(folder.glob("spec/*/*/post.log"))
    if len(logs) != 1:
        raise SystemExit(f"variant_runs: {folder} holds {len(logs)} post logs, expected one")
    try:
        return read_values(logs[0])
    except TraceError as error:
        raise SystemExit(f"variant_runs: {error}") from None


def run(tree, bench, corner, folder, ats=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    for at in ats:
        command += ["--at", at]

    # signoff sim exits 1 on a missed row, so the post log is the check
    subprocess.run(command, cwd=tree, capture_output=True, text=True)
    return read_figures(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("--patch", action="append", default=[])
    parser.add_argument("--base", help="a commit to copy instead of the work tree")
    parser.add_argument("--quick", action="store_true")
    parser.add_argument("--edges", action="store_true", help="the carrier at tt, 2.1 and 2.7 GHz, alone")
    parser.add_argument("--stability", action="store_true", help="the stability runs alone")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="append", default=[],
                        help="a drawn cell simulated from its schematic")
    parser.add_argument("--laws", nargs="+", choices=list(LAWS), default=list(LAWS))
    args = parser.parse_args()
    out = args.out.resolve()
    trees = make_tree(out, args.patch, args.laws, args.schematic, args.base)

    jobs = []
    for corner, freq, pin in carrier_points(args.quick, args.edges) if not args.stability else ():
        name = f"carrier {corner} {freq / 1e9:.1f} GHz {pin:+d} dBm"
        folder = out / "runs" / f"carrier_{corner}_{freq / 1e9:.1f}_{pin}"
        jobs.append((name, trees["skin"], "carrier", corner, folder,
                     (f"freq={freq:g}", f"pin_dbm={pin}")))
    for law, corner in stability_points(args.quick, args.laws) if not args.edges else ():
        jobs.append((f"stability {corner} {law}", trees[law], "stability", corner,
                     out / "runs" / f"stability_{law}_{corner}", ()))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: (job[0], job[1:], run(*job[1:])), jobs))

    lines = []
    for name, job, figures in results:
        keys = FIGURES if job[1] == "carrier" else STABILITY
        missing = [key for key in keys if key not in figures]
        if missing:
            raise SystemExit(f"variant_runs: {name} printed no {', '.join(missing)}")
        lines.append(f"{name:<34} " + "  ".join(f"{key}={figures[key]:.4g}" for key in keys))
    report = "\n".join(lines)
    (out / "summary.txt").write_text(report + "\n")
    print(report)


if __name__ == "__main__":
    main()
