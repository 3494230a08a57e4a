# ==============================================================================
# test_spectrum.py  Phasors, windows, settling and peaks on known signals
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa.spectrum import peak, phasors, settle_db, window, window_samples
from ccf_pa.traces import TraceError

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
PERIOD = 1 / F0


def tones(t, amplitudes):
    return sum(np.real(a * np.exp(1j * k * OMEGA * t)) for k, a in amplitudes.items())


# ------------------------------------------------------------------------------
# phasors
# ------------------------------------------------------------------------------

def test_multitone_on_nonuniform_grid(jittered_time):
    t = jittered_time(F0, 14, 400, seed=7)
    known = {0: 1.1, 1: 0.8 * np.exp(0.3j), 2: 0.25 * np.exp(-1.2j), 3: 0.1 * np.exp(2.0j)}
    x = tones(t, known | {5: 0.05j})

    measured = phasors(t, x, F0)
    assert set(measured) == {0, 1, 2, 3}
    for k, value in known.items():
        assert abs(measured[k] - value) / abs(value) < 1e-3, k


@pytest.mark.parametrize("signal, expected", [
    (lambda t: 0.5 * np.cos(OMEGA * t),            0.5),
    (lambda t: 0.5 * np.sin(OMEGA * t),           -0.5j),
    (lambda t: 0.5 * np.cos(OMEGA * t + 1.0),      0.5 * np.exp(1.0j)),
])
def test_phase_follows_exp_plus_j(jittered_time, signal, expected):
    t = jittered_time(F0, 10, 300, seed=2)
    assert phasors(t, signal(t), F0, (1,))[1] == pytest.approx(expected, abs=5e-4)


def test_window_end_selects_the_periods(jittered_time):
    t = jittered_time(F0, 20, 300, seed=3)
    amplitude = np.where(t < 10 * PERIOD, 1.0, 2.0)
    x = amplitude * np.sin(OMEGA * t)

    assert abs(phasors(t, x, F0, (1,), periods=10)[1]) == pytest.approx(2.0, rel=1e-3)
    early = phasors(t, x, F0, (1,), periods=10, end=10 * PERIOD)
    assert abs(early[1]) == pytest.approx(1.0, rel=1e-3)


def test_garbled_signal_fails(jittered_time):
    t = jittered_time(F0, 12, 200)
    x = np.cos(OMEGA * t)

    with pytest.raises(TraceError, match="NaN"):
        phasors(t, np.where(t > 5 * PERIOD, np.nan, x), F0)
    with pytest.raises(TraceError, match="points"):
        phasors(t, x[:-1], F0)
    with pytest.raises(TraceError, match="increasing"):
        phasors(t[::-1], x, F0)
    with pytest.raises(ValueError, match="harmonic"):
        phasors(t, x, F0, (-1, 1))


# ------------------------------------------------------------------------------
# windows
# ------------------------------------------------------------------------------

def test_window_is_whole_periods_before_end(jittered_time):
    t = jittered_time(F0, 12, 100, t0=1e-9)

    t_start, t_end = window(t, F0, 10)
    assert t_end == t[-1]
    assert t_start == pytest.approx(t[-1] - 10 * PERIOD, abs=1e-18)

    t_start, t_end = window(t, F0, 2, end=t[-1] - 3 * PERIOD)
    assert (t_start, t_end) == pytest.approx((t[-1] - 5 * PERIOD, t[-1] - 3 * PERIOD))


def test_short_trace_fails(jittered_time):
    t = jittered_time(F0, 9, 100)
    with pytest.raises(TraceError, match="shorter than 10 periods"):
        window(t, F0, 10)
    with pytest.raises(TraceError, match="outside the trace"):
        window(t, F0, 2, end=t[-1] + PERIOD)
    with pytest.raises(ValueError, match="whole number"):
        window(t, F0, 2.5)


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("before, last", [(1.0, 1.1), (1.1, 1.0)])
def test_settle_db_both_directions(jittered_time, before, last):
    t = jittered_time(F0, 25, 200, seed=5)
    amplitude = np.where(t < 15 * PERIOD, before, last)
    x = 0.3 + amplitude * np.sin(OMEGA * t)

    assert settle_db(t, x, F0) == pytest.approx(20 * math.log10(1.1), abs=2e-3)


def test_settled_signal_reads_zero(jittered_time):
    t = jittered_time(F0, 20, 200, seed=6)
    assert settle_db(t, np.cos(OMEGA * t + 0.7), F0) < 1e-3


def test_settle_needs_two_windows(jittered_time):
    t = jittered_time(F0, 15, 100)
    with pytest.raises(TraceError, match="shorter"):
        settle_db(t, np.cos(OMEGA * t), F0)


# ------------------------------------------------------------------------------
# peak
# ------------------------------------------------------------------------------

def test_peak_interpolates_the_end_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    assert peak(t, x, 0.5, 2.5) == pytest.approx(25.0)


def test_peak_interpolates_the_start_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([40.0, 30.0, 20.0, 10.0, 0.0])
    assert peak(t, x, 1.5, 3.5) == pytest.approx(25.0)


def test_peak_ignores_samples_outside():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    x = np.array([9.0, 1.0, 3.0, 2.0, 1.0, 8.0])
    assert peak(t, x, 1.0, 4.0) == 3.0


def test_peak_window_faults():
    t = np.array([0.0, 1.0, 2.0])
    x = np.array([1.0, 2.0, 1.0])
    with pytest.raises(ValueError, match="before its start"):
        peak(t, x, 1.5, 0.5)
    with pytest.raises(TraceError, match="outside the trace"):
        peak(t, x, 0.5, 2.5)
    with pytest.raises(TraceError, match="NaN"):
        peak(t, np.array([1.0, np.nan, 1.0]), 0.0, 2.0)


def test_window_samples_keep_inner_steps():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 1.0, 4.0, 9.0])
    t_window, x_window = window_samples(t, x, 0.5, 2.5)
    np.testing.assert_allclose(t_window, [0.5, 1.0, 2.0, 2.5])
    np.testing.assert_allclose(x_window, [0.5, 1.0, 4.0, 6.5])
