# ==============================================================================
# losses.py  Power lost in each part of the amplifier
# ==============================================================================

"""Every figure is the mean of v*i over the window of the carrier's figures.
Currents come from inductor branches, resistor bodies, the series capacitor
xcs and, on nodes without RF, device channels. A device's [id] leaves out its
charge currents, so the terminal currents of xm1 and xm are found by KCL from
the other elements on their nodes. Ideal capacitors take no mean power in the
steady state, so the capacitor currents that KCL leaves out do not change the
mean."""

import os

import numpy as np

from ccf_pa import power, spectrum
from ccf_pa.carrier import R_LOAD, R_SOURCE, WINDOW_PERIODS
from ccf_pa.traces import TraceError, read_values, read_wrdata

DATA_FILE = "losses.dat"
OPERATING_FILE = "carrier_op.txt"

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
STOPPERS = 15


def _coil(path):
    return f"l.{path}.l0#branch"


def _poly_resistor(path):
    return f"@r.{path}.x0.rbody[i]"


def _channel(path, model):
    return f"@m.{path}.m{model}[id]"


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

# Outside the drawn cells, so the same names hold in both runs. A pfet's [id]
# is the channel current from source to drain, positive when it conducts.
PORT_TRACES = {
    "src":      "v(src)",
    "rfin":     "v(rfin)",
    "rfout":    "v(rfout)",
    "vdd_pa":   "v(vdd_pa)",
    "ni":       "v(xdut.xim.ni)",
    "in":       "v(xdut.in)",
    "drv":      "v(xdut.drv)",
    "vdrv":     "v(xdut.vdrv)",
    "g":        "v(xdut.g)",
    "nb_gate":  "v(xdut.xis.nb)",
    "d":        "v(xdut.d)",
    "n2":       "v(xdut.xon.n2)",
    "m":        "v(xdut.xon.m)",
    "nb_out":   "v(xdut.xon.nb)",
    "ndmp":     "v(xdut.xon.ndmp)",
    "vg":       "v(xdut.vg)",
    "vbd":      "v(xdut.vbd)",
    "i_vdd":    "i(vdd)",
    "i_vpa":    "i(vpa)",
    "xlin":     _coil("xdut.xim.xlin"),
    "xlf":      _coil("xdut.xis.xlf"),
    "xlg":      _coil("xdut.xis.xlg"),
    "xld":      _coil("xdut.xon.xld"),
    "xl2":      _coil("xdut.xon.xl2"),
    "xls":      _coil("xdut.xon.xls"),
    "xlb":      _coil("xdut.xon.xlb"),
    "xcs":      "@c.xdut.xis.xcs.c1[i]",
    "xrdmp":    "@r.xdut.xon.xrdmp.r0[i]",
}

# pfets of the bias with their source on VDD; xmpg feeds VG and xmpd VBD
BIAS_SUPPLY = ("xmip", "xmp1", "xmp2", "xmsu", "xmpe", "xmpg", "xmpd")
PORT_TRACES.update({f"bias_{name}": _channel(f"xdut.xbias.{name}", PFET)
                    for name in BIAS_SUPPLY})

# Inside the drawn cells, so only the schematic run has them.
CELL_TRACES = {
    "gi":          "v(xdut.xps.gi)",
    "pref":        "v(xdut.xdrv.pref)",
    "xrf":         _poly_resistor("xdut.xdrv.xrf"),
    "xrg":         _poly_resistor("xdut.xps.xrg"),
    "xmr_driver":  _channel("xdut.xdrv.xmr", NFET),
    "xmnr":        _channel("xdut.xdrv.xmnr", NFET),
    "xmpr":        _channel("xdut.xdrv.xmpr", PFET),
    "xmr_stage":   _channel("xdut.xps.xmr", NFET_5V),
}
CELL_TRACES.update({f"xrs{k}": _poly_resistor(f"xdut.xps.xrs{k}")
                    for k in range(1, STOPPERS + 1)})


def vectors(schematic):
    """The vectors that a run must save, in the order they are written."""
    names = list(PORT_TRACES.values())
    if schematic:
        names += list(CELL_TRACES.values())
    return names


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

