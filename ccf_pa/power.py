# ==============================================================================
# power.py  RF and DC power, gain and PAE
# ==============================================================================

import numpy as np

from ccf_pa.spectrum import window_samples


def _positive(value, what):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{what} must be positive and finite, got {value}")
    return value


def _scalar(value):
    return float(value) if np.ndim(value) == 0 else value


def dbm(watts):
    """Power in dBm."""
    return _scalar(10 * np.log10(_positive(watts, "power") / 1e-3))


def watts(dbm):
    """Power in W from dBm."""
    return _scalar(1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def available_power_w(v_source_peak, r_source=50.0):
    """Available power of a sine source of peak open-circuit amplitude V."""
    r_source = _positive(r_source, "source resistance")
    return _scalar(np.abs(v_source_peak) ** 2 / (8 * r_source))


def load_power_w(v1_peak, r_load=50.0):
    """Fundamental power in a resistive load from its peak voltage phasor."""
    r_load = _positive(r_load, "load resistance")
    return _scalar(np.abs(v1_peak) ** 2 / (2 * r_load))


def dc_power_w(t, pairs, t_start, t_end):
    """Mean of the sum of v*i over the window, each current delivered by its supply."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no supply (v, i) pairs given")
    t = np.asarray(t, dtype=float)

    total = 0.0
    for v, i in pairs:
        v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
        i = np.broadcast_to(np.asarray(i, dtype=float), t.shape)
        t_window, v_window = window_samples(t, v, t_start, t_end)
        _, i_window = window_samples(t, i, t_start, t_end)

        # trapezoid on the simulator's own steps
        p = v_window * i_window
        energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t_window))
        total += energy / (t_end - t_start)
    return float(total)


def gain_db(p_out_w, p_in_w):
    """Power gain in dB."""
    ratio = _positive(p_out_w, "output power") / _positive(p_in_w, "input power")
    return _scalar(10 * np.log10(ratio))


def pae_pct(p_out_w, p_in_w, p_dc_w):
    """Power-added efficiency, 100 (Pout - Pin) / Pdc."""
    p_dc_w = _positive(p_dc_w, "DC power")
    p_rf_w = np.asarray(p_out_w, dtype=float) - np.asarray(p_in_w, dtype=float)
    if not np.all(np.isfinite(p_rf_w)):
        raise ValueError(f"RF powers must be finite, got {p_out_w} and {p_in_w}")
    return _scalar(100 * p_rf_w / p_dc_w)
