# ==============================================================================
# test_model.py  Behavioural model, fit, OP1dB and EVM on known answers
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from numpy.polynomial import chebyshev
from scipy.optimize import brentq

from ccf_pa.model import (FIT_RMS_LIMIT_DB, FIT_RMS_LIMIT_DEG, ORDER, ROLL_OFF, SAMPLES_PER_SYMBOL, SYMBOLS, Model, ModelError,
                          amplitude_v, constellation, evm_db, evm_of_model, fit, matched,
                          model_op1db_dbm, op1db_dbm, power_dbm, qam64, read_sweep,
                          rrc_response, shape)

CASES = Path(__file__).resolve().parent / "cases" / "model"

SWEEP_DBM = np.linspace(-20.0, 3.0, 24)
A_MAX = float(amplitude_v(3.0))

# linear model of 15 dB gain, valid up to 10 V
GAIN = 10 ** (15 / 20)
LINEAR = Model(coefficients=(math.log(GAIN) + 0.3j,), a_max=10.0)


def exact_model(gain, a_max=A_MAX):
    """A law G(A) as a Model, ln G interpolated to machine precision."""
    coefficients = chebyshev.chebinterpolate(lambda x: np.log(gain((x + 1) / 2 * a_max)), 60)
    return Model(coefficients=tuple(coefficients), a_max=a_max)


def expanding(A, p=2.0):
    """Class-AB law: 15 dB, 1.5 dB of expansion, saturation near 14 dBm, AM-PM."""
    lift = 1 + 10.0 * A**2
    saturation = (1 + (GAIN * lift * A / 1.6) ** (2 * p)) ** (1 / (2 * p))
    return GAIN * lift / saturation * np.exp(1j * (-0.7 + 0.35 * A**2))


def rapp(p):
    def gain(A):
        return GAIN / (1 + (GAIN * A / 1.6) ** (2 * p)) ** (1 / (2 * p))
    return gain


def sampled(gain, pin_dbm=SWEEP_DBM):
    """Drive sweep of a law: pin, pout and phase, as the bench writes them."""
    A = amplitude_v(pin_dbm)
    G = gain(A)
    return pin_dbm, power_dbm(A * np.abs(G)), np.degrees(np.unwrap(np.angle(G)))


def true_op1db_dbm(gain, pin_dbm=SWEEP_DBM):
    """Output 1 dB compression of a law, by root finding on the law itself."""
    A_low, A_top = amplitude_v(pin_dbm[0]), amplitude_v(pin_dbm[-1])

    def compression_db(A):
        return 20 * math.log10(abs(gain(A_low)) / abs(gain(A))) - 1.0

    grid = np.geomspace(A_low, A_top, 2001)
    first = grid[np.argmax([compression_db(A) > 0 for A in grid])]
    A_1db = brentq(compression_db, first / 1.01, first, xtol=1e-15)
    return float(power_dbm(A_1db * abs(gain(A_1db))))


def points():
    """All 64 points once each, and their exact moments E|s|^2, E|s|^4, E|s|^6."""
    s = constellation()
    power = np.abs(s) ** 2
    return s, np.mean(power), np.mean(power**2), np.mean(power**3)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_model_maps_envelope_and_powers():
    model = exact_model(expanding)
    a = np.array([0.1 * np.exp(0.5j), 0.2j, 0.0])
    np.testing.assert_allclose(model(a), a * expanding(np.abs(a)), rtol=1e-12, atol=1e-15)

    # available input power |a|^2/(2*50), output |v|^2/(2*50)
    pout_dbm, phase_deg = model.gain_curve([10 * math.log10(0.1**2 / 100 / 1e-3)])
    assert pout_dbm[0] == pytest.approx(10 * math.log10(abs(0.1 * expanding(0.1)) ** 2 / 0.1))
    assert phase_deg[0] == pytest.approx(math.degrees(np.angle(expanding(0.1))))


