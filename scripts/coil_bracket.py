#!/usr/bin/env python3
# ==============================================================================
# coil_bracket.py  Network, carrier and stability under three coil laws
# ==============================================================================
"""Run the network, carrier, stability and coil testbenches once for each
coil law and write the range of each row's figure for every law, each
law's inductance against its 2.4 GHz value, and whether the amplifier
stays stable with it.

The laws are the skin-effect coil of the design, a coil whose Q is held at
10 at every frequency (coil_ladder.py --flat-q) and a coil of flat
inductance and flat loss (coil_ladder.py --flat-l). Each runs in its own
copy of the tree, with its own generated circuits/coil.spice.

usage: coil_bracket.py BUILD_FOLDER OUT.rst [--jobs N] [--cores N] [--corner NAME]...

--jobs sets how many signoff sims run at once, and --cores how many
simulations each of them runs side by side (one core each). --corner
passes that corner to every sim (repeat it for more) for a quick run. Note
that one sim of the carrier testbench over every corner is 32 transient
runs of about 100 s CPU each on the extracted core, and the bracket makes
three of them.
"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ccf_pa.toml"

# longest first, so the pool stays full
BENCHES = ("carrier", "network", "stability", "coil")

LAWS = {
    "skin":   ([],           "Skin-effect coil"),
    "flat_q": (["--flat-q"], "Q of 10 at every f"),
    "flat_l": (["--flat-l"], "Flat L and loss"),
}
INDUCTANCE = ("l_ratio_0p1", "l_ratio_7p2")


# ------------------------------------------------------------------------------
# Trees and runs
# ------------------------------------------------------------------------------

def copy_tree(destination):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    shutil.rmtree(destination, ignore_errors=True)
    for name in files:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)

    # the drawn core, built by make layout
    gds = ROOT / "build" / "gds"
    if not all((gds / f"{cell}.gds").is_file() for cell in ("power_stage", "driver")):
        raise SystemExit(f"coil_bracket: no drawn core in {gds}; run make layout first")
    shutil.copytree(gds, destination / "build" / "gds")


def run_bench(tree, bench, out, corners, cores):
    command = ["signoff", "sim", CONFIG, bench, "-j", str(cores), "--samples", "0", "--out", str(out)]
    if corners:
        command += ["--corner", ",".join(corners)]

    # signoff sim exits 1 when a row is missed, so its values file is the check
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    out.with_suffix(".log").write_text(result.stdout + result.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"coil_bracket: {bench} in {tree.name} left no {values}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_values(paths):
    """Every row's (corner, value) pairs and unit from values files."""
    table = {}
    for path in paths:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                try:
                    value = float(row["value"])
                except ValueError:
                    raise SystemExit(f"coil_bracket: {path}: unparsed value {row['value']!r}") from None
                points, _ = table.setdefault(row["row"], ([], row["unit"]))
                points.append((row["where"].split()[0], value))
    return table


def inductance_ratios(out):
    """l_ratio_0p1 and l_ratio_7p2 of a coil run, the same at every corner."""
    logs = sorted((out / "spec" / "coil").glob("*/run.log"))
    if not logs:
        raise SystemExit(f"coil_bracket: no coil run under {out}")
    found = {}
    for log in logs:
        text = log.read_text()
        for name in INDUCTANCE:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                raise SystemExit(f"coil_bracket: {log} prints no {name}")
            found.setdefault(name, set()).add(float(match.group(1)))

    # the coil has no corner dependence, so a spread means a broken run
    if any(max(values) - min(values) > 1e-5 * max(values) for values in found.values()):
        raise SystemExit(f"coil_bracket: coil figures differ between corners under {out}: {found}")
    return {name: min(values) for name, values in found.items()}


