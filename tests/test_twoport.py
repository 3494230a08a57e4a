# ==============================================================================
# test_twoport.py  Rollett K, Delta and conversions on known two-ports
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from ccf_pa.twoport import gate_conductance_min, rollett, s_from_y, s_from_z, worst_stability

Z0 = 50.0


def series_resistor(r):
    """S-parameters of a series resistor between two ports."""
    s11 = r / (r + 2 * Z0)
    s21 = 2 * Z0 / (r + 2 * Z0)
    return s11, s21, s21, s11


def matched_pad(a):
    """S11 = S22 = 0, S21 = S12 = a."""
    return 0.0, a, a, 0.0


def t_pad_z(a):
    series = Z0 * (1 - a) / (1 + a)
    shunt = 2 * Z0 * a / (1 - a * a)
    return np.array([[series + shunt, shunt], [shunt, series + shunt]])


def pi_pad_y(a):
    shunt = (1 - a) / (Z0 * (1 + a))
    series = 2 * a / (Z0 * (1 - a * a))
    return np.array([[shunt + series, -series], [-series, shunt + series]])


def unpack(s):
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


# ------------------------------------------------------------------------------
# Rollett K and Delta
# ------------------------------------------------------------------------------

def test_series_resistor_sits_at_k_one():
    k, delta_abs = rollett(*series_resistor(50.0))
    assert k == pytest.approx(1.0)
    assert delta_abs == pytest.approx(1 / 3)


@pytest.mark.parametrize("a", [0.5, 0.25])
def test_pad_k_is_exact(a):
    k, delta_abs = rollett(*matched_pad(a))
    assert k == pytest.approx((1 + a ** 4) / (2 * a * a))
    assert delta_abs == pytest.approx(a * a)


def test_delta_sign_matters():
    # S11 S22 + S12 S21 would give |Delta| = 0.9, not 0.3
    s11, s12, s21, s22 = 0.6, 0.5, 0.6, 1.0
    k, delta_abs = rollett(s11, s12, s21, s22)
    assert delta_abs == pytest.approx(0.3)
    assert k == pytest.approx((1 - 0.36 - 1.0 + 0.09) / 0.6)


def test_swapped_s12_s21_gives_the_same_k():
    s11, s12, s21, s22 = 0.3 - 0.2j, 0.05 + 0.02j, 3.0 - 1.0j, 0.4 + 0.1j
    k, delta_abs = rollett(s11, s12, s21, s22)
    k_swapped, delta_swapped = rollett(s11, s21, s12, s22)
    assert k_swapped == pytest.approx(k)
    assert delta_swapped == pytest.approx(delta_abs)


def test_unilateral_amplifier():
    k, delta_abs = rollett(0.3, 1e-6, 5.0, 0.4)
    assert k == pytest.approx((1 - 0.09 - 0.16 + 0.12 ** 2) / 1e-5, rel=1e-4)
    assert delta_abs == pytest.approx(0.12, abs=1e-5)

    k, _ = rollett(0.3, 0.0, 5.0, 0.4)
    assert k == math.inf


def test_arrays_match_scikit_rf():
    rng = np.random.default_rng(31)
    count = 40
    frequency = skrf.Frequency.from_f(np.linspace(0.1e9, 8e9, count), unit="hz")

    # passive looking, from a Z matrix with a positive definite real part
    basis = rng.normal(size=(count, 2, 2))
    resistance = basis @ basis.transpose(0, 2, 1) * 20 + 5 * np.eye(2)
    reactance = rng.normal(scale=30, size=(count, 2, 2))
    reactance = reactance + reactance.transpose(0, 2, 1)
    passive = skrf.Network(frequency=frequency, s=skrf.network.z2s(resistance + 1j * reactance, Z0))

    # active, with gain and some feedback
    active_s = (rng.normal(scale=0.4, size=(count, 2, 2))
                + 1j * rng.normal(scale=0.4, size=(count, 2, 2)))
    active_s[:, 1, 0] *= 8
    active = skrf.Network(frequency=frequency, s=active_s)

    for network in (passive, active):
        k, delta_abs = rollett(*unpack(network.s))
        np.testing.assert_allclose(k, network.stability, rtol=1e-12)
        delta = network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0]
        np.testing.assert_allclose(delta_abs, np.abs(delta), rtol=1e-12)
    assert np.all(rollett(*unpack(passive.s))[0] > 1)


# ------------------------------------------------------------------------------
# worst case over a sweep
# ------------------------------------------------------------------------------

# K and |Delta| of each point: (-0.565, 0.41), (1.101, 0.64), (1.0, 0.905)
UNSTABLE = (0.9, 0.2, 2.0, 0.9)
PAD = matched_pad(0.8)
SERIES = series_resistor(5.0)


