#!/usr/bin/env python3
# ==============================================================================
# bus_resistance_run.py  Extracted carrier run with the drawn buses' resistance
# ==============================================================================
"""Run the carrier testbench on the extracted core once as signoff runs it, then
again with the power device's drain bus, source bus and gate resistance added
to its extracted netlist, and print both sets of figures.

The resistances are those that layout/power_stage.tcl computes from its
geometry and prints into build/gds/power_stage.log. Extraction here is
capacitance only, so no signoff row sees them.

usage: bus_resistance_run.py OUT_FOLDER CORNER FREQ
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "build" / "gds" / "power_stage.log"
FIGURES = ("pout_dbm", "gain_db", "pae_pct", "pdc_mw", "vds_peak_v", "driver_vds_peak_v")


def layout_resistances():
    if not LOG.is_file():
        sys.exit(f"bus_resistance_run: {LOG} is missing; run make layout first")
    text = LOG.read_text()
    found = {
        "drain": re.search(r"drain bus ([\d.]+) ohm", text),
        "source": re.search(r"source bus ([\d.]+) ohm", text),
        "gate": re.search(r"([\d.]+) ohm with the poly contacts", text),
    }
    missing = [name for name, match in found.items() if not match]
    if missing:
        sys.exit(f"bus_resistance_run: {LOG} gives no {', '.join(missing)} resistance")
    return {name: float(match.group(1)) for name, match in found.items()}


def add_resistances(cells, ohms):
    """Put the buses and the gate between the fingers and the cell's ports."""
    lines = cells.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt power_stage "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    for i in range(start + 1, end):
        fields = lines[i].split()
        if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_g5v0d10v5" and fields[2] == "gi":
            drain, source = (("D_BUS" if node == "D" else "VSS_BUS" if node == "VSS" else node)
                             for node in fields[1:4:2])
            fields[1:4] = [drain, "GI_POLY", source]
            lines[i] = " ".join(fields)
    lines[end:end] = [f"r_drain_bus  D_BUS   D   {ohms['drain']}",
                      f"r_source_bus VSS_BUS VSS {ohms['source']}",
                      f"r_gate       GI_POLY gi  {ohms['gate']}"]
    return "\n".join(lines) + "\n"


def figures(folder):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "carrier"],
                          cwd=folder, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, check=True).stdout
    values = dict(re.findall(r"^(\w+) = (\S+)$", post, flags=re.M))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        sys.exit(f"bus_resistance_run: {folder} printed no {', '.join(missing)}")
    return {name: float(values[name]) for name in FIGURES}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    out, corner, freq = Path(sys.argv[1]).resolve(), sys.argv[2], sys.argv[3]
    ohms = layout_resistances()

    shutil.rmtree(out, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/ccf_pa.toml", "carrier", "--corner", corner,
                    "--at", f"freq={freq}", "--at", "pin_dbm=0", "--samples", "0", "--out", str(out / "signoff")],
                   cwd=ROOT, capture_output=True, text=True)
    runs = list((out / "signoff" / "spec" / "carrier").glob("*"))
    if len(runs) != 1 or not (runs[0] / "carrier.dat").is_file():
        sys.exit(f"bus_resistance_run: the carrier run under {out} left no data")
    plain = runs[0]

    with_buses = out / "with_buses"
    shutil.copytree(plain, with_buses)
    cells = with_buses / "cells.spice"
    cells.write_text(add_resistances(cells.read_text(), ohms))
    for name in ("carrier.dat", "carrier_op.txt"):
        (with_buses / name).unlink()
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=with_buses, capture_output=True, check=True)

    print(f"corner {corner}, {float(freq) / 1e9:g} GHz, 0 dBm; added: drain bus {ohms['drain']} ohm, "
          f"source bus {ohms['source']} ohm, gate {ohms['gate']} ohm")
    before, after = figures(plain), figures(with_buses)
    print(f"{'figure':<20} {'extracted':>10} {'with buses':>11}")
    for name in FIGURES:
        print(f"{name:<20} {before[name]:>10.4g} {after[name]:>11.4g}")


if __name__ == "__main__":
    main()