def test_model_holds_its_output_above_the_sweep():
    model = exact_model(expanding)
    a = A_MAX * np.array([1.0, 1.5, 4.0]) * np.exp(0.2j)
    v = model(a)
    np.testing.assert_allclose(v, v[0] * np.ones(3), rtol=1e-12)
    pout_dbm, phase_deg = model.gain_curve([3.0, 6.0])
    assert pout_dbm[1] == pytest.approx(pout_dbm[0])
    assert phase_deg[1] == pytest.approx(phase_deg[0])

    with pytest.raises(ModelError, match="negative or not finite"):
        model(np.array([np.nan]))


def test_parameters_are_named_for_printing():
    names = LINEAR.parameters()
    assert list(names) == ["a_max_v", "c0_re", "c0_im"]
    assert names["c0_re"] == pytest.approx(math.log(GAIN))
    assert names["c0_im"] == pytest.approx(0.3)
    assert all(isinstance(value, float) for value in names.values())


# ------------------------------------------------------------------------------
# Shaping and EVM through the chain
# ------------------------------------------------------------------------------

def test_raised_cosine_aliases_add_to_one():
    count, sps = 64, 8
    folded = np.sum(rrc_response(count, sps, ROLL_OFF).reshape(sps, count) ** 2, axis=0)
    np.testing.assert_allclose(folded, 1.0, atol=1e-15)


def test_linear_chain_returns_the_symbols():
    symbols = qam64(SYMBOLS, 7)
    waveform = shape(symbols, SAMPLES_PER_SYMBOL, ROLL_OFF)
    assert np.mean(np.abs(waveform) ** 2) == pytest.approx(np.mean(np.abs(symbols) ** 2))
    received = matched(waveform, SAMPLES_PER_SYMBOL, ROLL_OFF)
    assert np.max(np.abs(received - symbols)) < 1e-12


def test_linear_model_evm_is_at_machine_precision():
    result = evm_of_model(LINEAR)
    print(f"linear EVM floor {result['evm_db']:.1f} dB")
    assert result["evm_db"] < -60
    # gain of 15 dB from the available input to the load
    assert result["pin_avg_dbm"] == pytest.approx(4.0 - 15.0, abs=1e-9)
    assert result["pin_peak_dbm"] == pytest.approx(result["pin_avg_dbm"] + result["papr_db"])


def test_qam64_levels_and_bits():
    s = constellation()
    assert np.mean(np.abs(s) ** 2) == pytest.approx(1.0)
    levels = s * math.sqrt(42)
    np.testing.assert_allclose(levels[0], -7 - 7j)
    np.testing.assert_allclose(levels[5], 3 - 7j)    # I from the low 3 bits
    np.testing.assert_allclose(levels[5 << 3], -7 + 3j)    # Q from the high 3 bits

    drawn = np.random.default_rng(11).integers(0, 64, 100)
    np.testing.assert_array_equal(qam64(100, 11), s[drawn])


# ------------------------------------------------------------------------------
# EVM closed forms over the 64 points
# ------------------------------------------------------------------------------

def test_constellation_moments():
    _, m2, m4, m6 = points()
    assert m2 == pytest.approx(1.0, rel=1e-14)
    assert m4 == pytest.approx(58 / 42, rel=1e-14)
    assert m6 == pytest.approx(164904 / 42**3, rel=1e-14)


@pytest.mark.parametrize("c", [0.01, 0.05, 0.15])
def test_third_order_law_evm(c):
    s, m2, m4, m6 = points()
    received = s * (1 - c * np.abs(s) ** 2)

    evm_squared = c**2 * (m6 - m4**2 / m2) / (abs(1 - c * m4 / m2) ** 2 * m2)
    assert evm_db(s, received) == pytest.approx(10 * math.log10(evm_squared), abs=0.01)


