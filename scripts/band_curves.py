#!/usr/bin/env python3
# ==============================================================================
# band_curves.py  Psat and PAE against frequency, two corners
# ==============================================================================

import csv
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ccf_pa.traces import TraceError, read_values  # noqa: E402

CONFIG = "signoff/ccf_pa.toml"
BENCH = "carrier"
CORNERS = ("tt", "slow_hot")
FREQUENCIES_GHZ = [round(2.0 + 0.1 * step, 1) for step in range(9)]
PIN_DBM = 0
SIMULATIONS = 3
SOURCE = "extracted power stage and driver, rest schematic"

# rows of signoff/ccf_pa.limits.toml that hold at every corner
ROWS = {"pout_dbm": "psat", "gain_db": "gain", "pae_pct": "pae_worst"}
HARMONICS = ("h2_dbc", "h3_dbc")

# Both files print six significant digits, so they agree to this.
AGREEMENT = 1e-4

RULE = "========  ========  ==========  =========  =======  =========  =========\n"
HEADER = "f0 (GHz)  Corner    Pout (dBm)  Gain (dB)  PAE (%)  H2 (dBc)   H3 (dBc)\n"


class RunError(Exception):
    """A run left no figures, or figures that do not belong to it."""


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run_name(corner, ghz):
    return f"{corner}_{ghz:.1f}e9"


def simulate(build, corner, ghz):
    """Run one point; signoff sim's exit code is recorded, not judged."""
    folder = build / run_name(corner, ghz)
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", f"freq={ghz:.1f}e9", "--at", f"pin_dbm={PIN_DBM}",
               "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(
        " ".join(command) + f"\nexit {result.returncode}\n" + result.stdout + result.stderr)
    return result.returncode


def at_point(where, corner, ghz):
    """Whether a values.csv 'where' names this corner, frequency and drive."""
    tokens = where.split()
    if not tokens or tokens[0] != corner:
        return False
    point = {}
    for token in tokens[1:]:
        name, _, value = token.partition("=")
        try:
            point[name] = float(value)
        except ValueError:
            return False
    return (set(point) == {"freq", "pin_dbm"} and abs(point["freq"] - ghz * 1e9) < 1.0
            and point["pin_dbm"] == PIN_DBM)


def row_values(folder, corner, ghz):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"left no {path}")

    found = {}
    with open(path, newline="") as handle:
        for line, row in enumerate(csv.DictReader(handle), 2):
            if row.get("row") not in ROWS.values():
                continue
            if not at_point(row.get("where") or "", corner, ghz):
                raise RunError(f"{path}: line {line} is at {row.get('where')!r}")
            try:
                found[row["row"]] = float(row["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: line {line}: unparsed value {row.get('value')!r}") from None
    missing = [name for name in ROWS.values() if name not in found]
    if missing:
        raise RunError(f"{path} has no row {', '.join(missing)}")
    return {figure: found[row] for figure, row in ROWS.items()}


def carrier_figures(folder, corner):
    runs = sorted((folder / "spec" / BENCH).glob(f"{corner}_*"))
    if len(runs) != 1:
        raise RunError(f"left {len(runs)} carrier folders under {folder / 'spec' / BENCH}, not one")
    try:
        return read_values(runs[0] / "post.log")
    except TraceError as error:
        raise RunError(str(error)) from None


def collect(build, corner, ghz):
    """The run's table row, from the files it left."""
    folder = build / run_name(corner, ghz)
    figures = row_values(folder, corner, ghz)
    printed = carrier_figures(folder, corner)
    for name in list(ROWS) + list(HARMONICS):
        if name not in printed:
            raise RunError(f"carrier printed no {name}")

    # values.csv and post.log must come from the same print
    for name, value in figures.items():
        if abs(printed[name] - value) > AGREEMENT * max(1.0, abs(value)):
            raise RunError(f"{name} is {value} in values.csv but {printed[name]} in post.log")
    figures.update({name: printed[name] for name in HARMONICS})
    return figures


def point(job):
    build, corner, ghz = job
    code = simulate(build, corner, ghz)
    try:
        return corner, ghz, code, collect(build, corner, ghz), None
    except RunError as error:
        return corner, ghz, code, None, f"{run_name(corner, ghz)} (exit {code}): {error}"


# ------------------------------------------------------------------------------
# Figure and table
# ------------------------------------------------------------------------------

def revision_state():
    """Short commit of the work tree and whether tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()

    # no-optional-locks keeps status from refreshing the index
    changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain",
                              "--untracked-files=no"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout.strip()
    return commit, bool(changed)


def revision():
    commit, changed = revision_state()
    return f"{commit} with local changes" if changed else commit


def plot(results, commit, path):
    figure, (power_axis, pae_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    styles = {"tt": dict(color="tab:blue", marker="o"),
              "slow_hot": dict(color="tab:red", marker="s")}
    for corner in CORNERS:
        rows = sorted((ghz, figures) for name, ghz, figures in results if name == corner)
        ghz = [row[0] for row in rows]
        power_axis.plot(ghz, [row[1]["pout_dbm"] for row in rows], label=corner,
                        markersize=4, **styles[corner])
        pae_axis.plot(ghz, [row[1]["pae_pct"] for row in rows], label=corner,
                      markersize=4, **styles[corner])

    for axis, label in ((power_axis, "Pout (dBm)"), (pae_axis, "PAE (%)")):
        axis.axvspan(2.1, 2.7, color="0.92", zorder=0)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.4)
    power_axis.legend(fontsize=8, loc="lower center")
    figure.suptitle(f"Psat and PAE at {PIN_DBM} dBm input, carrier testbench, {SOURCE}\n"
                    f"commit {commit}, rated band shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def write_table(results, commit, path):
    order = {corner: index for index, corner in enumerate(CORNERS)}
    with open(path, "w") as handle:
        handle.write(".. Generated by scripts/band_curves.py (make band); do not edit.\n")
        handle.write(f"   Carrier testbench at {PIN_DBM} dBm input, {SOURCE},\n")
        handle.write(f"   commit {commit}.\n\n")
        handle.write(RULE)
        handle.write(HEADER)
        handle.write(RULE)
        for corner, ghz, f in sorted(results, key=lambda row: (row[1], order[row[0]])):
            handle.write(f"{ghz:<8.1f}  {corner:<8}  {f['pout_dbm']:<10.2f}  {f['gain_db']:<9.2f}  "
                         f"{f['pae_pct']:<7.1f}  {f['h2_dbc']:<9.1f}  {f['h3_dbc']:.1f}\n")
        handle.write(RULE)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 3:
        sys.exit("usage: band_curves.py BUILD_FOLDER OUT_FOLDER")
    build, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    build.mkdir(parents=True, exist_ok=True)
    commit = revision()

    jobs = [(build, corner, ghz) for corner in CORNERS for ghz in FREQUENCIES_GHZ]
    with ProcessPoolExecutor(max_workers=SIMULATIONS) as pool:
        outcomes = list(pool.map(point, jobs))

    for corner, ghz, code, figures, failure in outcomes:
        state = "failed" if failure else f"exit {code}"
        print(f"band: {run_name(corner, ghz)} {state}", flush=True)
    failures = [failure for *_, failure in outcomes if failure]
    if failures:
        sys.exit("band: runs that left no figures:\n  " + "\n  ".join(failures))

    results = [(corner, ghz, figures) for corner, ghz, _, figures, _ in outcomes]
    plot(results, commit, out / "band.png")
    write_table(results, commit, out / "band.rst")
    print((out / "band.rst").read_text(), end="")


if __name__ == "__main__":
    main()
