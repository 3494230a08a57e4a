# ==============================================================================
# model.py  Behavioural AM-AM/AM-PM model of the amplifier, its fit, OP1dB and EVM
# ==============================================================================

"""A memoryless model of the whole amplifier at one carrier frequency.

Envelopes are peak phasors in volts on 50 ohm. The input a is the incident
wave of the 50 ohm source, a = Vs/2 for a source EMF Vs, so the available
input power is |a|^2/(2*50). The output v is the voltage at RFOUT across the
50 ohm load, of power |v|^2/(2*50). With A = |a| the amplifier is

    v    = a G(A)
    ln G = sum_k c_k T_k(2 A/a_max - 1),   0 <= A <= a_max

so the gain in dB, 20 log10(e) Re(ln G), is the AM-AM law and the phase,
Im(ln G), the AM-PM law, each a polynomial in the envelope written in
Chebyshev polynomials T_k over the fitted range. Odd and even powers of A
are both kept, because the gain of a class-AB stage moves in proportion to
A from the smallest drive on. Above a_max the output holds the amplitude
and phase it has at a_max, as a saturated stage does.
"""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import chebyshev
from scipy.optimize import brentq

from ccf_pa.traces import TraceError, read_lines

R_LOAD = 50.0

SYMBOLS = 4096
SAMPLES_PER_SYMBOL = 8
ROLL_OFF = 0.35
SEED = 2024

MINIMUM_ROWS = 8
SWEEP_COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg", "pdc_mw")
ORDER = 9
FIT_RMS_LIMIT_DB = 0.05
FIT_RMS_LIMIT_DEG = 0.5
OP1DB_STEP_DB = 0.01
POWER_TOLERANCE_DB = 0.01


class ModelError(ValueError):
    """Bad input to the model, a failed fit or a missing compression point."""


def amplitude_v(power_dbm):
    """Peak amplitude in V on 50 ohm of a power in dBm."""
    return np.sqrt(2 * R_LOAD * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def power_dbm(amplitude):
    """Power in dBm on 50 ohm of a peak amplitude in V."""
    power = np.abs(np.asarray(amplitude)) ** 2 / (2 * R_LOAD)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / 1e-3)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    """Chebyshev coefficients of ln G and the top fitted amplitude."""

    coefficients: tuple
    a_max: float

    def log_gain(self, A):
        """ln G at input amplitudes A in V, held at a_max above it."""
        A = np.asarray(A, dtype=float)
        if not np.all(np.isfinite(A)) or np.any(A < 0):
            raise ModelError("input amplitude is negative or not finite")
        held = np.minimum(A, self.a_max)
        return chebyshev.chebval(2 * held / self.a_max - 1, np.asarray(self.coefficients))

    def gain(self, A):
        """Complex gain v/a at input amplitudes A in V."""
        A = np.asarray(A, dtype=float)
        return np.exp(self.log_gain(A)) * self.a_max / np.maximum(A, self.a_max)

    def __call__(self, a):
        a = np.asarray(a, dtype=complex)
        return a * self.gain(np.abs(a))

    def gain_curve(self, pin_dbm):
        """Output power in dBm and phase in degrees for available input powers."""
        A = amplitude_v(_finite(pin_dbm, "input power"))
        return power_dbm(A * np.abs(self.gain(A))), np.degrees(self.log_gain(A).imag)

    def parameters(self):
        """Named parameters, for printing as 'model.NAME = number'."""
        names = {"a_max_v": float(self.a_max)}
        for k, value in enumerate(self.coefficients):
            names[f"c{k}_re"] = float(np.real(value))
            names[f"c{k}_im"] = float(np.imag(value))
        return names


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{what} must be a one-dimensional array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} holds NaN or inf")
    return values


def _curve(pin_dbm, others, least):
    """Check a drive sweep: equal lengths, finite, pin strictly ascending."""
    pin_dbm = _finite(pin_dbm, "pin_dbm")
    checked = [pin_dbm]
    for name, values in others.items():
        values = _finite(values, name)
        if values.size != pin_dbm.size:
            raise ModelError(f"{name} has {values.size} points, pin_dbm has {pin_dbm.size}")
        checked.append(values)
    if pin_dbm.size < least:
        raise ModelError(f"sweep has {pin_dbm.size} points, at least {least} needed")
    bad = _not_ascending(pin_dbm)
    if bad is not None:
        raise ModelError(
            f"pin_dbm {pin_dbm[bad]:.6g} at point {bad} does not increase "
            f"from {pin_dbm[bad - 1]:.6g}")
    return checked


