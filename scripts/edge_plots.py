# ==============================================================================
# edge_plots.py  Enable and disable edges with the carrier applied
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ccf_pa import edges  # noqa: E402
from ccf_pa.traces import read_wrdata  # noqa: E402

CORNERS = (("fast_cold", "C3"), ("slow_cold", "C0"))
BEFORE_NS = 5.0


def load(spec, bench, corner):
    path = os.path.join(spec, bench, corner, f"{bench}.dat")
    if not os.path.isfile(path):
        raise SystemExit(f"{path} not found: run the sign-off first")
    return read_wrdata(path)


def period_trace(t, x, t_edge):
    """Means over whole carrier periods from the edge, with the period before it."""
    start = t_edge - BEFORE_NS * 1e-9
    ends, means = edges.period_means(t, x, start, edges.FREQ)
    return (ends - 0.5 / edges.FREQ - t_edge) * 1e9, means


def plot_edge(column, run, t_edge, corner, colour, log_current):
    """Driver drain, VDRV and VBD, and the period-averaged supply current."""
    t_ns = (run["time"] - t_edge) * 1e9
    column[0].plot(t_ns, run[edges.DRIVER_DRAIN], color=colour, linewidth=0.3, label=corner)
    column[1].plot(t_ns, run[edges.DRIVER_SUPPLY], color=colour, linewidth=1,
                   label=f"VDRV, {corner}")
    column[1].plot(t_ns, run[edges.DRIVER_BIAS], color=colour, linewidth=1, linestyle="--",
                   label=f"VBD, {corner}")
    period_ns, supply = period_trace(run["time"], edges.supply_current(run), t_edge)
    if log_current:
        column[2].semilogy(period_ns, np.clip(supply, 1e-8, None) * 1e6, color=colour,
                           linewidth=1, label=corner)
    else:
        column[2].plot(period_ns, supply * 1e3, color=colour, linewidth=1, label=corner)


def main(spec, png):
    figure, axes = plt.subplots(3, 2, figsize=(9, 6.4), sharex="col")

    for corner, colour in CORNERS:
        run = load(spec, "enable_edge", corner)
        t_edge = edges.crossing_time(run["time"], run[edges.EN], 0.5 * run[edges.EN][-1])
        plot_edge(axes[:, 0], run, t_edge, corner, colour, log_current=False)

        run = load(spec, "disable_edge", corner)
        t_edge = edges.falling_time(run["time"], run[edges.EN], 0.5 * run[edges.EN][0])
        plot_edge(axes[:, 1], run, t_edge, corner, colour, log_current=True)

    axes[0, 0].axhline(2.2, color="grey", linewidth=0.6, linestyle=":")
    axes[0, 1].axhline(2.2, color="grey", linewidth=0.6, linestyle=":")
    axes[2, 1].axhline(edges.SLEEP_A * 1e6, color="grey", linewidth=0.6, linestyle=":")
    axes[2, 1].axvline(300, color="grey", linewidth=0.6, linestyle=":")
    axes[2, 1].set_ylim(1e-2, None)

    axes[0, 0].set_title("EN rising", fontsize=9)
    axes[0, 1].set_title("EN falling", fontsize=9)
    axes[0, 0].set_ylabel("driver drain (V)")
    axes[1, 0].set_ylabel("VDRV, VBD (V)")
    axes[2, 0].set_ylabel("supply current (mA)")
    axes[2, 1].set_ylabel("supply current (uA)")
    for column in (0, 1):
        axes[2, column].set_xlabel("time from the EN edge (ns)")
        for row in range(3):
            axes[row, column].grid(True, linewidth=0.3)
            axes[row, column].legend(fontsize=6, loc="best")

    figure.suptitle("+3 dBm at 2.4 GHz: enable_edge and disable_edge testbenches of the last whole "
                    "sign-off run,\nextracted power stage and driver, rest schematic; supply "
                    "current averaged over carrier periods; rows dotted", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: edge_plots.py SIGNOFF_SPEC_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
