# ==============================================================================
# test_losses.py  Period-averaged power and loss-run reading on known cases
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa import losses
from ccf_pa.traces import TraceError

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
PERIOD = 1 / F0


# ------------------------------------------------------------------------------
# Mean power
# ------------------------------------------------------------------------------

def test_resistor_with_harmonics(jittered_time):
    t = jittered_time(F0, 14, 400, seed=5)
    resistance = 7.0
    i = (0.012 + 0.030 * np.cos(OMEGA * t) + 0.010 * np.cos(2 * OMEGA * t + 0.7)
         + 0.004 * np.sin(3 * OMEGA * t))
    v = resistance * i

    expected = resistance * (0.012**2 + (0.030**2 + 0.010**2 + 0.004**2) / 2)
    assert losses.mean_power(t, v, i, F0) == pytest.approx(expected, rel=1e-4)


def test_current_against_its_voltage_gives_power_out(jittered_time):
    t = jittered_time(F0, 12, 300, seed=6)
    i = 0.02 * np.cos(OMEGA * t)
    v = 10.0 * i

    assert losses.mean_power(t, v, -i, F0) == pytest.approx(-2e-3, rel=1e-4)


def test_reactive_element_takes_no_mean_power(jittered_time):
    t = jittered_time(F0, 12, 400, seed=8)
    inductance = 2.4e-9
    i = 0.03 * np.cos(OMEGA * t) + 0.01 * np.cos(2 * OMEGA * t - 0.4)
    v = -inductance * OMEGA * (0.03 * np.sin(OMEGA * t) + 0.02 * np.sin(2 * OMEGA * t - 0.4))

    scale = np.max(np.abs(v)) * np.max(np.abs(i))
    assert abs(losses.mean_power(t, v, i, F0)) < 1e-4 * scale

    # the same current in a 5 ohm series resistance shows up alone
    resistive = losses.mean_power(t, v + 5.0 * i, i, F0)
    assert resistive == pytest.approx(5.0 * (0.03**2 + 0.01**2) / 2, rel=1e-3)


def test_only_the_last_ten_periods_count(jittered_time):
    t = jittered_time(F0, 20, 300, seed=9)
    i = np.where(t < 8 * PERIOD, 0.05, 0.02) * np.cos(OMEGA * t)

    assert losses.mean_power(t, 3.0 * i, i, F0) == pytest.approx(3.0 * 0.02**2 / 2, rel=1e-4)


def test_short_trace_fails(jittered_time):
    t = jittered_time(F0, 6, 200)
    i = np.cos(OMEGA * t)
    with pytest.raises(TraceError, match="shorter than 10 periods"):
        losses.mean_power(t, i, i, F0)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

COILS = [("xlin", "ni", "in"), ("xlf", "vdrv", "drv"), ("xlg", "g", "nb_gate"),
         ("xld", "vdd_pa", "d"), ("xl2", "d", "n2"), ("xls", "d", "m"),
         ("xlb", "nb_out", "rfout")]


@pytest.mark.parametrize("coil, node_a, node_b", COILS)
def test_coil_loss_is_across_its_own_nodes(jittered_time, coil, node_a, node_b):
    t = jittered_time(F0, 12, 300, seed=4)
    x = {name: np.zeros_like(t) for name in losses.PORT_TRACES}
    x[coil] = 0.02 * np.cos(OMEGA * t)
    x[node_a] = 1.0 + 0.3 * np.cos(OMEGA * t)
    x[node_b] = 1.0 + 0.1 * np.cos(OMEGA * t)

    parts = losses.outside_parts(t, x, F0, vdd=1.8, vdd_pa=2.1)
    assert parts[coil] == pytest.approx(0.2 * 0.02 / 2, rel=1e-4)


def test_balance_shows_a_missing_part():
    figures = {"p_vdd": 0.040, "p_vdd_pa": 0.060, "p_in": 0.001, "p_load": 0.030,
               "a": 0.050, "b": 0.021}
    assert losses.balance(figures, ("a", "b"))["residual"] == pytest.approx(0.0, abs=1e-12)
    assert losses.balance(figures, ("a",))["residual"] == pytest.approx(-0.021)
    with pytest.raises(KeyError, match="c"):
        losses.balance(figures, ("a", "b", "c"))


def test_extracted_run_saves_nothing_inside_the_drawn_cells():
    extracted = losses.vectors(schematic=False)
    assert not [name for name in extracted if "xdut.xps." in name or "xdut.xdrv." in name]
    schematic = losses.vectors(schematic=True)
    assert len(schematic) == len(set(schematic))
    assert set(extracted) < set(schematic)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

OPERATING = "freq = 2.4e9\nvdd = 1.8\nvdd_pa = 2.1\n"


def write_run(folder, names, rows=None, operating=OPERATING):
    rows = rows or [[k * 1e-12] + [0.0] * len(names) for k in range(3)]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / losses.DATA_FILE).write_text("\n".join(lines) + "\n")
    (folder / losses.OPERATING_FILE).write_text(operating)


def test_missing_data_file_fails(tmp_path):
    (tmp_path / losses.OPERATING_FILE).write_text(OPERATING)
    with pytest.raises(TraceError, match="file not found"):
        losses.read_run(tmp_path, schematic=False)


def test_missing_trace_fails(tmp_path):
    write_run(tmp_path, losses.vectors(schematic=False))
    t, x, operating = losses.read_run(tmp_path, schematic=False)
    assert set(x) == set(losses.PORT_TRACES) and operating["freq"] == 2.4e9

    # an extracted run's file lacks the cells' traces
    with pytest.raises(TraceError, match="missing trace"):
        losses.read_run(tmp_path, schematic=True)


def test_garbled_data_file_fails(tmp_path):
    names = losses.vectors(schematic=False)
    write_run(tmp_path, names)
    path = tmp_path / losses.DATA_FILE
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("0.000000e+00", "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TraceError, match="not finite"):
        losses.read_run(tmp_path, schematic=False)

    path.write_text("\n".join(lines[:2] + [lines[3][:40]]) + "\n")
    with pytest.raises(TraceError, match="columns"):
        losses.read_run(tmp_path, schematic=False)


def test_operating_point_without_supply_fails(tmp_path):
    write_run(tmp_path, losses.vectors(schematic=False), operating="freq = 2.4e9\nvdd = 1.8\n")
    with pytest.raises(TraceError, match="vdd_pa"):
        losses.read_run(tmp_path, schematic=False)
