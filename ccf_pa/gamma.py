# ==============================================================================
# gamma.py  Load at the intrinsic drain and the CCF parameter
# ==============================================================================

"""The continuous class-F load is Z1 = (2/sqrt(3)) R_CCF + j R_CCF gamma, from
"A 25-35 GHz Neutralized Continuous Class-F CMOS Power Amplifier for 5G Mobile
Communications Achieving 26% Modulation PAE at 1.5 Gb/s and 46.4% Peak PAE",
section II, eq. (2). Phasors use exp(+j w t), so an inductive fundamental
load gives a positive gamma."""

import math

import numpy as np


def _finite(value, what):
    value = np.asarray(value)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{what} holds NaN or inf: {value}")
    return value


def _scalar(value):
    return value.item() if np.ndim(value) == 0 else value


def intrinsic_current(i_terminal_k, v_k, k, f0, cds):
    """Drain current of the intrinsic source, I_term - j k w0 Cds V_k.

    i_terminal_k flows into the drain terminal and v_k is the drain-source
    phasor at harmonic k.
    """
    if k != int(k) or k < 0:
        raise ValueError(f"harmonic number must be a whole number >= 0, got {k}")
    if not f0 > 0:
        raise ValueError(f"carrier frequency must be positive, got {f0}")
    if not cds >= 0:
        raise ValueError(f"drain capacitance must not be negative, got {cds}")
    i_terminal_k = _finite(i_terminal_k, "terminal current")
    v_k = _finite(v_k, "drain voltage")

    omega = 2 * math.pi * f0
    return _scalar(i_terminal_k - 1j * k * omega * cds * v_k)


def load_impedance(v_k, i_int_k):
    """Impedance seen by the intrinsic source, V_k / (-I_int_k)."""
    v_k = _finite(v_k, "drain voltage")
    i_int_k = _finite(i_int_k, "intrinsic current")
    if np.any(i_int_k == 0):
        raise ValueError("intrinsic current is zero, so the load is undefined")
    return _scalar(v_k / -i_int_k)


def ccf_gamma(z1):
    """CCF parameter gamma = (2/sqrt(3)) Im(Z1) / Re(Z1)."""
    z1 = _finite(z1, "fundamental load")
    if np.any(np.real(z1) <= 0):
        raise ValueError(f"fundamental load has no positive real part: {z1}")
    return _scalar(2 / math.sqrt(3) * np.imag(z1) / np.real(z1))


def ccf_waveform(theta, gamma):
    """Normalised CCF drain voltage, eq. (1) of the same paper."""
    theta = np.asarray(theta, dtype=float)
    class_f = (1 - 2 / math.sqrt(3) * np.cos(theta)
               + 1 / (3 * math.sqrt(3)) * np.cos(3 * theta))
    return _scalar(class_f * (1 - gamma * np.sin(theta)))
