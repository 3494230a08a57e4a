# ==============================================================================
# test_startup.py  Turn-on time on synthetic power-stage currents
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa.startup import (CORE_STARTED_V, StartupError, check_trace, crossing_time,
                            final_value, on_time_ns, read_traces, rms_dbm)

IDLE = 4.0e-3
EDGE = 100e-9
STOP = 2.1e-6
RUN_NS = (STOP - EDGE) * 1e9


def record(step=0.1e-9):
    return np.arange(0.0, STOP + step / 2, step)


def core_running(t, level=70e-3):
    """Voltage across the core's source resistor, up within 20 ns of the edge."""
    return exponential(t, 5e-9, level=level)


def exponential(t, tau, start=EDGE, level=IDLE):
    rising = level * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    return np.where(t < start, 0.0, rising)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_exponential_step_settles_at_tau_ln10():
    t = record()
    tau = 50e-9

    on_ns = on_time_ns(t, exponential(t, tau), EDGE, core_running(t))

    assert on_ns == pytest.approx(tau * math.log(10) * 1e9, rel=0.01)


def test_slower_step_is_not_mistaken_for_faster():
    t = record()

    fast = on_time_ns(t, exponential(t, 40e-9), EDGE, core_running(t))
    slow = on_time_ns(t, exponential(t, 80e-9), EDGE, core_running(t))

    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_late_overshoot_counts_from_its_last_entry():
    # A 25% bump centred at 400 ns leaves the 10% band and comes back when
    # its height falls to 0.4 mA, at 400 + 50 sqrt(ln 2.5) ns.
    t = record()
    centre, width, height = 400e-9, 50e-9, 1.0e-3
    current = exponential(t, 20e-9) + height * np.exp(-((t - centre) / width) ** 2)

    on_ns = on_time_ns(t, current, EDGE, core_running(t))

    expected = (centre + width * math.sqrt(math.log(2.5)) - EDGE) * 1e9
    assert on_ns == pytest.approx(expected, rel=0.01)


def test_undershoot_counts_like_overshoot():
    t = record()
    centre, width, height = 600e-9, 50e-9, 1.0e-3
    current = exponential(t, 20e-9) - height * np.exp(-((t - centre) / width) ** 2)

    on_ns = on_time_ns(t, current, EDGE, core_running(t))

    expected = (centre + width * math.sqrt(math.log(2.5)) - EDGE) * 1e9
    assert on_ns == pytest.approx(expected, rel=0.01)


def test_non_uniform_time_steps():
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05e-9, 2e-9, 4000))))
    t = t[t <= STOP]
    tau = 60e-9

    on_ns = on_time_ns(t, exponential(t, tau), EDGE, core_running(t))

    assert on_ns == pytest.approx(tau * math.log(10) * 1e9, rel=0.01)


def test_edge_after_the_step_gives_a_negative_time():
    t = record()
    tau = 50e-9
    late_edge = 1000e-9

    on_ns = on_time_ns(t, exponential(t, tau), late_edge, core_running(t))

    expected = (EDGE + tau * math.log(10) - late_edge) * 1e9
    assert on_ns == pytest.approx(expected, rel=0.01)
    assert on_ns < 0


# ------------------------------------------------------------------------------
# Bias that never started or settled elsewhere
# ------------------------------------------------------------------------------

def test_flat_zero_trace_gives_run_length():
    t = record()

    assert on_time_ns(t, np.zeros_like(t), EDGE, core_running(t)) == pytest.approx(RUN_NS)


def test_leakage_trace_gives_run_length():
    t = record()
    leakage = exponential(t, 10e-9, level=50e-9)

    assert on_time_ns(t, leakage, EDGE, core_running(t)) == pytest.approx(RUN_NS)


@pytest.mark.parametrize("level", [0.5e-3, -4e-3])
def test_settling_below_the_floor_gives_run_length(level):
    t = record()

    on_ns = on_time_ns(t, exponential(t, 30e-9, level=level), EDGE, core_running(t))

    assert on_ns == pytest.approx(RUN_NS)


def test_hot_fast_idle_is_a_start():
    # 18.1 mA, as the ff, 85 C, high-supply crossing idles
    t = record()
    tau = 30e-9

    on_ns = on_time_ns(t, exponential(t, tau, level=18.1e-3), EDGE, core_running(t))

    assert on_ns == pytest.approx(tau * math.log(10) * 1e9, rel=1e-3)


