# ==============================================================================
# test_power.py  Power conversions, DC power and PAE on known values
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa.power import (available_power_w, dbm, dc_power_w, gain_db, load_power_w,
                          pae_pct, watts)
from ccf_pa.traces import TraceError

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
PERIOD = 1 / F0


def test_dbm_and_watts():
    assert dbm(1e-3) == pytest.approx(0.0)
    assert dbm(0.02) == pytest.approx(13.0103, abs=1e-4)
    assert watts(13.0) == pytest.approx(0.019953, rel=1e-4)
    assert watts(dbm(0.0371)) == pytest.approx(0.0371)
    np.testing.assert_allclose(dbm(np.array([1e-3, 1e-2])), [0.0, 10.0])


@pytest.mark.parametrize("power", [0.0, -1e-3, math.nan])
def test_dbm_of_no_power_fails(power):
    with pytest.raises(ValueError, match="power"):
        dbm(power)


def test_source_and_load_power():
    assert available_power_w(1.0) == pytest.approx(1 / 400)
    assert available_power_w(2.0, r_source=100.0) == pytest.approx(1 / 200)
    assert load_power_w(1.0) == pytest.approx(1 / 100)
    assert load_power_w(3.0 - 4.0j, r_load=50.0) == pytest.approx(0.25)
    assert dbm(load_power_w(1.4142)) == pytest.approx(13.01, abs=0.01)


def test_gain_and_pae():
    assert gain_db(0.02, 0.002) == pytest.approx(10.0)
    assert gain_db(0.002, 0.02) == pytest.approx(-10.0)
    assert pae_pct(0.02, 0.002, 0.06) == pytest.approx(30.0)
    assert pae_pct(0.002, 0.02, 0.06) == pytest.approx(-30.0)


@pytest.mark.parametrize("p_dc", [0.0, -0.05, math.nan])
def test_pae_without_dc_power_fails(p_dc):
    with pytest.raises(ValueError, match="DC power"):
        pae_pct(0.02, 0.002, p_dc)


def test_gain_of_no_input_fails():
    with pytest.raises(ValueError, match="input power"):
        gain_db(0.02, 0.0)


# ------------------------------------------------------------------------------
# DC power
# ------------------------------------------------------------------------------

def test_dc_power_counts_the_ripple_product(jittered_time):
    t = jittered_time(F0, 12, 300, seed=11)

    # drain supply with in-phase ripple, driver supply flat
    v_pa = 2.1 + 0.2 * np.cos(OMEGA * t)
    i_pa = 0.040 + 0.030 * np.cos(OMEGA * t + 0.5)
    v_driver = np.full_like(t, 1.8)
    i_driver = 0.011 + 0.004 * np.sin(OMEGA * t)

    t_start, t_end = t[-1] - 10 * PERIOD, t[-1]
    expected = 2.1 * 0.040 + 0.2 * 0.030 / 2 * math.cos(0.5) + 1.8 * 0.011
    measured = dc_power_w(t, [(v_pa, i_pa), (v_driver, i_driver)], t_start, t_end)
    assert measured == pytest.approx(expected, rel=1e-4)


def test_dc_power_accepts_a_fixed_voltage(jittered_time):
    t = jittered_time(F0, 4, 200)
    i = 0.02 + 0.01 * np.cos(OMEGA * t)
    assert dc_power_w(t, [(1.8, i)], 0.0, 4 * PERIOD) == pytest.approx(0.036, rel=1e-4)


@pytest.mark.parametrize("t_start, t_end, expected", [
    (1.0, 3.0, 1.0),
    (0.5, 1.5, 0.5),
    (2.5, 3.5, 0.5),
    (0.0, 0.5, 0.0),
])
def test_dc_power_window_edges(t_start, t_end, expected):
    t = np.array([0.0, 0.999, 1.0, 2.0, 3.0, 3.001, 4.0])
    i = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    assert dc_power_w(t, [(1.0, i)], t_start, t_end) == pytest.approx(expected, abs=1e-3)


def test_dc_power_input_faults():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="no supply"):
        dc_power_w(t, [], 0.0, 2.0)
    with pytest.raises(TraceError, match="NaN"):
        dc_power_w(t, [(1.0, np.array([1.0, np.nan, 1.0]))], 0.0, 2.0)
    with pytest.raises(TraceError, match="outside the trace"):
        dc_power_w(t, [(1.0, np.ones(3))], 0.0, 3.0)
    with pytest.raises(ValueError, match="before its start"):
        dc_power_w(t, [(1.0, np.ones(3))], 2.0, 1.0)
