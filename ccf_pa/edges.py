# ==============================================================================
# edges.py  Figures of the enable and disable edges with the carrier applied
# ==============================================================================

import math
import os

import numpy as np

from ccf_pa import spectrum
from ccf_pa.startup import crossing_time, window_mean
from ccf_pa.traces import TraceError, read_wrdata

FREQ = 2.4e9

# Sleep is reached once the whole supply current, averaged over whole carrier
# periods, stays below the specification's sleep current.
SLEEP_A = 10e-6

# Final values are means over the last ten carrier periods of the record.
FINAL_PERIODS = 10

EN = "v(en)"
PA_DRAIN = "v(xdut.d)"
DRIVER_DRAIN = "v(xdut.drv)"
DRIVER_GATE = "v(xdut.in)"
DRIVER_SUPPLY = "v(xdut.vdrv)"
DRIVER_BIAS = "v(xdut.vbd)"
PA_GATE = "v(xdut.vg)"
MIRROR_GATE = "v(xdut.xdrv.pref)"
VDD_CURRENT = "i(vdd)"
VDD_PA_CURRENT = "i(vpa)"


def falling_time(t, x, level):
    """First time x falls through level, interpolated."""
    return crossing_time(t, -np.asarray(x, dtype=float), -level)


def supply_current(traces):
    """Whole current drawn from VDD and VDD_PA; ngspice sources give it negative."""
    return -(traces[VDD_CURRENT] + traces[VDD_PA_CURRENT])


def period_means(t, x, start, f0):
    """Mean of x over each whole carrier period from start to the record's end.

    Returns the end time of each period and its mean.
    """
    period = 1.0 / f0
    count = int(math.floor((t[-1] - start) / period * (1 + 1e-9)))
    if count < 1:
        raise TraceError("the record holds no whole carrier period after the edge")
    ends = start + period * np.arange(1, count + 1)
    means = np.array([window_mean(t, x, end - period, end) for end in ends])
    return ends, means


def sleep_time_ns(t, current, t_edge, f0, limit=SLEEP_A):
    """Time from t_edge to the end of the last period whose mean is at or over limit.

    Returns (time in ns, reached). Where the last period of the record is still
    at or over the limit, the supply has not let go within the record: the time
    returned is the record's length after the edge and reached is False.
    """
    ends, means = period_means(t, current, t_edge, f0)
    return sleep_time_ns_of_means(ends, means, t_edge, limit)


def sleep_time_ns_of_means(ends, means, t_edge, limit=SLEEP_A):
    """sleep_time_ns on period means already taken."""
    over = np.nonzero(means >= limit)[0]
    if over.size == 0:
        return 0.0, True
    last = int(over[-1])
    if last == means.size - 1:
        return (ends[-1] - t_edge) * 1e9, False
    return (ends[last] - t_edge) * 1e9, True


def final_mean(t, x, f0, periods=FINAL_PERIODS):
    """Mean of x over the last whole periods of the record."""
    start, end = spectrum.window(t, f0, periods)
    return window_mean(t, x, start, end)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def enable(folder, f0=FREQ):
    names = [EN, PA_DRAIN, DRIVER_DRAIN, DRIVER_GATE, DRIVER_SUPPLY, DRIVER_BIAS, PA_GATE,
             VDD_CURRENT, VDD_PA_CURRENT]
    traces = read_wrdata(os.path.join(folder, "enable_edge.dat"), names)
    t = traces["time"]
    vdd = traces[EN][-1]
    t_edge = crossing_time(t, traces[EN], 0.5 * vdd)
    end = t[-1]
    return {
        "driver_vds_peak_v": spectrum.peak(t, traces[DRIVER_DRAIN], t_edge, end),
        "driver_vgd_peak_v": spectrum.peak(
            t, np.abs(traces[DRIVER_GATE] - traces[DRIVER_DRAIN]), t_edge, end),
        "vds_peak_v": spectrum.peak(t, traces[PA_DRAIN], t_edge, end),
        "vdrv_peak_v": spectrum.peak(t, traces[DRIVER_SUPPLY], t_edge, end),
        "vdrv_final_v": final_mean(t, traces[DRIVER_SUPPLY], f0),
        "vbd_peak_v": spectrum.peak(t, traces[DRIVER_BIAS], t_edge, end),
        "vbd_final_v": final_mean(t, traces[DRIVER_BIAS], f0),
        "vg_peak_v": spectrum.peak(t, traces[PA_GATE], t_edge, end),
        "vg_final_v": final_mean(t, traces[PA_GATE], f0),
        "idd_vdd_final_ma": -1e3 * final_mean(t, traces[VDD_CURRENT], f0),
        "idd_pa_final_ma": -1e3 * final_mean(t, traces[VDD_PA_CURRENT], f0),
        "record_after_edge_ns": (end - t_edge) * 1e9,
    }


def disable(folder, f0=FREQ):
    names = [EN, DRIVER_SUPPLY, DRIVER_BIAS, PA_GATE, VDD_CURRENT, VDD_PA_CURRENT]
    traces = read_wrdata(os.path.join(folder, "disable_edge.dat"), names)
    t = traces["time"]
    vdd = traces[EN][0]
    t_edge = falling_time(t, traces[EN], 0.5 * vdd)
    current = supply_current(traces)
    ends, means = period_means(t, current, t_edge, f0)
    off_ns, reached = sleep_time_ns_of_means(ends, means, t_edge)
    before = window_mean(t, current, t_edge - FINAL_PERIODS / f0, t_edge)
    return {
        "off_ns": off_ns,
        "off_reached": 1.0 if reached else 0.0,
        "idd_on_ma": 1e3 * before,
        "idd_end_ua": 1e6 * means[-1],
        "vdd_pa_swing_ua": 1e6 * spectrum.peak(
            t, np.abs(traces[VDD_PA_CURRENT]), ends[-1] - FINAL_PERIODS / f0, ends[-1]),
        "vdrv_end_v": traces[DRIVER_SUPPLY][-1],
        "vbd_end_v": traces[DRIVER_BIAS][-1],
        "vg_end_v": traces[PA_GATE][-1],
        "record_after_edge_ns": (t[-1] - t_edge) * 1e9,
    }