def _not_ascending(values):
    """Index of the first value that does not rise above the one before, or None."""
    falls = np.flatnonzero(np.diff(values) <= 0)
    return int(falls[0]) + 1 if falls.size else None


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(pin_dbm, pout_dbm, phase_deg, gain_small):
    """Fit ln G to a drive sweep and the small-signal gain.

    gain_small is v/a of the AC analysis at the same bias. It pins the gain
    below the lowest drive, where about a third of a shaped signal's samples
    lie at 4 dBm. Each point weighs the same in dB and in radians. Fails if
    the gain misses by more than FIT_RMS_LIMIT_DB rms or the phase by more
    than FIT_RMS_LIMIT_DEG rms.
    """
    pin_dbm, pout_dbm, phase_deg = _curve(
        pin_dbm, {"pout_dbm": pout_dbm, "phase_deg": phase_deg}, MINIMUM_ROWS)
    gain_small = complex(gain_small)
    if not (np.isfinite(gain_small) and gain_small != 0):
        raise ModelError(f"small-signal gain {gain_small} is zero or not finite")

    A = amplitude_v(pin_dbm)
    a_max = float(A[-1])
    phase = np.unwrap(np.radians(phase_deg))
    log_gain = np.log(10) * (pout_dbm - pin_dbm) / 20 + 1j * phase

    # small-signal point on the phase branch of the lowest drive
    turns = np.round((phase[0] - np.angle(gain_small)) / (2 * math.pi))
    log_small = math.log(abs(gain_small)) + 1j * (np.angle(gain_small) + 2 * math.pi * turns)
    A = np.concatenate(([0.0], A))
    log_gain = np.concatenate(([log_small], log_gain))

    basis = chebyshev.chebvander(2 * A / a_max - 1, ORDER)
    coefficients, *_ = np.linalg.lstsq(basis, log_gain, rcond=None)
    model = Model(coefficients=tuple(complex(c) for c in coefficients), a_max=a_max)

    ratio = model.gain(A) / np.exp(log_gain)
    gain_rms = math.sqrt(np.mean((20 * np.log10(np.abs(ratio))) ** 2))
    phase_rms = math.degrees(math.sqrt(np.mean(np.angle(ratio) ** 2)))
    if gain_rms > FIT_RMS_LIMIT_DB:
        raise ModelError(
            f"fit misses the gain by {gain_rms:.3g} dB rms, limit {FIT_RMS_LIMIT_DB} dB")
    if phase_rms > FIT_RMS_LIMIT_DEG:
        raise ModelError(
            f"fit misses the phase by {phase_rms:.3g} degrees rms, "
            f"limit {FIT_RMS_LIMIT_DEG} degrees")
    return model


# ------------------------------------------------------------------------------
# Output 1 dB compression
# ------------------------------------------------------------------------------

def op1db_dbm(pin_dbm, pout_dbm):
    """Output power where the gain first falls 1 dB below its value at the lowest drive.

    The reference is the lowest drive, not the peak gain, so a curve that
    expands first compresses only once it falls below its small-signal gain.
    Between steps the compression and the output power are linear in dB.
    """
    pin_dbm, pout_dbm = _curve(pin_dbm, {"pout_dbm": pout_dbm}, 2)
    compression = (pout_dbm[0] - pin_dbm[0]) - (pout_dbm - pin_dbm)
    beyond = np.flatnonzero(compression >= 1.0)
    if beyond.size == 0:
        raise ModelError(
            f"curve compresses at most {np.max(compression):.3g} dB up to "
            f"{pin_dbm[-1]:.6g} dBm input, never 1 dB")

    # first step across 1 dB
    high = int(beyond[0])
    low = high - 1
    fraction = (1.0 - compression[low]) / (compression[high] - compression[low])
    return float(pout_dbm[low] + fraction * (pout_dbm[high] - pout_dbm[low]))


