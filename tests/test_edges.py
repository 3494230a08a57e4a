# ==============================================================================
# test_edges.py  Edge figures on synthetic supply currents
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa import edges
from ccf_pa.traces import TraceError

F0 = 2.4e9
PERIOD = 1 / F0
EDGE = 25e-9
STOP = EDGE + 350e-9


def record(points_per_period=25):
    return np.arange(0.0, STOP + PERIOD / points_per_period / 2, PERIOD / points_per_period)


def decaying_supply(t, tau, start=50e-3, ripple=60e-6):
    """Supply current falling from start with tau after EDGE, under a carrier ripple."""
    level = np.where(t < EDGE, start, start * np.exp(-np.clip(t - EDGE, 0, None) / tau))
    return level + ripple * np.sin(2 * math.pi * F0 * t)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Period means and the time to the sleep current
# ------------------------------------------------------------------------------

def test_carrier_ripple_averages_out_over_whole_periods():
    t = record()
    ripple = 60e-6 * np.sin(2 * math.pi * F0 * t)

    _, means = edges.period_means(t, ripple, EDGE, F0)

    assert np.max(np.abs(means)) < 0.5e-6


def test_exponential_decay_reaches_sleep_at_tau_ln_ratio():
    t = record()
    tau = 20e-9

    off_ns, reached = edges.sleep_time_ns(t, decaying_supply(t, tau), EDGE, F0)

    # The last period over 10 uA ends within one period after the crossing.
    crossing_ns = tau * math.log(50e-3 / edges.SLEEP_A) * 1e9
    assert reached
    assert crossing_ns - PERIOD * 1e9 <= off_ns <= crossing_ns + PERIOD * 1e9


def test_slower_decay_takes_longer():
    t = record()

    fast, _ = edges.sleep_time_ns(t, decaying_supply(t, 20e-9), EDGE, F0)
    slow, _ = edges.sleep_time_ns(t, decaying_supply(t, 40e-9), EDGE, F0)

    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_supply_still_drawing_at_the_end_reads_the_record_length():
    t = record()
    stuck = decaying_supply(t, 1e-3, start=120e-6)

    off_ns, reached = edges.sleep_time_ns(t, stuck, EDGE, F0)

    assert not reached
    assert off_ns > 300.0


def test_late_rise_counts_from_its_last_period():
    t = record()
    current = decaying_supply(t, 10e-9)
    current += np.where((t > EDGE + 200e-9) & (t < EDGE + 220e-9), 30e-6, 0.0)

    off_ns, reached = edges.sleep_time_ns(t, current, EDGE, F0)

    assert reached
    assert 219.0 <= off_ns <= 221.0 + PERIOD * 1e9


def test_record_without_a_whole_period_fails():
    t = record()

    with pytest.raises(TraceError, match="no whole carrier period"):
        edges.period_means(t, np.zeros_like(t), t[-1] - 0.5 * PERIOD, F0)


def test_falling_edge_is_interpolated():
    t = np.linspace(0.0, 10e-9, 101)
    en = np.where(t < 5e-9, 1.8, 0.0)

    assert edges.falling_time(t, en, 0.9) == pytest.approx(4.95e-9, abs=0.06e-9)


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def test_disable_bench_figures_from_its_file(tmp_path):
    t = record()
    en = np.where(t < EDGE, 1.8, 0.0)
    supply = decaying_supply(t, 20e-9)
    write_table(tmp_path / "disable_edge.dat", {
        "time": t, "v(en)": en, "v(xdut.vdrv)": np.zeros_like(t), "v(xdut.vbd)": np.zeros_like(t),
        "v(xdut.vg)": np.zeros_like(t), "i(vdd)": -0.4 * supply, "i(vpa)": -0.6 * supply})

    figures = edges.disable(str(tmp_path), F0)

    assert figures["off_reached"] == 1.0
    assert figures["off_ns"] == pytest.approx(20 * math.log(5000), abs=0.5)
    assert figures["idd_on_ma"] == pytest.approx(50.0, rel=1e-3)


def test_enable_bench_peak_is_taken_after_the_edge(tmp_path):
    t = record()
    en = np.where(t < EDGE, 0.0, 1.8)
    drain = np.where(t < EDGE, 3.0, 1.0 + np.sin(2 * math.pi * F0 * t))
    flat = np.full_like(t, 0.9)
    write_table(tmp_path / "enable_edge.dat", {
        "time": t, "v(en)": en, "v(xdut.d)": flat, "v(xdut.drv)": drain, "v(xdut.in)": flat,
        "v(xdut.vdrv)": flat, "v(xdut.vbd)": flat, "v(xdut.vg)": flat,
        "i(vdd)": np.full_like(t, -20e-3), "i(vpa)": np.full_like(t, -30e-3)})

    figures = edges.enable(str(tmp_path), F0)

    assert figures["driver_vds_peak_v"] == pytest.approx(2.0, abs=0.01)
    assert figures["idd_vdd_final_ma"] == pytest.approx(20.0)


def test_enable_bench_without_the_driver_drain_fails(tmp_path):
    t = record()
    write_table(tmp_path / "enable_edge.dat", {"time": t, "v(en)": np.where(t < EDGE, 0.0, 1.8)})

    with pytest.raises(TraceError):
        edges.enable(str(tmp_path), F0)
