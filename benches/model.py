#!/usr/bin/env python3
# ==============================================================================
# model.py  Behavioural model bench: drive sweep, fit, OP1dB, EVM
# ==============================================================================

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ccf_pa import model, power, spectrum  # noqa: E402
from ccf_pa.traces import TraceError, read_values, read_wrdata  # noqa: E402

FREQ = 2.4e9
R_SOURCE = 50.0
R_LOAD = 50.0

# ------------------------------------------------------------------------------
# Drive sweep
# ------------------------------------------------------------------------------

# 20 dB below the rated drive (0 dBm) up to +3 dBm in 1 dB steps. The first
# level settles the bias and the supply lead; later levels only move the
# class-AB operating point, which settles within a few periods.
PIN_DBM = np.arange(-20.0, 3.5, 1.0)
SETTLE_PERIODS = 60
STEP_PERIODS = 14
WINDOW_PERIODS = 10
SETTLE_CHECK_PERIODS = 4
POINTS_PER_PERIOD = 100

DECK = ROOT / "benches" / "model_sweep.sp"
TRACES = ["v(src)", "v(rfout)", "i(vdd)", "i(vpa)"]


class BenchError(RuntimeError):
    """The sweep could not be simulated or read."""


def step_ends():
    """End time of each drive level, in carrier periods."""
    return SETTLE_PERIODS + STEP_PERIODS * np.arange(PIN_DBM.size)


def envelope_pwl():
    """Source EMF peak against time: flat levels joined by one-period ramps."""
    emf = [math.sqrt(8 * R_SOURCE * power.watts(p)) for p in PIN_DBM]
    period = 1 / FREQ
    points = [(0.0, emf[0])]
    for level, end in zip(emf[1:], step_ends()[:-1]):
        points.append((end * period, points[-1][1]))
        points.append(((end + 1) * period, level))
    return points


def write_deck(folder):
    title, *body = DECK.read_text().splitlines()
    body = [line.replace("../circuits/", f"{ROOT}/circuits/") for line in body]
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in envelope_pwl())
    tstop = step_ends()[-1] / FREQ
    head = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param freq = {FREQ:.6e}",
        f".param points = {POINTS_PER_PERIOD}",
        f".param tstop = {tstop:.6e}",
        f"venv ENV 0 pwl({pwl})",
    ]
    path = folder / "sweep.sp"
    path.write_text("\n".join(head + body) + "\n")
    return path


def simulate(folder):
    deck = write_deck(folder)
    result = subprocess.run(["ngspice", "-b", "-o", "sweep.log", deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "sweep.log").read_text(errors="replace") if (folder / "sweep.log").exists() else ""
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {detail}")

    try:
        traces = read_wrdata(folder / "sweep.dat", TRACES)
    except TraceError as error:
        raise BenchError(str(error)) from None
    t_end = step_ends()[-1] / FREQ
    if traces["time"][-1] < t_end * (1 - 1e-6):
        raise BenchError(f"sweep.dat ends at {traces['time'][-1]:.4g} s, before {t_end:.4g} s")

    small = read_values(folder / "model_ac.txt")
    for name in ("gain_small_re", "gain_small_im"):
        if name not in small:
            raise BenchError(f"model_ac.txt has no value '{name}'")
    return traces, complex(small["gain_small_re"], small["gain_small_im"])


# ------------------------------------------------------------------------------
# Figures of each level
# ------------------------------------------------------------------------------

def measure(traces, vdd, vdd_pa):
    t = traces["time"]
    rows = []
    for end in step_ends() / FREQ:
        source = spectrum.phasors(t, traces["v(src)"], FREQ, (1,), WINDOW_PERIODS, end)[1]
        output = spectrum.phasors(t, traces["v(rfout)"], FREQ, (1,), WINDOW_PERIODS, end)[1]
        earlier = spectrum.phasors(t, traces["v(rfout)"], FREQ, (1,), SETTLE_CHECK_PERIODS,
                                   end - SETTLE_CHECK_PERIODS / FREQ)[1]
        later = spectrum.phasors(t, traces["v(rfout)"], FREQ, (1,), SETTLE_CHECK_PERIODS, end)[1]
        start = end - WINDOW_PERIODS / FREQ
        p_in = power.available_power_w(abs(source), R_SOURCE)
        p_out = power.load_power_w(abs(output), R_LOAD)
        p_dc = power.dc_power_w(t, [(vdd, -traces["i(vdd)"]), (vdd_pa, -traces["i(vpa)"])],
                                start, end)
        rows.append({
            "pin_dbm": power.dbm(p_in),
            "pout_dbm": power.dbm(p_out),
            "gain_db": power.gain_db(p_out, p_in),
            "phase_deg": math.degrees(np.angle(output / source)),
            "pdc_mw": 1e3 * p_dc,
            "pae_pct": power.pae_pct(p_out, p_in, p_dc),
            "settle_db": abs(20 * math.log10(abs(later) / abs(earlier))),
        })

    # unwrap so that the AM-PM fit sees a continuous phase
    phase = np.degrees(np.unwrap(np.radians([row["phase_deg"] for row in rows])))
    for row, value in zip(rows, phase):
        row["phase_deg"] = float(value)
    return rows


def write_sweep(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" for name, value in row.items()})


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def figures(sweep, gain_small):
    fitted = model.fit(sweep["pin_dbm"], sweep["pout_dbm"], sweep["phase_deg"], gain_small)
    op1db = model.op1db_dbm(sweep["pin_dbm"], sweep["pout_dbm"])
    op1db_model = model.model_op1db_dbm(fitted, sweep["pin_dbm"])
    evm = model.evm_of_model(fitted)
    pout_fit, phase_fit = fitted.gain_curve(sweep["pin_dbm"])

    result = {
        "op1db_error_db": abs(op1db_model - op1db),
        "evm_db": evm["evm_db"],
        "op1db_dbm": op1db,
        "op1db_model_dbm": op1db_model,
        "gain_small_db": 20 * math.log10(abs(gain_small)),
        "gain_low_db": sweep["pout_dbm"][0] - sweep["pin_dbm"][0],
        "fit_gain_rms_db": float(np.sqrt(np.mean((pout_fit - sweep["pout_dbm"]) ** 2))),
        "fit_phase_rms_deg": float(np.sqrt(np.mean((phase_fit - sweep["phase_deg"]) ** 2))),
        "evm_pout_avg_dbm": evm["pout_avg_dbm"],
        "evm_pin_avg_dbm": evm["pin_avg_dbm"],
        "evm_pin_peak_dbm": evm["pin_peak_dbm"],
        "evm_papr_db": evm["papr_db"],
        "sweep_pin_max_dbm": sweep["pin_dbm"][-1],
        "settle_db": float(np.max(sweep["settle_db"])),
    }
    result.update(fitted.parameters())
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_pa = float(os.environ["SIGNOFF_VDD_PA"])

    traces, gain_small = simulate(folder)
    write_sweep(measure(traces, vdd, vdd_pa), folder / "sweep.csv")
    sweep = model.read_sweep(folder / "sweep.csv")
    for name, value in figures(sweep, gain_small).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError, model.ModelError, KeyError) as error:
        sys.exit(f"model bench: {error}")
