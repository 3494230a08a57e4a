# ==============================================================================
# stability.py  Figures of the stability testbench
# ==============================================================================

import os

from ccf_pa import twoport
from ccf_pa.traces import TraceError, read_values, read_wrdata

S_TRACES = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]


def main(folder):
    values = read_values(os.path.join(folder, "stability.txt"))
    if "vg_v" not in values:
        raise TraceError("stability.txt has no value 'vg_v'")
    s = read_wrdata(os.path.join(folder, "stability_s.dat"), S_TRACES)
    y = read_wrdata(os.path.join(folder, "stability_y.dat"), ["y_gate"])

    worst = twoport.worst_stability(s["frequency"], s["S_1_1"], s["S_1_2"],
                                    s["S_2_1"], s["S_2_2"])
    g_min, f_g = twoport.gate_conductance_min(y["frequency"], y["y_gate"])
    return {
        "k_min": worst["k_min"],
        "k_min_ghz": worst["k_min_freq"] / 1e9,
        "delta_max": worst["delta_max"],
        "delta_max_ghz": worst["delta_max_freq"] / 1e9,
        "gate_g_min_ms": g_min * 1e3,
        "gate_g_min_ghz": f_g / 1e9,
        "vg_v": values["vg_v"],
    }
