# ==============================================================================
# network.py  Harmonic loads of the output network
# ==============================================================================

import math
import os

import numpy as np

from ccf_pa import gamma as ccf
from ccf_pa.traces import TraceError, read_values, read_wrdata


def loads(freq, y_network, y_device, f0):
    """Loads at f0, 2f0 and 3f0 seen by the intrinsic drain current.

    The device's drain capacitance is taken from its admittance at f0 and
    placed across the network; its output conductance belongs to the device
    and is left out."""
    index = {k: int(np.argmin(np.abs(freq - k * f0))) for k in (1, 2, 3)}
    for k, i in index.items():
        if not math.isclose(freq[i], k * f0, rel_tol=1e-6):
            raise TraceError(f"no point at {k} x {f0:.6g} Hz in the network sweep")
    cds = y_device[index[1]].imag / (2 * math.pi * f0)
    z = {k: 1 / (y_network[i] + 2j * math.pi * freq[i] * cds) for k, i in index.items()}
    return cds, z


def main(folder):
    values = read_values(os.path.join(folder, "network.txt"))
    if "freq" not in values:
        raise TraceError("network.txt has no value 'freq'")
    traces = read_wrdata(os.path.join(folder, "network.dat"), ["y_net", "y_dev"])
    cds, z = loads(traces["frequency"], traces["y_net"], traces["y_dev"], values["freq"])
    gamma = ccf.ccf_gamma(z[1])
    return {
        "cds_pf": cds * 1e12,
        "z1_re_ohm": z[1].real,
        "z1_im_ohm": z[1].imag,
        "z2_ohm": abs(z[2]),
        "z3_ohm": abs(z[3]),
        "gamma": gamma,
        "gamma_abs": abs(gamma),
        "idle_pa_ma": values["idle_pa_ma"],
    }