@pytest.mark.parametrize("level", [0.8, 1.0, 1.3])
def test_hard_limiter_evm(level):
    s, _, _, _ = points()
    A = np.abs(s)
    clipped = s * np.minimum(1.0, level / A)

    # real gain, error sum over the points
    ratio = np.minimum(1.0, level / A)
    gain = np.sum(A**2 * ratio) / np.sum(A**2)
    evm_squared = np.sum(A**2 * (ratio - gain) ** 2) / (gain**2 * np.sum(A**2))
    assert evm_db(s, clipped) == pytest.approx(10 * math.log10(evm_squared), abs=0.01)


@pytest.mark.parametrize("k", [0.02, 0.2, 1.0])
def test_am_pm_law_evm(k):
    s, _, _, _ = points()
    received = s * np.exp(1j * k * np.abs(s) ** 2)

    # sum |s|^2 |exp(j theta) - g|^2 = P (1 - |g|^2) with P = sum |s|^2
    power = np.abs(s) ** 2
    gain = np.sum(power * np.exp(1j * k * power)) / np.sum(power)
    evm_squared = (1 - abs(gain) ** 2) / abs(gain) ** 2
    assert evm_db(s, received) == pytest.approx(10 * math.log10(evm_squared), abs=0.01)


# ------------------------------------------------------------------------------
# Output 1 dB compression
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [-30.0, -29.8, -29.63, -29.25])
def test_op1db_of_sampled_third_order_curve(start):
    c = 2.0
    A_1db = math.sqrt((1 - 10 ** (-1 / 20)) / c)
    exact = 10 * math.log10((A_1db * 10 ** (-1 / 20)) ** 2 / (2 * 50) / 1e-3)

    pin_dbm = np.arange(start, 12.0, 0.5)
    A = amplitude_v(pin_dbm)
    pout_dbm = power_dbm(A * (1 - c * A**2))
    assert op1db_dbm(pin_dbm, pout_dbm) == pytest.approx(exact, abs=0.05)


def test_op1db_refers_to_the_lowest_drive():
    pin_dbm = np.arange(-10.0, 1.0)
    gain_db = np.array([15, 15.5, 16, 16.5, 16, 15.5, 15, 14.5, 14.2, 13.6, 13])

    # 14 dB is a third of the way from 14.2 at -2 dBm to 13.6 at -1 dBm
    assert op1db_dbm(pin_dbm, pin_dbm + gain_db) == pytest.approx(12.2 + 0.4 / 3)


def test_curve_that_never_compresses_1db_fails():
    pin_dbm = np.arange(-10.0, 1.0)
    gain_db = np.array([15, 15.5, 16, 16.5, 16, 15.5, 15, 14.5, 14.2, 14.1, 14.05])
    with pytest.raises(ModelError, match="never 1 dB"):
        op1db_dbm(pin_dbm, pin_dbm + gain_db)


def test_fit_of_expanding_curve_recovers_op1db_and_phase():
    pin_dbm, pout_dbm, phase_deg = sampled(expanding)
    gain_db = pout_dbm - pin_dbm
    assert gain_db[0] == pytest.approx(15.0, abs=0.1)
    assert np.max(gain_db) - gain_db[0] == pytest.approx(1.5, abs=0.1)

    model = fit(pin_dbm, pout_dbm, phase_deg, expanding(0.0))
    assert model_op1db_dbm(model, pin_dbm) == pytest.approx(true_op1db_dbm(expanding), abs=0.1)
    assert model.a_max == pytest.approx(A_MAX)

    fine_dbm = np.linspace(-20.0, 3.0, 231)
    fitted_dbm, fitted_deg = model.gain_curve(fine_dbm)
    _, true_dbm, true_deg = sampled(expanding, fine_dbm)
    assert np.max(np.abs(fitted_deg - true_deg)) < 0.5
    assert np.max(np.abs(fitted_dbm - true_dbm)) < 0.05


