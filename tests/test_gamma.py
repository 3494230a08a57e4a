# ==============================================================================
# test_gamma.py  De-embedded load and gamma on a synthetic drain
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa.gamma import ccf_gamma, ccf_waveform, intrinsic_current, load_impedance
from ccf_pa.spectrum import phasors

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
CDS = 0.5e-12
VDD = 2.1
I_MAX = 0.15
R_CCF = 37.0


def half_wave_harmonics(count):
    """Peak phasors of I_MAX max(cos(w t), 0), harmonics 0 to count - 1."""
    harmonics = {0: I_MAX / math.pi, 1: I_MAX / 2}
    for k in range(2, count):
        harmonics[k] = I_MAX * 2 * math.cos(k * math.pi / 2) / (math.pi * (1 - k * k))
    return harmonics


def intrinsic_load(gamma):
    """Load seen by the intrinsic source, Cds included, from harmonic 1 up."""
    return {
        1: 2 / math.sqrt(3) * R_CCF + 1j * R_CCF * gamma,
        2: 1.5 - 1j * math.pi / 2 * R_CCF * gamma,
        3: 260.0 + 40.0j,
        4: 3.0 + 2.0j,
        5: 3.0 + 2.5j,
        6: 3.0 + 3.0j,
    }


def synthetic_drain(t, gamma):
    """Drain voltage and terminal current of a source whose load, Cds included,
    is intrinsic_load(gamma).

    The source is half-wave rectified, with a third harmonic added as the knee
    would, and shifted in phase so that no phasor is real.
    """
    source = half_wave_harmonics(7)
    source[3] = 0.012 * np.exp(0.8j)
    source = {k: value * np.exp(1j * k * 0.4) for k, value in source.items()}

    load = intrinsic_load(gamma)
    voltage = {0: VDD}
    terminal = {0: source[0]}
    for k in range(1, 7):
        voltage[k] = -source[k] * load[k]
        terminal[k] = source[k] + 1j * k * OMEGA * CDS * voltage[k]

    def waveform(phasor):
        return sum(np.real(value * np.exp(1j * k * OMEGA * t)) for k, value in phasor.items())

    return waveform(voltage), waveform(terminal)


def measured_load(t, v, i, cds):
    v_k = phasors(t, v, F0, (1, 2, 3))
    i_k = phasors(t, i, F0, (1, 2, 3))
    return {k: load_impedance(v_k[k], intrinsic_current(i_k[k], v_k[k], k, F0, cds))
            for k in (1, 2, 3)}


# ------------------------------------------------------------------------------
# synthetic drain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gamma", [0.2, -0.15, 0.0])
def test_chain_recovers_load_and_gamma(jittered_time, gamma):
    t = jittered_time(F0, 12, 400, seed=21)
    v, i = synthetic_drain(t, gamma)

    load = measured_load(t, v, i, CDS)
    for k in (1, 2, 3):
        expected = intrinsic_load(gamma)[k]
        assert abs(load[k] - expected) < 1e-3 * abs(expected), k
    assert ccf_gamma(load[1]) == pytest.approx(gamma, abs=1e-3)


def test_inductive_load_gives_positive_gamma(jittered_time):
    t = jittered_time(F0, 12, 400, seed=22)
    v, i = synthetic_drain(t, 0.2)

    z1 = measured_load(t, v, i, CDS)[1]
    assert z1.imag > 0
    assert ccf_gamma(z1) > 0.19


@pytest.mark.parametrize("cds", [0.0, 2 * CDS])
def test_wrong_cds_moves_gamma(jittered_time, cds):
    t = jittered_time(F0, 12, 400, seed=23)
    v, i = synthetic_drain(t, 0.2)

    gamma = ccf_gamma(measured_load(t, v, i, cds)[1])
    assert abs(gamma - 0.2) > 0.2


# ------------------------------------------------------------------------------
# single steps
# ------------------------------------------------------------------------------

def test_intrinsic_current_subtracts_cds_current():
    i_int = intrinsic_current(0.01 + 0.0j, 1.0 + 0.0j, 2, F0, CDS)
    assert i_int == pytest.approx(0.01 - 2j * OMEGA * CDS)

    i_int = intrinsic_current(0.0, 2.0j, 3, F0, CDS)
    assert i_int == pytest.approx(3 * OMEGA * CDS * 2.0)


def test_terminal_load_moves_to_the_intrinsic_plane():
    z_terminal = 38.7 + 12.5j
    i_terminal = -1.0 / z_terminal
    z_intrinsic = load_impedance(1.0, intrinsic_current(i_terminal, 1.0, 1, F0, CDS))
    assert z_intrinsic == pytest.approx(42.7, abs=0.3)


def test_load_impedance_takes_minus_the_device_current():
    assert load_impedance(-4.0 + 2.0j, 0.1) == pytest.approx(40.0 - 20.0j)
    assert load_impedance(4.0, 0.1j) == pytest.approx(40.0j)


def test_ccf_gamma_from_eq_2():
    assert ccf_gamma(2 / math.sqrt(3) * 40.0 + 10.0j) == pytest.approx(0.25)
    assert ccf_gamma(2 / math.sqrt(3) * 40.0 - 10.0j) == pytest.approx(-0.25)
    assert ccf_gamma(42.7) == 0.0
    np.testing.assert_allclose(ccf_gamma(np.array([40 + 4j, 40 - 8j])),
                               [0.11547, -0.23094], rtol=1e-4)


@pytest.mark.parametrize("call, message", [
    (lambda: ccf_gamma(-10.0 + 5.0j), "no positive real part"),
    (lambda: ccf_gamma(0.0 + 5.0j), "no positive real part"),
    (lambda: ccf_gamma(complex(math.nan, 1.0)), "NaN"),
    (lambda: load_impedance(1.0, 0.0), "intrinsic current is zero"),
    (lambda: load_impedance(math.nan, 0.1), "NaN"),
    (lambda: intrinsic_current(0.1, 1.0, 1, F0, -CDS), "drain capacitance"),
    (lambda: intrinsic_current(0.1, 1.0, 1.5, F0, CDS), "harmonic number"),
    (lambda: intrinsic_current(0.1, 1.0, 1, 0.0, CDS), "carrier frequency"),
])
def test_bad_inputs_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# ------------------------------------------------------------------------------
# CCF waveform
# ------------------------------------------------------------------------------

THETA = np.linspace(-math.pi, math.pi, 20001)


def test_class_f_waveform_peaks_at_two():
    v = ccf_waveform(THETA, 0.0)
    assert v.max() == pytest.approx(2.0, rel=0.01)
    assert abs(THETA[np.argmax(v)]) == pytest.approx(5 * math.pi / 6, abs=1e-3)
    assert v.min() == pytest.approx(0.0, abs=1e-6)


def test_waveform_peak_grows_with_abs_gamma():
    peaks = [ccf_waveform(THETA, gamma).max() for gamma in (0.0, 0.1, 0.2, 0.25, 0.5)]
    assert np.all(np.diff(peaks) > 0.05)
    for gamma in (0.1, 0.25, 0.5):
        assert ccf_waveform(THETA, -gamma).max() == pytest.approx(
            ccf_waveform(THETA, gamma).max(), rel=1e-9)


@pytest.mark.parametrize("gamma", [-0.9, -0.25, 0.0, 0.25, 0.9])
def test_waveform_mean_is_the_supply(gamma):
    v = ccf_waveform(THETA[:-1], gamma)
    assert v.mean() == pytest.approx(1.0, abs=1e-9)
    assert v.min() > -1e-9
