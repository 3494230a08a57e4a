#!/usr/bin/env python3
# ==============================================================================
# loss_table.py  Power lost in each part at three carriers
# ==============================================================================
"""Run the carrier testbench at tt and 0 dBm at 2.1, 2.4 and 2.7 GHz, once on
the schematic and once on the extracted core, each in its own copy of the
tree whose carrier deck also writes the traces of ccf_pa/losses.py, and
write the power lost in each part of the amplifier with its balance.

usage: loss_table.py BUILD_FOLDER OUT.rst
"""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from ccf_pa import losses  # noqa: E402
from ccf_pa.traces import TraceError, read_values  # noqa: E402
from band_curves import revision_state  # noqa: E402
from coil_bracket import copy_tree  # noqa: E402

CONFIG = "signoff/ccf_pa.toml"
BENCH = "carrier"
CORNER = "tt"
PIN_DBM = 0
FREQUENCIES_GHZ = (2.1, 2.4, 2.7)
SIMULATIONS = 2
KINDS = {"schematic": True, "extracted": False}
DRAWN = ("power_stage", "driver")


class RunError(Exception):
    """A run left no data, or data that does not belong to it."""


# ------------------------------------------------------------------------------
# Trees and runs
# ------------------------------------------------------------------------------

def add_saves(deck, schematic):
    """Save the loss traces and write them next to carrier.dat."""
    lines = deck.read_text().splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    written = [index for index, line in enumerate(lines) if line.startswith("wrdata carrier.dat ")]
    if len(control) != 1 or len(written) != 1:
        sys.exit(f"loss_table: {deck} has {len(control)} .control and {len(written)} "
                 "'wrdata carrier.dat' lines, not one of each")

    # A save command in the control block drops the op and ac vectors that
    # come before it once the deck has a .probe card (ngspice 45), so the
    # traces go on a .save card, with all to keep what carrier.dat needs.
    names = " ".join(losses.vectors(schematic))
    lines.insert(written[0] + 1, f"wrdata {losses.DATA_FILE} {names}")
    lines.insert(control[0], f".save all {names}")
    deck.write_text("\n".join(lines) + "\n")


def run_name(kind, ghz):
    return f"{kind}_{ghz:.1f}e9"


def simulate(build, kind, ghz):
    """One carrier run; signoff sim's exit code is recorded, not judged."""
    folder = build / "runs" / run_name(kind, ghz)
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, BENCH, "-j", "1", "--corner", CORNER,
               "--at", f"freq={ghz:.1f}e9", "--at", f"pin_dbm={PIN_DBM}",
               "--samples", "0", "--out", str(folder)]
    if KINDS[kind]:
        command.append("--schematic")
    result = subprocess.run(command, cwd=build / kind, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(
        " ".join(command) + f"\nexit {result.returncode}\n" + result.stdout + result.stderr)
    return folder


def collect(folder, kind, ghz):
    runs = sorted((folder / "spec" / BENCH).glob(f"{CORNER}_*"))
    if len(runs) != 1:
        raise RunError(f"left {len(runs)} carrier folders under {folder / 'spec' / BENCH}, not one")
    run = runs[0]
    if not (run / losses.DATA_FILE).is_file():
        raise RunError(f"left no data ({run / losses.DATA_FILE} is missing; see {run / 'run.log'})")

    # the netlist must be the one that the column claims
    cells = (run / "cells.spice").read_text() if (run / "cells.spice").is_file() else ""
    extracted = [cell for cell in DRAWN if f"* {cell}, extracted by Magic" in cells]
    if extracted != ([] if KINDS[kind] else list(DRAWN)):
        raise RunError(f"{run / 'cells.spice'} has extracted cells {extracted or 'none'}")

    try:
        operating = read_values(run / losses.OPERATING_FILE)
        figures = losses.evaluate(run, KINDS[kind])
    except TraceError as error:
        raise RunError(str(error)) from None
    if abs(operating["freq"] - ghz * 1e9) > 1.0:
        raise RunError(f"ran at {operating['freq']:.6g} Hz")
    return figures


def point(job):
    build, kind, ghz = job
    folder = simulate(build, kind, ghz)
    try:
        return kind, ghz, collect(folder, kind, ghz), None
    except RunError as error:
        return kind, ghz, None, f"{run_name(kind, ghz)}: {error}"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# (figure, part, element); a group title has no figure
ROWS = [
    (None,              "Supplies and ports",                  ""),
    ("p_vdd",           "VDD power (driver and bias)",         "vdd"),
    ("p_vdd_pa",        "VDD_PA power",                        "vpa"),
    ("p_in_available",  "Available input power",               "vsrc"),
    ("p_in",            "Input power into RFIN",               "rsrc"),
    ("p_out",           "Output power at f0",                  "rload"),
    ("p_load",          "Output power, all harmonics",         "rload"),
    (None,              "Driver",                              ""),
    ("mirror",          "Supply mirror",                       "xmps"),
    ("driver_device",   "Driver device",                       "xm1"),
    ("xrf",             "Feedback resistor",                   "xrf"),
    ("reference",       "Reference branch",                    "xmr xmnr xmpr"),
    ("driver_parts",    "Driver, sum of its parts",            ""),
    ("driver_ports",    "Driver, at its ports",                ""),
    (None,              "Bias",                                ""),
    ("bias",            "Bias, VDD in less VG and VBD out",    "xbias"),
    (None,              "Input match",                         ""),
    ("xlin",            "Input coil",                          "xlin"),
    ("xcin",            "DC block",                            "xcin"),
    (None,              "Gate network",                        ""),
    ("xlf",             "Driver feed coil",                    "xlf"),
    ("xlg",             "Gate coil",                           "xlg"),
    ("interstage_caps", "Interstage capacitors",               "xcs xcgb"),
    ("xrg",             "Gate bias resistor",                  "xrg"),
    ("stoppers",        "Stopper units",                       "xrs1..xrs15"),
    ("gate",            "Into the intrinsic gate (in xm)",     "GI"),
    (None,              "Power stage",                         ""),
    ("device",          "Power device, drain and gate",        "xm"),
    ("replica",         "Bias replica",                        "xmr"),
    ("stage_parts",     "Power stage, sum of its parts",       ""),
    ("stage_ports",     "Power stage, at its ports",           ""),
    (None,              "Output network",                      ""),
    ("xld",             "Drain feed coil",                     "xld"),
    ("xl2",             "Trap coil",                           "xl2"),
    ("xls",             "Series match coil",                   "xls"),
    ("xlb",             "Output coil",                         "xlb"),
    ("xrdmp",           "Supply damping resistor",             "xrdmp"),
    ("output_caps",     "Capacitors",                          "xc2 xcp xcb xcbp xcdmp"),
    ("lead",            "Package lead (testbench)",            "rlead"),
    (None,              "Balance",                             ""),
    ("sum",             "Sum of the parts",                    ""),
    ("taken",           "VDD + VDD_PA + RFIN in - load",       ""),
    ("residual",        "Residual",                            ""),
]

WIDTHS = (35, 22) + (7,) * (2 * len(FREQUENCIES_GHZ))


def table(results):
    rule = "  ".join("=" * width for width in WIDTHS)
    header = ["Part", "Element"]
    for ghz in FREQUENCIES_GHZ:
        header += [f"Sch {ghz:.1f}", f"Ext {ghz:.1f}"]

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, WIDTHS)).rstrip()

    lines = [rule, line(header), rule]
    for figure, part, element in ROWS:
        if figure is None:
            lines.append(line([part]))
            continue
        cells = [part, element or "-"]
        for ghz in FREQUENCIES_GHZ:
            for kind in KINDS:
                value = results[kind, ghz].get(figure)
                cells.append("-" if value is None else f"{value * 1e3:.3f}")
        lines.append(line(cells))
    lines.append(rule)
    return lines