# Knees of Rapp's law from soft (p = 1) to sharp (p = 5); a sweep of 1 dB
# steps pins a sharp knee less well.
@pytest.mark.parametrize("p", [1.0, 2.0, 3.0, 5.0])
def test_fit_of_rapp_curve_recovers_op1db(p):
    pin_dbm, pout_dbm, phase_deg = sampled(rapp(p))
    model = fit(pin_dbm, pout_dbm, phase_deg, GAIN)
    error = model_op1db_dbm(model, pin_dbm) - true_op1db_dbm(rapp(p))
    print(f"Rapp p = {p}: OP1dB error {error:+.3f} dB")
    assert abs(error) < 0.1


def test_fit_below_the_sweep_follows_the_small_signal_gain():
    pin_dbm, pout_dbm, phase_deg = sampled(expanding)
    model = fit(pin_dbm, pout_dbm, phase_deg, expanding(0.0))

    A = np.linspace(0.0, amplitude_v(-20.0), 50)
    error = model.gain(A) / expanding(A)
    assert np.max(np.abs(20 * np.log10(np.abs(error)))) < FIT_RMS_LIMIT_DB
    assert np.max(np.abs(np.degrees(np.angle(error)))) < FIT_RMS_LIMIT_DEG


def test_fit_unwraps_the_phase():
    def turned(A):
        return expanding(A) * np.exp(1j * math.radians(218.1))

    pin_dbm, pout_dbm, phase_deg = sampled(turned)
    wrapped_deg = (phase_deg + 180) % 360 - 180
    assert np.any(wrapped_deg < 0) and np.any(wrapped_deg > 0)

    model = fit(pin_dbm, pout_dbm, wrapped_deg, turned(0.0))
    _, fitted_deg = model.gain_curve(pin_dbm)
    assert np.max(np.abs((fitted_deg - phase_deg + 180) % 360 - 180)) < 0.5


def test_fit_of_third_order_curve():
    def cubic(A):
        return GAIN * (1 - 1.5 * A**2) * np.exp(0.5j)

    pin_dbm, pout_dbm, phase_deg = sampled(cubic, np.arange(-20.0, 2.0, 1.0))
    model = fit(pin_dbm, pout_dbm, phase_deg, cubic(0.0))
    assert model_op1db_dbm(model, pin_dbm) == pytest.approx(
        true_op1db_dbm(cubic, pin_dbm), abs=0.01)
    assert len(model.coefficients) == ORDER + 1


def test_fit_that_misses_the_gain_fails():
    pin_dbm, pout_dbm, phase_deg = sampled(expanding)
    zigzag = np.where(np.arange(pin_dbm.size) % 2, 1.0, -1.0)
    with pytest.raises(ModelError, match="fit misses the gain"):
        fit(pin_dbm, pout_dbm + 0.2 * zigzag, phase_deg, expanding(0.0))
    with pytest.raises(ModelError, match="fit misses the phase"):
        fit(pin_dbm, pout_dbm, phase_deg + 2 * zigzag, expanding(0.0))


def test_fit_input_faults():
    pin_dbm, pout_dbm, phase_deg = sampled(expanding)
    with pytest.raises(ModelError, match="at least 8"):
        fit(pin_dbm[:7], pout_dbm[:7], phase_deg[:7], GAIN)
    with pytest.raises(ModelError, match="does not increase"):
        fit(pin_dbm[::-1], pout_dbm, phase_deg, GAIN)
    with pytest.raises(ModelError, match="phase_deg has 23 points"):
        fit(pin_dbm, pout_dbm, phase_deg[:-1], GAIN)
    with pytest.raises(ModelError, match="NaN"):
        fit(pin_dbm, np.where(pin_dbm > 0, np.nan, pout_dbm), phase_deg, GAIN)
    with pytest.raises(ModelError, match="small-signal gain"):
        fit(pin_dbm, pout_dbm, phase_deg, 0.0)