def test_core_never_started_gives_run_length():
    t = record()
    leakage = exponential(t, 10e-9, level=0.2e-3)

    assert on_time_ns(t, exponential(t, 30e-9), EDGE, leakage) == pytest.approx(RUN_NS)


@pytest.mark.parametrize("level, started", [(0.5 * CORE_STARTED_V, False),
                                            (2.0 * CORE_STARTED_V, True)])
def test_core_threshold_in_both_directions(level, started):
    t = record()

    on_ns = on_time_ns(t, exponential(t, 30e-9), EDGE, core_running(t, level))

    assert (on_ns < 1000) == started


def test_missing_core_samples_are_named():
    t = record()
    with pytest.raises(StartupError, match="i\\(vipa\\) core"):
        on_time_ns(t, exponential(t, 50e-9), EDGE, core_running(t)[:-5], name="i(vipa)")


def test_lasting_oscillation_gives_run_length():
    t = record()
    current = exponential(t, 20e-9) * (1 + 0.2 * np.sin(2 * np.pi * 37e6 * t))

    assert on_time_ns(t, current, EDGE, core_running(t)) == pytest.approx(RUN_NS)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_final_value_is_time_weighted():
    t = np.array([0.0, 1.0, 9.0, 9.5, 10.0])
    x = np.array([0.0, 0.0, 2.0, 2.0, 4.0])

    assert final_value(t, x, 0.1) == pytest.approx(2.5)


def test_crossing_time_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 0.0, 1.8, 1.8])

    assert crossing_time(t, x, 0.9) == pytest.approx(1.5)


def test_rms_dbm_of_a_sine():
    t = np.linspace(0.0, 100e-9, 200001)
    amplitude = 1.0

    power = rms_dbm(t, amplitude * np.sin(2 * np.pi * 2.4e9 * t))

    assert power == pytest.approx(10.0, abs=0.05)


def test_rms_dbm_of_silence_is_the_floor():
    t = np.linspace(0.0, 1e-6, 101)

    assert rms_dbm(t, np.zeros_like(t)) == pytest.approx(-167.0, abs=0.1)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_nan_in_the_current_is_named():
    t = record()
    current = exponential(t, 50e-9)
    current[5000] = np.nan

    with pytest.raises(StartupError, match="i\\(vipa\\).*NaN"):
        on_time_ns(t, current, EDGE, core_running(t), name="i(vipa)")


def test_short_current_trace_is_named():
    t = record()

    with pytest.raises(StartupError, match="i\\(vipa\\)"):
        on_time_ns(t, exponential(t, 50e-9)[:-10], EDGE, core_running(t), name="i(vipa)")


def test_time_running_backwards_is_refused():
    with pytest.raises(StartupError, match="time does not increase"):
        check_trace("i(vipa)", [0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def test_edge_outside_the_record_is_refused():
    t = record()

    with pytest.raises(StartupError, match="outside"):
        on_time_ns(t, exponential(t, 50e-9), 3e-6, core_running(t))


TABLE = """\
 time              v(en)             i(vipa)
 0.0000000000e+00  0.0000000000e+00  1.0000000000e-09
 1.0000000000e-09  9.0000000000e-01  2.0000000000e-03
 2.0000000000e-09  1.8000000000e+00  4.0000000000e-03
"""


def test_table_is_read_by_name(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(TABLE)

    traces = read_traces(path, ["i(vipa)", "v(en)"])

    np.testing.assert_allclose(traces["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(traces["i(vipa)"], [1e-9, 2e-3, 4e-3])


def test_missing_file_is_named(tmp_path):
    with pytest.raises(StartupError, match="startup.dat.*not found"):
        read_traces(tmp_path / "startup.dat", ["i(vipa)"])


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(TABLE)

    with pytest.raises(StartupError, match="missing trace.*v\\(rfout\\)"):
        read_traces(path, ["i(vipa)", "v(rfout)"])


def test_garbled_row_is_refused(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(TABLE.replace("2.0000000000e-03", "2.00000#0000e-03"))

    with pytest.raises(StartupError, match="startup.dat.*garbled"):
        read_traces(path, ["i(vipa)"])


def test_nan_in_a_column_is_named(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(TABLE.replace("4.0000000000e-03", "nan"))

    with pytest.raises(StartupError, match="i\\(vipa\\).*NaN"):
        read_traces(path, ["i(vipa)"])


def test_truncated_table_is_refused(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("\n".join(TABLE.splitlines()[:2]) + "\n")

    with pytest.raises(StartupError, match="fewer than two"):
        read_traces(path, ["i(vipa)"])
