# ==============================================================================
# carrier.py  Figures of the carrier testbench
# ==============================================================================

import math
import os

import numpy as np

from ccf_pa import gamma as ccf
from ccf_pa import power, spectrum
from ccf_pa.traces import TraceError, read_values, read_wrdata

WINDOW_PERIODS = 10
R_SOURCE = 50.0
R_LOAD = 50.0

SOURCE = "v(src)"
OUTPUT = "v(rfout)"
DRAIN = "v(xdut.d)"
GATE = "v(xdut.g)"
DRIVER_DRAIN = "v(xdut.drv)"
DRIVER_GATE = "v(xdut.in)"
VDD_CURRENT = "i(vdd)"
VDD_PA_CURRENT = "i(vpa)"

# Currents of the coils that meet the drain node; their sum is the current
# into the power_stage drain port, so no meter sits in the circuit.
FEED_COIL = "l.xdut.xon.xld.l0#branch"
TRAP_COIL = "l.xdut.xon.xl2.l0#branch"
MATCH_COIL = "l.xdut.xon.xls.l0#branch"

# The driver's feed coil carries the driver device's whole DC current, since
# Rf ends on a DC-blocked gate.
DRIVER_FEED = "l.xdut.xis.xlf.l0#branch"

TRACES = [SOURCE, OUTPUT, DRAIN, GATE, DRIVER_DRAIN, DRIVER_GATE,
          VDD_CURRENT, VDD_PA_CURRENT, FEED_COIL, TRAP_COIL, MATCH_COIL, DRIVER_FEED]


def drain_current(traces):
    """Current into the power-stage drain port, by KCL at the drain node."""
    return traces[FEED_COIL] - traces[TRAP_COIL] - traces[MATCH_COIL]


def harmonics(t, v_drain, i_drain, f0, cds, end=None):
    """Drain voltage, intrinsic current and load at f0, 2f0 and 3f0."""
    v = spectrum.phasors(t, v_drain, f0, (1, 2, 3), WINDOW_PERIODS, end)
    i = spectrum.phasors(t, i_drain, f0, (1, 2, 3), WINDOW_PERIODS, end)
    rows = {}
    for k in (1, 2, 3):
        i_int = ccf.intrinsic_current(i[k], v[k], k, f0, cds)
        rows[k] = dict(v=v[k], i=i_int, z=ccf.load_impedance(v[k], i_int))
    return rows


def harmonic_dbc(t, v_out, f0, k):
    """Harmonic k of the output against its fundamental, in dB."""
    v = spectrum.phasors(t, v_out, f0, (1, k), WINDOW_PERIODS)
    if abs(v[1]) == 0 or abs(v[k]) == 0:
        raise TraceError(f"output fundamental or harmonic {k} is exactly zero")
    return 20 * math.log10(abs(v[k]) / abs(v[1]))


def evaluate(t, traces, f0, vdd, vdd_pa, cds, gain_ss_db):
    start, end = spectrum.window(t, f0, WINDOW_PERIODS)

    source = spectrum.phasors(t, traces[SOURCE], f0, (1,), WINDOW_PERIODS)[1]
    output = spectrum.phasors(t, traces[OUTPUT], f0, (1,), WINDOW_PERIODS)[1]
    p_in = power.available_power_w(abs(source), R_SOURCE)
    p_out = power.load_power_w(abs(output), R_LOAD)

    # supply currents are negative out of ngspice sources
    p_dc = power.dc_power_w(t, [(vdd, -traces[VDD_CURRENT]),
                                (vdd_pa, -traces[VDD_PA_CURRENT])], start, end)
    i_drain = drain_current(traces)
    v_drain = traces[DRAIN]
    v_gate = traces[GATE]
    in_window = (t >= start) & (t <= end)

    rows = harmonics(t, v_drain, i_drain, f0, cds)
    gain = power.gain_db(p_out, p_in)
    figures = {
        "pout_dbm": power.dbm(p_out),
        "pin_avail_dbm": power.dbm(p_in),
        "gain_db": gain,
        "compression_db": gain_ss_db - gain,
        "pae_pct": power.pae_pct(p_out, p_in, p_dc),
        "pdc_mw": p_dc * 1e3,
        "drain_eff_pct": 100 * p_out / p_dc,
        "vds_peak_v": spectrum.peak(t, v_drain, start, end),
        "vgd_peak_v": spectrum.peak(t, np.abs(v_gate - v_drain), start, end),
        "driver_vds_peak_v": spectrum.peak(t, traces[DRIVER_DRAIN], start, end),
        "driver_vgd_peak_v": spectrum.peak(
            t, np.abs(traces[DRIVER_GATE] - traces[DRIVER_DRAIN]), start, end),
        "idd_pa_dc_ma": 1e3 * float(np.mean(-traces[VDD_PA_CURRENT][in_window])),
        "idd_driver_dc_ma": 1e3 * power.dc_power_w(t, [(1.0, traces[DRIVER_FEED])], start, end),
        "idd_pa_peak_ma": 1e3 * spectrum.peak(t, i_drain, start, end),
        "settle_db": spectrum.settle_db(t, traces[OUTPUT], f0, WINDOW_PERIODS),
        "h2_dbc": harmonic_dbc(t, traces[OUTPUT], f0, 2),
        "h3_dbc": harmonic_dbc(t, traces[OUTPUT], f0, 3),
        "cds_pf": cds * 1e12,
    }
    for k, row in rows.items():
        figures[f"vd{k}_v"] = abs(row["v"])
        figures[f"id{k}_ma"] = 1e3 * abs(row["i"])
        figures[f"z{k}_ohm"] = abs(row["z"])
    figures["z1_re_ohm"] = rows[1]["z"].real
    figures["z1_im_ohm"] = rows[1]["z"].imag
    figures["gamma"] = ccf.ccf_gamma(rows[1]["z"])
    return figures


def main(folder):
    operating = read_values(os.path.join(folder, "carrier_op.txt"))
    for name in ("freq", "vdd", "vdd_pa", "cds_pf", "gain_ss_db", "idle_pa_ma"):
        if name not in operating:
            raise TraceError(f"carrier_op.txt has no value '{name}'")
    traces = read_wrdata(os.path.join(folder, "carrier.dat"), TRACES)
    figures = evaluate(traces["time"], traces, operating["freq"], operating["vdd"],
                       operating["vdd_pa"], operating["cds_pf"] * 1e-12,
                       operating["gain_ss_db"])
    figures["idle_pa_ma"] = operating["idle_pa_ma"]
    figures["gain_ss_db"] = operating["gain_ss_db"]
    return figures