def model_op1db_dbm(model, pin_dbm):
    """Output 1 dB compression of the model over the drive range, on a fine grid."""
    pin_dbm = _finite(pin_dbm, "pin_dbm")
    lowest, highest = float(np.min(pin_dbm)), float(np.max(pin_dbm))
    if not highest > lowest:
        raise ModelError(f"drive range {lowest:.6g} to {highest:.6g} dBm is empty")
    count = int(round((highest - lowest) / OP1DB_STEP_DB)) + 1
    grid = np.linspace(lowest, highest, count)
    pout_dbm, _ = model.gain_curve(grid)
    return op1db_dbm(grid, pout_dbm)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Read a drive sweep CSV of the bench; one array per column, extra ones kept."""
    try:
        path, lines = read_lines(path)
    except TraceError as error:
        raise ModelError(str(error)) from None

    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ModelError(f"{path}: file is empty")

    # header
    header_line, header = numbered[0]
    header = [name.strip() for name in header.split(",")]
    missing = [name for name in SWEEP_COLUMNS if name not in header]
    if missing:
        listed = ", ".join(f"'{name}'" for name in missing)
        raise ModelError(f"{path}: line {header_line}: header lacks column(s) {listed}")
    if "" in header:
        raise ModelError(f"{path}: line {header_line}: a column has no name")
    for name in header:
        if header.count(name) > 1:
            raise ModelError(f"{path}: line {header_line}: column '{name}' appears twice")

    # data rows
    rows = []
    row_lines = []
    for number, line in numbered[1:]:
        tokens = [token.strip() for token in line.split(",")]
        if len(tokens) != len(header):
            raise ModelError(
                f"{path}: line {number} has {len(tokens)} columns, header has {len(header)}")
        values = []
        for name, token in zip(header, tokens):
            try:
                value = float(token)
            except ValueError:
                raise ModelError(
                    f"{path}: line {number}: '{token}' in column '{name}' "
                    "is not a number") from None
            if not math.isfinite(value):
                raise ModelError(
                    f"{path}: line {number}: {token} in column '{name}' is not finite")
            values.append(value)
        rows.append(values)
        row_lines.append(number)
    if len(rows) < MINIMUM_ROWS:
        raise ModelError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} needed")

    table = np.array(rows, dtype=float)
    pin = table[:, header.index("pin_dbm")]
    bad = _not_ascending(pin)
    if bad is not None:
        raise ModelError(
            f"{path}: line {row_lines[bad]}: pin_dbm {pin[bad]:.6g} does not increase "
            f"from {pin[bad - 1]:.6g}")
    return {name: table[:, column].copy() for column, name in enumerate(header)}


# ------------------------------------------------------------------------------
# 64-QAM and root-raised-cosine shaping
# ------------------------------------------------------------------------------

def constellation():
    """The 64 points in symbol order, unit mean power over the constellation.

    I takes the low 3 bits of the symbol and Q the high 3 bits, each mapped
    in natural order to the levels -7, -5, ..., +7.
    """
    symbol = np.arange(64)
    i_level = 2 * (symbol & 7) - 7
    q_level = 2 * (symbol >> 3) - 7
    return (i_level + 1j * q_level) / math.sqrt(42)


def qam64(count, seed):
    """Random 64-QAM symbols of a seeded generator."""
    if count != int(count) or count < 1:
        raise ModelError(f"symbol count must be a whole number of at least 1, got {count}")
    symbols = np.random.default_rng(seed).integers(0, 64, int(count))
    return constellation()[symbols]


def _shaping(sps, alpha):
    if sps != int(sps) or sps < 2:
        raise ModelError(f"samples per symbol must be a whole number of at least 2, got {sps}")
    if not 0 < alpha <= 1:
        raise ModelError(f"roll-off must be above 0 and at most 1, got {alpha}")
    return int(sps), float(alpha)


def rrc_response(count, sps, alpha):
    """Exact root-raised-cosine response H(f) on the FFT grid of count*sps samples.

    Its square is a raised cosine, whose aliases at the symbol rate add to 1,
    so shaping and matched filtering together pass the symbols unchanged.
    """
    sps, alpha = _shaping(sps, alpha)
    if count != int(count) or count < 1:
        raise ModelError(f"symbol count must be a whole number of at least 1, got {count}")

    # frequency in units of the symbol rate
    f = np.abs(np.fft.fftfreq(int(count) * sps, d=1 / sps))
    edge = (1 - alpha) / 2
    response = np.zeros_like(f)
    response[f <= edge] = 1.0
    roll = (f > edge) & (f <= (1 + alpha) / 2)
    response[roll] = np.cos(math.pi / (2 * alpha) * (f[roll] - edge))
    return response


def shape(symbols, sps, alpha):
    """Periodic RRC waveform of the symbols, of the symbols' mean power."""
    symbols = np.asarray(symbols, dtype=complex)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ModelError(f"symbols must be a one-dimensional array, got shape {symbols.shape}")
    sps, alpha = _shaping(sps, alpha)

    impulses = np.zeros(symbols.size * sps, dtype=complex)
    impulses[::sps] = symbols
    response = rrc_response(symbols.size, sps, alpha)
    return sps * np.fft.ifft(np.fft.fft(impulses) * response)


