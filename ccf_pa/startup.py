# ==============================================================================
# startup.py  Turn-on time and idle figures of the startup bench
# ==============================================================================

import math
from pathlib import Path

import numpy as np

# A start is judged from the bias core, whose branch current shows across its
# source resistor (about 70 mV at tt). A core left in its zero state shows
# leakage only, well below a millivolt. The power-stage current must also end
# above a floor, which a mirror that is open or never reaches VG misses. It has
# no upper bound, because the hot fast crossings idle at 16 to 18 mA.
CORE_STARTED_V = 10e-3
IDLE_FLOOR_A = 1.0e-3

# RMS below this is solver residue, not output. It keeps a silent output a number.
RMS_FLOOR_V = 1.0e-9


class StartupError(ValueError):
    """A trace is missing, garbled or unusable for the measurement."""


# ------------------------------------------------------------------------------
# Trace checks
# ------------------------------------------------------------------------------

def check_trace(name, t, x):
    """Return t and x as float arrays, or raise naming the bad trace."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1:
        raise StartupError(f"{name}: trace is not one-dimensional")
    if len(t) < 2:
        raise StartupError(f"{name}: trace has fewer than two samples")
    if len(t) != len(x):
        raise StartupError(f"{name}: {len(x)} samples against {len(t)} time points")
    if not np.all(np.isfinite(t)):
        raise StartupError(f"{name}: time contains NaN or infinity")
    if not np.all(np.isfinite(x)):
        raise StartupError(f"{name}: trace contains NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise StartupError(f"{name}: time does not increase")
    return t, x


def read_traces(path, names):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise StartupError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise StartupError(f"{path}: missing trace(s) {', '.join(missing)}")

    try:
        table = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError:
        raise StartupError(f"{path}: garbled data row") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise StartupError(f"{path}: rows do not match the header")

    traces = {name: table[:, header.index(name)] for name in [header[0], *names]}
    traces["time"] = traces.pop(header[0])
    for name in names:
        check_trace(f"{path.name}: {name}", traces["time"], traces[name])
    return traces


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def window_mean(t, x, start, stop):
    """Time-weighted mean of x over start to stop."""
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, x)
    span = stop - start
    if span <= 0:
        raise StartupError("averaging window is empty")
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / span)


def final_value(t, x, final_fraction=0.10):
    """Mean over the last final_fraction of the record."""
    stop = t[-1]
    return window_mean(t, x, stop - final_fraction * (stop - t[0]), stop)


def crossing_time(t, x, level):
    """First time x rises through level, interpolated."""
    above = x >= level
    if above[0]:
        return float(t[0])
    if not np.any(above):
        raise StartupError(f"trace never reaches {level:.6g}")
    k = int(np.argmax(above))
    fraction = (level - x[k - 1]) / (x[k] - x[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


def settle_time(t, x, target, tolerance=0.10):
    """Last entry of x into target +-tolerance, or None if it ends outside."""
    band = tolerance * abs(target)
    outside = np.abs(x - target) > band
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(t[0])

    k = int(np.flatnonzero(outside)[-1])
    edge = target + band if x[k] > target else target - band
    fraction = (edge - x[k]) / (x[k + 1] - x[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def on_time_ns(t, i, t_edge, core, tolerance=0.10, final_fraction=0.10, name="current"):
    """Time from t_edge to the last entry of i into tolerance of its final value.

    core is the voltage across the bias core's source resistor, on the same
    time points. Where its final value is below CORE_STARTED_V, the final
    current is below IDLE_FLOOR_A, or i ends outside the band, the bias is
    taken as never started and the run length after t_edge is returned.
    The result is negative where i settled before t_edge.
    """
    t, i = check_trace(name, t, i)
    _, core = check_trace(f"{name} core", t, core)
    if not t[0] <= t_edge <= t[-1]:
        raise StartupError(f"{name}: edge at {t_edge:.6g} s lies outside the trace")
    run_length_ns = (t[-1] - t_edge) * 1e9

    if final_value(t, core, final_fraction) < CORE_STARTED_V:
        return run_length_ns
    final = final_value(t, i, final_fraction)
    if final < IDLE_FLOOR_A:
        return run_length_ns

    settled = settle_time(t, i, final, tolerance)
    if settled is None:
        return run_length_ns
    return (settled - t_edge) * 1e9


def rms_dbm(t, v, fraction=0.10, load_ohm=50.0, name="output"):
    """Power of v into load_ohm over the last fraction of the record, in dBm."""
    t, v = check_trace(name, t, v)
    stop = t[-1]
    mean_square = window_mean(t, v * v, stop - fraction * (stop - t[0]), stop)
    rms = max(math.sqrt(max(mean_square, 0.0)), RMS_FLOOR_V)
    return 10 * math.log10(rms * rms / load_ohm / 1e-3)