OUTSIDE_PARTS = ("bias", "xlin", "xcin", "xlf", "xlg", "interstage_caps",
                 "xld", "xl2", "xls", "xlb", "xrdmp", "output_caps", "lead")
DRIVER_PARTS = ("mirror", "driver_device", "xrf", "reference")
STAGE_PARTS = ("xrg", "stoppers", "device", "replica")

# The parts that add up to the power taken in, once each.
SCHEMATIC_SUM = OUTSIDE_PARTS + DRIVER_PARTS + STAGE_PARTS
EXTRACTED_SUM = OUTSIDE_PARTS + ("driver_ports", "stage_ports")


def mean_power(t, v, i, f0, periods=WINDOW_PERIODS):
    """Mean of v*i over the last whole carrier periods of the trace."""
    start, end = spectrum.window(t, f0, periods)
    return power.dc_power_w(t, [(v, i)], start, end)


def _averager(t, f0):
    return lambda v, i: mean_power(t, v, i, f0)


def supplies(t, x, f0, vdd, vdd_pa):
    """Power taken from each supply and source, and given to the load."""
    mean = _averager(t, f0)

    # supply currents are negative out of ngspice sources
    source = spectrum.phasors(t, x["src"], f0, (1,), WINDOW_PERIODS)[1]
    output = spectrum.phasors(t, x["rfout"], f0, (1,), WINDOW_PERIODS)[1]
    return {
        "p_vdd":          mean(vdd, -x["i_vdd"]),
        "p_vdd_pa":       mean(vdd_pa, -x["i_vpa"]),
        "p_in_available": power.available_power_w(abs(source), R_SOURCE),
        "p_in":           mean(x["rfin"], (x["src"] - x["rfin"]) / R_SOURCE),
        "p_out":          power.load_power_w(abs(output), R_LOAD),
        "p_load":         mean(x["rfout"], x["rfout"] / R_LOAD),
    }


def outside_parts(t, x, f0, vdd, vdd_pa):
    """Bias, input match, interstage, output network and supply lead."""
    mean = _averager(t, f0)

    bias_supply = sum(x[f"bias_{name}"] for name in BIAS_SUPPLY)
    bypass = -x["i_vpa"] - x["xld"] - x["xrdmp"]
    return {
        # VDD in, less what leaves on VG and VBD
        "bias": (mean(vdd, bias_supply) - mean(x["vg"], x["bias_xmpg"])
                 - mean(x["vbd"], x["bias_xmpd"])),

        "xlin": mean(x["ni"] - x["in"], x["xlin"]),
        "xcin": mean(x["rfin"] - x["ni"], x["xlin"]),

        "xlf": mean(x["vdrv"] - x["drv"], x["xlf"]),
        "xlg": mean(x["g"] - x["nb_gate"], x["xlg"]),
        "interstage_caps": mean(x["drv"] - x["g"], x["xcs"]) + mean(x["nb_gate"], x["xlg"]),

        "xld": mean(x["vdd_pa"] - x["d"], x["xld"]),
        "xl2": mean(x["d"] - x["n2"], x["xl2"]),
        "xls": mean(x["d"] - x["m"], x["xls"]),
        "xlb": mean(x["nb_out"] - x["rfout"], x["xlb"]),
        "xrdmp": mean(x["vdd_pa"] - x["ndmp"], x["xrdmp"]),

        # xc2, xcp, xcb, xcbp and xcdmp, each from its own branch
        "output_caps": (mean(x["n2"], x["xl2"]) + mean(x["m"], x["xls"] - x["xlb"])
                        + mean(x["m"] - x["nb_out"], x["xlb"])
                        + mean(x["vdd_pa"], bypass) + mean(x["ndmp"], x["xrdmp"])),

        # package lead of the testbench, its source held at vdd_pa
        "lead": mean(vdd_pa - x["vdd_pa"], -x["i_vpa"]),
    }