def document(results, commit, dirty):
    state = "dirty (tracked files differ from the commit)" if dirty else "clean"
    residual = max(abs(figures["residual"]) for figures in results.values())
    return [
        ".. Generated by scripts/loss_table.py (make losses); do not edit.",
        "",
        "Power loss by part",
        "==================",
        "",
        f"Run: commit {commit}, tree {state}, corner {CORNER}, carrier testbench at",
        f"{PIN_DBM} dBm available from 50 ohm.",
        "",
        "The columns Sch come from the schematic run (signoff sim --schematic). The columns",
        "Ext come from the extracted run, in which the power stage and the driver are",
        "simulated from their extracted layout (capacitance only). Parts inside the drawn",
        "cells are taken from the schematic run only, and each drawn cell's total is taken",
        "from its ports in both runs. Input match, interstage, output network and bias are",
        "schematic in both runs.",
        "",
        "Each figure is the mean power in mW over the last 10 carrier periods, the window of",
        "the carrier's own figures. A coil's loss is the mean of the voltage across it times",
        "the current of its first inductor. The power device's line holds its gate power,",
        "which is also shown on its own and is left out of the sum. The sum of the parts is",
        "set against the power taken from both supplies and delivered into RFIN, less the",
        f"power into the load at every harmonic. The largest residual is {residual * 1e3:.3f} mW.",
        "",
        "A drawn cell's total differs between the runs because the extracted wiring",
        "capacitance changes its drive, so the schematic parts share out the schematic total.",
        "",
        "The power lost in each part is given in the table below.",
        "",
    ] + table(results)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    build, out_rst = Path(sys.argv[1]).resolve(), Path(sys.argv[2])

    commit, dirty = revision_state()
    for kind, schematic in KINDS.items():
        copy_tree(build / kind)
        add_saves(build / kind / "benches" / "carrier.sp", schematic)

    jobs = [(build, kind, ghz) for kind in KINDS for ghz in FREQUENCIES_GHZ]
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        found = list(pool.map(point, jobs))
    failures = [error for _, _, _, error in found if error]
    if failures:
        sys.exit("loss_table: " + "\nloss_table: ".join(failures))
    results = {(kind, ghz): figures for kind, ghz, figures, _ in found}

    lines = document(results, commit, dirty)
    out_rst.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