def matched(waveform, sps, alpha):
    """RRC matched filter of a periodic waveform, sampled at the symbol instants."""
    waveform = np.asarray(waveform, dtype=complex)
    sps, alpha = _shaping(sps, alpha)
    if waveform.ndim != 1 or waveform.size == 0 or waveform.size % sps:
        raise ModelError(
            f"waveform of {waveform.size} samples is not whole symbols of {sps} samples")

    response = rrc_response(waveform.size // sps, sps, alpha)
    return np.fft.ifft(np.fft.fft(waveform) * response)[::sps]


# ------------------------------------------------------------------------------
# EVM
# ------------------------------------------------------------------------------

def evm_db(reference, received):
    """EVM in dB of received symbols after the least-squares complex gain."""
    reference = np.asarray(reference, dtype=complex)
    received = np.asarray(received, dtype=complex)
    if reference.shape != received.shape or reference.ndim != 1 or reference.size == 0:
        raise ModelError(
            f"reference of shape {reference.shape} and received of shape "
            f"{received.shape} do not pair")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(received))):
        raise ModelError("symbols hold NaN or inf")
    if not np.any(reference):
        raise ModelError("reference symbols are all zero")

    gain = np.sum(np.conj(reference) * received) / np.sum(np.abs(reference) ** 2)
    if gain == 0:
        raise ModelError("received symbols do not correlate with the reference")
    error = np.sum(np.abs(received - gain * reference) ** 2)
    signal = np.sum(np.abs(gain * reference) ** 2)
    if error == 0:
        return -math.inf
    return float(10 * np.log10(error / signal))


def evm_of_model(model, pout_dbm=4.0, count=SYMBOLS, sps=SAMPLES_PER_SYMBOL,
                 alpha=ROLL_OFF, seed=SEED):
    """EVM of shaped 64-QAM through the model at an average output power.

    The shaped input is scaled so that the model's average output power is
    pout_dbm; pin_peak_dbm tells whether its peak stayed within the sweep.
    A model that cannot reach pout_dbm is measured at its highest drive,
    where nearly every sample is clipped, and pout_avg_dbm falls short.
    """
    if not model.a_max > 0:
        raise ModelError(f"model a_max must be positive, got {model.a_max}")
    symbols = qam64(count, seed)
    waveform = shape(symbols, sps, alpha)
    peak = float(np.max(np.abs(waveform)))

    def average_dbm(v):
        power = np.mean(np.abs(v) ** 2) / (2 * R_LOAD)
        return 10 * math.log10(max(power, 1e-300) / 1e-3)

    def output_dbm(log_scale):
        return average_dbm(model(math.exp(log_scale) * waveform))

    # input scale on log scale, peak from 1e-6 to 100 times a_max
    top = math.log(100 * model.a_max / peak)
    bottom = top + math.log(1e-6)
    reachable = output_dbm(top) >= pout_dbm
    if output_dbm(bottom) > pout_dbm:
        raise ModelError(f"model exceeds {pout_dbm} dBm average output at the lowest drive")
    if reachable:
        log_scale = brentq(lambda s: output_dbm(s) - pout_dbm, bottom, top,
                           xtol=1e-14, rtol=4 * np.finfo(float).eps, maxiter=200)
    else:
        log_scale = top

    a = math.exp(log_scale) * waveform
    v = model(a)
    pout_avg_dbm = average_dbm(v)
    if reachable and abs(pout_avg_dbm - pout_dbm) > POWER_TOLERANCE_DB:
        raise ModelError(
            f"average output {pout_avg_dbm:.4f} dBm misses the {pout_dbm} dBm asked")

    input_power = np.abs(a) ** 2 / (2 * R_LOAD)
    return {
        "evm_db": evm_db(symbols, matched(v, sps, alpha)),
        "pin_avg_dbm": float(10 * np.log10(np.mean(input_power) / 1e-3)),
        "pout_avg_dbm": float(pout_avg_dbm),
        "papr_db": float(10 * np.log10(np.max(input_power) / np.mean(input_power))),
        "pin_peak_dbm": float(10 * np.log10(np.max(input_power) / 1e-3)),
    }
