# ==============================================================================
# twoport.py  Rollett stability and two-port conversions
# ==============================================================================

import numpy as np


def _finite(value, what):
    value = np.asarray(value, dtype=complex)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{what} holds NaN or inf")
    return value


def _sweep(freq, *traces):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError("frequency must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(freq)):
        raise ValueError("frequency holds NaN or inf")
    for name, trace in traces:
        if np.shape(trace) != freq.shape:
            raise ValueError(f"{name} has shape {np.shape(trace)}, frequency has {freq.shape}")
    return freq


def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| at every point.

    K is inf where S12 S21 is zero (a unilateral two-port).
    """
    s11 = _finite(s11, "S11")
    s12 = _finite(s12, "S12")
    s21 = _finite(s21, "S21")
    s22 = _finite(s22, "S22")

    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    denominator = 2 * np.abs(s12 * s21)
    k = np.divide(numerator, denominator,
                  out=np.full(np.broadcast(numerator, denominator).shape, np.inf),
                  where=denominator != 0)
    return k, np.asarray(np.abs(delta))


def worst_stability(freq, s11, s12, s21, s22):
    """Lowest K and highest |Delta| over a sweep, with their frequencies."""
    freq = _sweep(freq, ("S11", s11), ("S12", s12), ("S21", s21), ("S22", s22))
    k, delta_abs = rollett(s11, s12, s21, s22)

    k_index = int(np.argmin(k))
    delta_index = int(np.argmax(delta_abs))
    return {
        "k_min":          float(k[k_index]),
        "k_min_freq":     float(freq[k_index]),
        "delta_max":      float(delta_abs[delta_index]),
        "delta_max_freq": float(freq[delta_index]),
    }


def _matrices(value, what):
    value = _finite(value, what)
    if value.ndim == 2:
        value = value[np.newaxis]
    if value.ndim != 3 or value.shape[1:] != (2, 2):
        raise ValueError(f"{what} must have shape (N, 2, 2), got {value.shape}")
    return value


def _reference(z0):
    if np.iscomplexobj(z0) or not np.isfinite(z0) or not z0 > 0:
        raise ValueError(f"reference impedance must be real and positive, got {z0}")
    return float(z0)


def s_from_z(z, z0=50.0):
    """S = (Z - z0 I)(Z + z0 I)^-1, same real z0 at both ports."""
    z = _matrices(z, "Z")
    z0 = _reference(z0)
    identity = np.eye(2)

    # Z - z0 I and Z + z0 I commute, so a left solve gives the same S
    return np.linalg.solve(z + z0 * identity, z - z0 * identity)


def s_from_y(y, z0=50.0):
    """S = (I - z0 Y)(I + z0 Y)^-1, same real z0 at both ports."""
    y = _matrices(y, "Y")
    z0 = _reference(z0)
    identity = np.eye(2)
    return np.linalg.solve(identity + z0 * y, identity - z0 * y)


def gate_conductance_min(freq, y):
    """Lowest real part of an admittance trace, and its frequency."""
    freq = _sweep(freq, ("admittance", y))
    y = _finite(y, "admittance")

    index = int(np.argmin(y.real))
    return float(y.real[index]), float(freq[index])