# ------------------------------------------------------------------------------
# EVM faults and AM-PM through the chain
# ------------------------------------------------------------------------------

def test_am_pm_slope_shows_in_evm():
    slopes = [1e-3, 1e-2, 1e-1, 1.0, 10.0, 100.0]
    evms = [evm_of_model(exact_model(lambda A, k=k: GAIN * np.exp(1j * k * A**2)))["evm_db"]
            for k in slopes]
    print("AM-PM slope (rad/V^2) and EVM (dB):",
          ", ".join(f"{k:g} {evm:.2f}" for k, evm in zip(slopes, evms)))

    assert np.all(np.diff(evms) > 0)
    # small slopes: 20 dB a decade
    np.testing.assert_allclose(np.diff(evms[:4]), 20.0, atol=0.01)


def test_swapped_iq_ruins_evm():
    symbols = qam64(SYMBOLS, 5)
    received = matched(LINEAR(shape(symbols, SAMPLES_PER_SYMBOL, ROLL_OFF)),
                       SAMPLES_PER_SYMBOL, ROLL_OFF)
    swapped = received.imag + 1j * received.real
    evm = evm_db(symbols, swapped)
    print(f"swapped I and Q EVM {evm:.1f} dB")
    assert evm > -10


@pytest.mark.parametrize("alpha_rx", [0.25, 0.5])
def test_wrong_receiver_roll_off(alpha_rx):
    count, sps = SYMBOLS, SAMPLES_PER_SYMBOL
    symbols = qam64(count, 5)
    received = matched(LINEAR(shape(symbols, sps, ROLL_OFF)), sps, alpha_rx)
    evm = evm_db(symbols, received)
    print(f"receiver roll-off {alpha_rx} against {ROLL_OFF}: EVM {evm:.2f} dB")
    assert evm > -45

    # the same in the frequency domain: aliases of H_tx H_rx at the symbol rate
    spectrum = np.fft.fft(symbols)
    weight = np.abs(spectrum) ** 2
    folded = np.sum((rrc_response(count, sps, ROLL_OFF)
                     * rrc_response(count, sps, alpha_rx)).reshape(sps, count), axis=0)
    gain = np.sum(weight * folded) / np.sum(weight)
    evm_squared = np.sum(weight * np.abs(folded - gain) ** 2) / (gain**2 * np.sum(weight))
    assert evm == pytest.approx(10 * math.log10(evm_squared), abs=0.01)


def test_evm_input_faults():
    with pytest.raises(ModelError, match="do not pair"):
        evm_db(np.ones(4), np.ones(5))
    with pytest.raises(ModelError, match="all zero"):
        evm_db(np.zeros(4), np.ones(4))
    with pytest.raises(ModelError, match="whole symbols"):
        matched(np.ones(20), 8, ROLL_OFF)
    with pytest.raises(ModelError, match="roll-off"):
        shape(np.ones(4), 8, 0.0)


# ------------------------------------------------------------------------------
# EVM of the model at an average output power
# ------------------------------------------------------------------------------

def output_of_drive(model, pin_avg_dbm):
    """Average output in dBm of the shaped signal at an average input, recomputed."""
    symbols = qam64(SYMBOLS, 2024)
    waveform = shape(symbols, SAMPLES_PER_SYMBOL, ROLL_OFF)
    scale = math.sqrt(100 * 1e-3 * 10 ** (pin_avg_dbm / 10) / np.mean(np.abs(waveform) ** 2))
    v = model(scale * waveform)
    return 10 * math.log10(np.mean(np.abs(v) ** 2) / 100 / 1e-3)