def stability_line(label, table):
    missing = [name for name in ("k_factor", "delta", "gate_conductance") if name not in table]
    if missing:
        raise SystemExit(f"coil_bracket: {label}: no row {', '.join(missing)}")
    k_points, _ = table["k_factor"]
    delta_points, _ = table["delta"]
    conductance_points, unit = table["gate_conductance"]

    failures = [f"K {value:.4g} at {corner}" for corner, value in k_points if value <= 1]
    failures += [f"abs(Delta) {value:.4g} at {corner}" for corner, value in delta_points if value >= 1]
    failures += [f"gate conductance {value:.4g} {unit} at {corner}"
                 for corner, value in conductance_points if value <= 0]
    least_k = min(value for _, value in k_points)
    most_delta = max(value for _, value in delta_points)
    least_conductance = min(value for _, value in conductance_points)
    figures = (f"least K {least_k:.4g}, greatest abs(Delta) {most_delta:.4g}, "
               f"least gate conductance {least_conductance:.4g} {unit}")
    if failures:
        return f"- {label}: not stable at every corner run ({'; '.join(failures)})."
    return (f"- {label}: K above 1, abs(Delta) below 1 and gate conductance above 0 "
            f"at every corner run ({figures}).")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write_report(out_rst, result, ratios, corners):
    rule = "  ".join(["=" * 24, "=" * 6] + ["=" * 21] * len(LAWS))
    heading = "  ".join([f"{'Row':<24}", f"{'Unit':<6}"] + [f"{label:<21}" for _, label in LAWS.values()])
    lines = [".. Generated by scripts/coil_bracket.py (make bracket); do not edit.", "",
             rule, heading.rstrip(), rule]
    for name in sorted(result["skin"]):
        cells = []
        for law in LAWS:
            values = [value for _, value in result[law][name][0]]
            cells.append(f"{f'{min(values):.4g} to {max(values):.4g}':<21}")
        unit = result["skin"][name][1] or "-"
        lines.append("  ".join([f"{name:<24}", f"{unit:<6}"] + cells).rstrip())
    lines.append(rule)

    lines += ["", "The inductance of each law's coil against its own value at 2.4 GHz is",
              "listed below, from an AC run of the coil testbench on that law's model.", ""]
    rule = "  ".join(["=" * 20] + ["=" * 7] * 3)
    lines += [rule, "Coil law              0.1 GHz  2.4 GHz  7.2 GHz", rule]
    for law, (_, label) in LAWS.items():
        lines.append(f"{label:<20}  {ratios[law]['l_ratio_0p1']:<7.3f}  {1.0:<7.3f}  "
                     f"{ratios[law]['l_ratio_7p2']:.3f}")
    lines.append(rule)

    where = ", ".join(corners) if corners else "every corner"
    lines += ["", f"Stability at quiescent bias, 0.1 to 8 GHz ({where}):", ""]
    lines += [stability_line(label, result[law]) for law, (_, label) in LAWS.items()]

    out_rst.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Coil law bracket of the amplifier.")
    parser.add_argument("build", type=Path)
    parser.add_argument("out_rst", type=Path)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--corner", action="append", default=[])
    args = parser.parse_args()
    if args.jobs < 1 or args.cores < 1:
        parser.error("--jobs and --cores must be at least 1")
    build = args.build.resolve()

    # one tree for each law
    trees = {law: build / law for law in LAWS}
    for law, (option, _) in LAWS.items():
        copy_tree(trees[law])
        subprocess.run([sys.executable, str(ROOT / "scripts" / "coil_ladder.py"), *option,
                        str(trees[law] / "circuits" / "coil.spice")], check=True)

    # every bench for every law
    jobs = [(law, bench) for bench in BENCHES for law in LAWS]
    runs = build / "runs"
    for law in LAWS:
        (runs / law).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(lambda job: (job, run_bench(trees[job[0]], job[1], runs / job[0] / job[1],
                                                          args.corner, args.cores)), jobs))

    result = {law: read_values([path for (name, _), path in found if name == law]) for law in LAWS}
    for law in LAWS:
        if set(result[law]) != set(result["skin"]):
            raise SystemExit(f"coil_bracket: rows of {law} differ from the skin-effect coil's: "
                             f"{sorted(set(result[law]) ^ set(result['skin']))}")
    ratios = {law: inductance_ratios(runs / law / "coil") for law in LAWS}
    write_report(args.out_rst, result, ratios, args.corner)


if __name__ == "__main__":
    main()