def port_totals(t, x, f0, vdd):
    """Power into the driver and into the power stage through their ports."""
    mean = _averager(t, f0)

    bias_supply = sum(x[f"bias_{name}"] for name in BIAS_SUPPLY)
    driver_supply = -x["i_vdd"] - bias_supply
    driver_drain = x["xlf"] - x["xcs"]
    gate = x["xcs"] - x["xlg"]
    drain = x["xld"] - x["xl2"] - x["xls"]
    return {
        "driver_ports": (mean(vdd, driver_supply) + mean(x["in"], x["xlin"])
                         + mean(x["vbd"], x["bias_xmpd"]) + mean(x["drv"], driver_drain)
                         - mean(x["vdrv"], x["xlf"])),
        "stage_ports": (mean(x["g"], gate) + mean(x["d"], drain)
                        + mean(x["vg"], x["bias_xmpg"])),
    }


def cell_parts(t, x, f0, vdd):
    """Parts inside the driver and the power stage, schematic run only."""
    mean = _averager(t, f0)

    stoppers = sum(x[f"xrs{k}"] for k in range(1, STOPPERS + 1))
    driver_drain = x["xlf"] - x["xrf"] - x["xcs"]
    driver_gate = x["xlin"] + x["xrf"]
    drain = x["xld"] - x["xl2"] - x["xls"]
    gate = mean(x["gi"], stoppers + x["xrg"])

    # xm1 and xm by KCL at their drain and gate nodes
    parts = {
        # xmps less the bypass capacitor, which takes no mean power
        "mirror": mean(vdd - x["vdrv"], x["xlf"]),
        "driver_device": mean(x["drv"], driver_drain) + mean(x["in"], driver_gate),
        "xrf": mean(x["drv"] - x["in"], x["xrf"]),
        "reference": (mean(x["vbd"], x["xmr_driver"]) + mean(x["pref"], x["xmnr"])
                      + mean(vdd - x["pref"], x["xmpr"])),

        "xrg": mean(x["vg"] - x["gi"], x["xrg"]),
        "stoppers": mean(x["g"] - x["gi"], stoppers),
        # device holds the gate power too, so gate stays out of the sums
        "gate": gate,
        "device": mean(x["d"], drain) + gate,
        "replica": mean(x["vg"], x["xmr_stage"]),
    }
    parts["driver_parts"] = sum(parts[name] for name in DRIVER_PARTS)
    parts["stage_parts"] = sum(parts[name] for name in STAGE_PARTS)
    return parts


def balance(figures, summed):
    """Sum of the parts against the power taken in, and what is left over."""
    missing = [name for name in summed if name not in figures]
    if missing:
        raise KeyError(f"no figure for part(s) {', '.join(missing)}")
    parts = sum(figures[name] for name in summed)
    taken = figures["p_vdd"] + figures["p_vdd_pa"] + figures["p_in"] - figures["p_load"]
    return {"sum": parts, "taken": taken, "residual": parts - taken}


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def read_run(folder, schematic):
    """Time, traces by short name and the operating point of one run."""
    operating = read_values(os.path.join(folder, OPERATING_FILE))
    for name in ("freq", "vdd", "vdd_pa"):
        if name not in operating:
            raise TraceError(f"{folder}/{OPERATING_FILE} has no value '{name}'")

    names = dict(PORT_TRACES)
    if schematic:
        names.update(CELL_TRACES)
    traces = read_wrdata(os.path.join(folder, DATA_FILE), list(names.values()))
    x = {short: traces[long] for short, long in names.items()}
    return traces["time"], x, operating


def evaluate(folder, schematic):
    """Every figure of one run in W, with its balance."""
    t, x, operating = read_run(folder, schematic)
    f0, vdd, vdd_pa = operating["freq"], operating["vdd"], operating["vdd_pa"]

    figures = supplies(t, x, f0, vdd, vdd_pa)
    figures.update(outside_parts(t, x, f0, vdd, vdd_pa))
    figures.update(port_totals(t, x, f0, vdd))
    if schematic:
        figures.update(cell_parts(t, x, f0, vdd))
    figures.update(balance(figures, SCHEMATIC_SUM if schematic else EXTRACTED_SUM))

    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise TraceError(f"{folder}: {', '.join(bad)} not finite")
    return figures