@pytest.mark.parametrize("points, k_index, delta_index", [
    ((UNSTABLE, PAD, SERIES), 0, 2),
    ((SERIES, PAD, UNSTABLE), 2, 0),
])
def test_worst_picks_in_both_orders(points, k_index, delta_index):
    freq = np.array([1e9, 2e9, 3e9])
    s11, s12, s21, s22 = (np.array(values) for values in zip(*points))

    worst = worst_stability(freq, s11, s12, s21, s22)
    assert worst["k_min"] == pytest.approx((1 - 0.81 - 0.81 + 0.41 ** 2) / 0.8)
    assert worst["k_min_freq"] == freq[k_index]
    assert worst["delta_max"] == pytest.approx(1.9 / 2.1)
    assert worst["delta_max_freq"] == freq[delta_index]


def test_worst_of_unilateral_points():
    freq = np.array([1e9, 2e9])
    worst = worst_stability(freq, np.array([0.3, 0.3]), np.array([0.0, 0.01]),
                            np.array([5.0, 5.0]), np.array([0.4, 0.4]))
    assert worst["k_min_freq"] == 2e9
    assert math.isfinite(worst["k_min"])


@pytest.mark.parametrize("call, message", [
    (lambda: rollett(math.nan, 0.1, 2.0, 0.3), "S11 holds NaN"),
    (lambda: rollett(0.2, 0.1, complex(2.0, math.nan), 0.3), "S21 holds NaN"),
    (lambda: worst_stability([1e9, math.nan], [0.1] * 2, [0.1] * 2, [2.0] * 2, [0.3] * 2),
     "frequency holds NaN"),
    (lambda: worst_stability([1e9, 2e9], [0.1] * 2, [0.1] * 3, [2.0] * 2, [0.3] * 2),
     "S12 has shape"),
    (lambda: worst_stability([], [], [], [], []), "non-empty"),
])
def test_bad_sweeps_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# ------------------------------------------------------------------------------
# conversions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a", [0.5, 0.1])
def test_t_pad_from_z(a):
    s = s_from_z(t_pad_z(a))
    assert s.shape == (1, 2, 2)
    np.testing.assert_allclose(s[0], [[0, a], [a, 0]], atol=1e-12)


@pytest.mark.parametrize("a", [0.5, 0.1])
def test_pi_pad_from_y(a):
    s = s_from_y(pi_pad_y(a))
    np.testing.assert_allclose(s[0], [[0, a], [a, 0]], atol=1e-12)


def test_conversions_match_scikit_rf():
    rng = np.random.default_rng(41)
    z = rng.normal(scale=40, size=(5, 2, 2)) + 1j * rng.normal(scale=40, size=(5, 2, 2))
    z[:, 1, 0] += 300.0
    y = np.linalg.inv(z)

    np.testing.assert_allclose(s_from_z(z, 50.0), skrf.network.z2s(z, 50.0), atol=1e-12)
    np.testing.assert_allclose(s_from_z(z, 75.0), skrf.network.z2s(z, 75.0), atol=1e-12)
    np.testing.assert_allclose(s_from_y(y, 50.0), skrf.network.y2s(y, 50.0), atol=1e-12)
    np.testing.assert_allclose(s_from_y(y), s_from_z(z), atol=1e-12)


@pytest.mark.parametrize("call, message", [
    (lambda: s_from_z(np.full((3, 2, 2), math.nan)), "Z holds NaN"),
    (lambda: s_from_y(np.zeros((3, 3, 3))), "shape"),
    (lambda: s_from_z(np.eye(2), z0=-50.0), "reference impedance"),
])
def test_bad_matrices_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# ------------------------------------------------------------------------------
# gate conductance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("conductance, index", [
    ([-2.7e-3, 1.0e-3, 4.0e-3], 0),
    ([4.0e-3, 1.0e-3, -5.3e-3], 2),
])
def test_gate_conductance_min_both_orders(conductance, index):
    freq = np.array([1.5e9, 3e9, 6e9])
    y = np.array(conductance) + 1j * np.array([-0.02, 0.01, 0.03])
    g_min, f_at = gate_conductance_min(freq, y)
    assert g_min == conductance[index]
    assert f_at == freq[index]


def test_gate_conductance_takes_the_real_part():
    freq = np.array([1e9, 2e9])
    g_min, f_at = gate_conductance_min(freq, np.array([3e-3 - 9e-3j, 1e-3 + 8e-3j]))
    assert (g_min, f_at) == (1e-3, 2e9)


def test_gate_conductance_nan_fails():
    with pytest.raises(ValueError, match="admittance holds NaN"):
        gate_conductance_min([1e9, 2e9], np.array([1e-3, complex(math.nan, 0.0)]))
