# ==============================================================================
# spectrum.py  Harmonic phasors over whole carrier periods
# ==============================================================================

"""A real signal is x(t) = Re(sum_k X_k exp(j k w0 t)), so X_k is the peak
phasor of harmonic k referred to t = 0, and X_0 is the mean."""

import math

import numpy as np

from ccf_pa.traces import TraceError

SAMPLES_PER_HARMONIC_PERIOD = 64


def _trace(t, x=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise TraceError("time trace must be one-dimensional with at least two points")
    if not np.all(np.isfinite(t)):
        raise TraceError("time trace holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise TraceError("time trace is not strictly increasing")
    if x is None:
        return t

    if np.iscomplexobj(x):
        raise TraceError("signal trace must be real")
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise TraceError(f"signal has {x.size} points, time has {t.size}")
    if not np.all(np.isfinite(x)):
        raise TraceError("signal trace holds NaN or inf")
    return t, x


def _whole_periods(periods):
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    return int(periods)


def _check_span(t, t_start, t_end):
    if not t_end > t_start:
        raise ValueError(f"window ends at {t_end:.6g} s, before its start at {t_start:.6g} s")
    slack = 1e-9 * (t_end - t_start)
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise TraceError(
            f"window {t_start:.6g} to {t_end:.6g} s is outside the trace "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")


def window(t, f0, periods, end=None):
    """Start and end of the last whole carrier periods before end."""
    t = _trace(t)
    periods = _whole_periods(periods)
    if not f0 > 0:
        raise ValueError(f"carrier frequency must be positive, got {f0}")

    t_end = t[-1] if end is None else float(end)
    t_start = t_end - periods / f0
    if t_start < t[0] - 1e-9 / f0:
        raise TraceError(
            f"trace from {t[0]:.6g} to {t[-1]:.6g} s is shorter than {periods} "
            f"periods of {f0:.6g} Hz ending at {t_end:.6g} s")
    _check_span(t, t_start, t_end)
    return float(t_start), float(t_end)


def window_samples(t, x, t_start, t_end):
    """The samples inside the window, with the edges interpolated."""
    t, x = _trace(t, x)
    _check_span(t, t_start, t_end)

    inside = (t > t_start) & (t < t_end)
    t_window = np.concatenate(([t_start], t[inside], [t_end]))
    x_window = np.interp(t_window, t, x)
    return t_window, x_window


def phasors(t, x, f0, harmonics=(0, 1, 2, 3), periods=10, end=None):
    """Peak phasors X_k of x over the last whole periods of f0."""
    t, x = _trace(t, x)
    harmonics = [int(k) for k in harmonics]
    if any(k < 0 for k in harmonics):
        raise ValueError(f"harmonic numbers must be zero or positive, got {harmonics}")
    t_start, t_end = window(t, f0, periods, end)
    periods = _whole_periods(periods)

    # Resample at least as densely as the simulator stepped, so that the
    # uniform grid never discards an edge of the original trace.
    highest = max(harmonics + [1])
    inside = np.count_nonzero((t >= t_start) & (t <= t_end))
    per_period = max(SAMPLES_PER_HARMONIC_PERIOD * highest, math.ceil(inside / periods))
    count = per_period * periods
    t_grid = t_start + (t_end - t_start) * np.arange(count) / count
    x_grid = np.interp(t_grid, t, x)

    # projection over whole periods
    omega = 2 * math.pi * f0
    result = {}
    for k in harmonics:
        basis = np.exp(-1j * k * omega * t_grid)
        weight = 1.0 if k == 0 else 2.0
        result[k] = complex(weight * np.mean(x_grid * basis))
    return result


def settle_db(t, x, f0, periods=10):
    """Change of the fundamental between the last two windows, in dB."""
    t, x = _trace(t, x)
    periods = _whole_periods(periods)

    last = abs(phasors(t, x, f0, (1,), periods)[1])
    before = abs(phasors(t, x, f0, (1,), periods, end=t[-1] - periods / f0)[1])
    if last == 0 or before == 0:
        raise TraceError("fundamental is zero in one of the settling windows")
    return abs(20 * math.log10(last / before))


def peak(t, x, t_start, t_end):
    """Largest value of x within the window."""
    _, x_window = window_samples(t, x, t_start, t_end)
    return float(np.max(x_window))