@pytest.mark.parametrize("pout_dbm", [-6.0, 4.0, 9.0])
def test_evm_of_model_reaches_the_output_power(pout_dbm):
    model = exact_model(expanding)
    result = evm_of_model(model, pout_dbm=pout_dbm)
    print(f"expanding law at {pout_dbm} dBm: " +
          ", ".join(f"{name} {value:.3f}" for name, value in result.items()))
    assert result["pout_avg_dbm"] == pytest.approx(pout_dbm, abs=0.01)

    assert output_of_drive(model, result["pin_avg_dbm"]) == pytest.approx(pout_dbm, abs=0.01)


def test_evm_of_model_is_deterministic():
    model = exact_model(expanding)
    first = evm_of_model(model)
    assert evm_of_model(model) == first
    assert evm_of_model(model, seed=1)["evm_db"] != first["evm_db"]


def test_unreachable_output_is_measured_at_the_top_drive():
    model = exact_model(expanding)
    reachable = evm_of_model(model, pout_dbm=9.0)
    result = evm_of_model(model, pout_dbm=16.0)
    print("expanding law asked for 16 dBm: " +
          ", ".join(f"{name} {value:.3f}" for name, value in result.items()))

    # output and drive short of the asked power, and the clipped signal fails
    assert 9.0 < result["pout_avg_dbm"] < 16.0 - 1.0
    assert result["pin_avg_dbm"] > reachable["pin_avg_dbm"] + 20.0
    assert result["evm_db"] > -15.0

    assert output_of_drive(model, result["pin_avg_dbm"]) == pytest.approx(
        result["pout_avg_dbm"], abs=0.01)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_read_sweep_keeps_extra_columns(tmp_path):
    _, pout_dbm, phase_deg = sampled(expanding)
    lines = ["pin_dbm, pout_dbm, phase_deg, pdc_mw, pae_pct"]
    lines += [f"{a:.3f},{b:.6f},{c:.6f},80.0,{d:.2f}"
              for a, b, c, d in zip(SWEEP_DBM, pout_dbm, phase_deg, SWEEP_DBM + 20)]
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n\n")

    sweep = read_sweep(path)
    assert set(sweep) == {"pin_dbm", "pout_dbm", "phase_deg", "pdc_mw", "pae_pct"}
    np.testing.assert_allclose(sweep["pout_dbm"], pout_dbm, atol=1e-6)
    np.testing.assert_allclose(sweep["pae_pct"], SWEEP_DBM + 20, atol=1e-2)

    model = fit(sweep["pin_dbm"], sweep["pout_dbm"], sweep["phase_deg"], expanding(0.0))
    assert model_op1db_dbm(model, sweep["pin_dbm"]) == pytest.approx(
        true_op1db_dbm(expanding), abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("absent.csv",        r"absent\.csv: file not found"),
    ("empty.csv",         r"empty\.csv: file is empty"),
    ("no_phase.csv",      r"no_phase\.csv: line 1: header lacks column\(s\) 'phase_deg'"),
    ("garbled.csv",       r"garbled\.csv: line 6: '1O\.2345' in column 'pout_dbm' is not a number"),
    ("not_finite.csv",    r"not_finite\.csv: line 8: nan in column 'phase_deg' is not finite"),
    ("short.csv",         r"short\.csv: 5 rows, at least 8 needed"),
    ("not_ascending.csv", r"not_ascending\.csv: line 9: pin_dbm -9 does not increase from -8"),
])
def test_faulty_sweep_files_fail(name, message):
    assert (CASES / name).exists() == (name != "absent.csv")
    with pytest.raises(ModelError, match=message):
        read_sweep(CASES / name)


def test_ragged_sweep_row_fails(tmp_path):
    path = tmp_path / "ragged.csv"
    rows = [f"{p:.1f},{p + 15:.1f},0.0,80.0" for p in SWEEP_DBM]
    rows[3] += ",1.0"
    path.write_text("\n".join(["pin_dbm,pout_dbm,phase_deg,pdc_mw"] + rows))
    with pytest.raises(ModelError, match=r"ragged\.csv: line 5 has 5 columns, header has 4"):
        read_sweep(path)
