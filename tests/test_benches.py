# ==============================================================================
# test_benches.py  Carrier, network and stability figures on known inputs
# ==============================================================================

import math

import numpy as np
import pytest

from ccf_pa import carrier, network, stability
from ccf_pa.traces import TraceError

F0 = 2.4e9
W0 = 2 * math.pi * F0


def write_table(path, scale, columns):
    """A wrdata table: complex columns are written as two equal names."""
    names = [scale[0]]
    data = [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Carrier
# ------------------------------------------------------------------------------

def carrier_traces(t, z1=40 + 10j, cds=0.5e-12):
    """A drain with a known fundamental load and known supply currents."""
    wt = W0 * t
    i_int1 = 0.05                                # intrinsic current, 50 mA peak
    v1 = -z1 * i_int1                           # load current is minus i_int
    v_drain = 2.1 + (v1 * np.exp(1j * wt)).real
    i_int = 0.03 + (i_int1 * np.exp(1j * wt)).real
    i_cap = (1j * W0 * cds * v1 * np.exp(1j * wt)).real
    i_port = i_int + i_cap
    return {
        carrier.SOURCE: 1.0 * np.sin(wt),        # 1 V peak open circuit
        carrier.OUTPUT: 2.0 * np.sin(wt + 0.3),  # 2 V peak on 50 ohm
        carrier.DRAIN: v_drain,
        carrier.GATE: 0.9 + 1.2 * np.cos(wt + math.pi),
        carrier.DRIVER_DRAIN: 1.2 + 0.7 * np.cos(wt),
        carrier.DRIVER_GATE: 0.8 + 0.4 * np.cos(wt + math.pi),
        carrier.VDD_CURRENT: np.full_like(t, -0.010),
        carrier.VDD_PA_CURRENT: np.full_like(t, -0.030),
        # the feed coil carries the port current, the others nothing
        carrier.FEED_COIL: i_port,
        carrier.TRAP_COIL: np.zeros_like(t),
        carrier.MATCH_COIL: np.zeros_like(t),
        carrier.DRIVER_FEED: 0.021 + 0.019 * np.sin(wt + 0.4),
    }


def test_carrier_known_answers(jittered_time):
    t = jittered_time(F0, 40, 300)
    figures = carrier.evaluate(t, carrier_traces(t), F0, 1.8, 2.1, 0.5e-12, 15.0)

    p_in = 1.0 ** 2 / (8 * 50)
    p_out = 2.0 ** 2 / (2 * 50)
    p_dc = 1.8 * 0.010 + 2.1 * 0.030
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(10 * math.log10(p_out / p_in), abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(p_dc * 1e3, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (p_out - p_in) / p_dc, rel=2e-3)
    assert figures["compression_db"] == pytest.approx(15.0 - figures["gain_db"], abs=1e-9)
    assert figures["idd_pa_dc_ma"] == pytest.approx(30.0, rel=1e-6)
    assert figures["idd_driver_dc_ma"] == pytest.approx(21.0, rel=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(2.1 + abs(40 + 10j) * 0.05, rel=2e-3)
    assert figures["vgd_peak_v"] == pytest.approx(
        np.max(np.abs(0.9 - 1.2 * np.cos(W0 * t) - carrier_traces(t)[carrier.DRAIN])), rel=2e-3)
    assert figures["driver_vds_peak_v"] == pytest.approx(1.9, rel=2e-3)
    assert figures["driver_vgd_peak_v"] == pytest.approx(1.5, rel=2e-3)

    # inductive load gives positive gamma; the drain capacitance is removed
    assert figures["z1_re_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["z1_im_ohm"] == pytest.approx(10.0, rel=1e-2)
    assert figures["gamma"] == pytest.approx(2 / math.sqrt(3) * 10 / 40, rel=1e-2)
    assert figures["settle_db"] < 1e-3


def test_carrier_output_harmonics_dbc(jittered_time):
    t = jittered_time(F0, 40, 300)
    wt = W0 * t
    traces = carrier_traces(t)
    traces[carrier.OUTPUT] = (2.0 * np.sin(wt + 0.3) + 0.2 * np.cos(2 * wt - 1.1)
                              + 0.05 * np.sin(3 * wt + 2.0))
    figures = carrier.evaluate(t, traces, F0, 1.8, 2.1, 0.5e-12, 15.0)

    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.2 / 2.0), abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.05 / 2.0), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.0 ** 2 / (2 * 50) / 1e-3), abs=0.01)


def test_carrier_capacitance_matters(jittered_time):
    t = jittered_time(F0, 40, 300)
    traces = carrier_traces(t)
    right = carrier.evaluate(t, traces, F0, 1.8, 2.1, 0.5e-12, 15.0)["gamma"]
    doubled = carrier.evaluate(t, traces, F0, 1.8, 2.1, 1.0e-12, 15.0)["gamma"]
    assert abs(doubled - right) > 0.2


def test_carrier_drain_current_signs(jittered_time):
    t = jittered_time(F0, 40, 300)
    traces = carrier_traces(t)
    port = carrier.drain_current(traces)
    traces[carrier.TRAP_COIL] = -0.5 * port
    traces[carrier.FEED_COIL] = 0.5 * port
    assert np.allclose(carrier.drain_current(traces), port)


@pytest.mark.parametrize("name, pattern", [
    (carrier.MATCH_COIL, "xls"),
    (carrier.OUTPUT,     "rfout"),
])
def test_carrier_missing_trace(tmp_path, jittered_time, name, pattern):
    t = jittered_time(F0, 40, 50)
    traces = carrier_traces(t)
    del traces[name]
    write_table(tmp_path / "carrier.dat", ("time", t), traces)
    (tmp_path / "carrier_op.txt").write_text(
        "freq = 2.4e9\nvdd = 1.8\nvdd_pa = 2.1\ncds_pf = 0.5\n"
        "gain_ss_db = 15\nidle_pa_ma = 4\n")
    with pytest.raises(TraceError, match=pattern):
        carrier.main(str(tmp_path))


def test_carrier_missing_value(tmp_path, jittered_time):
    t = jittered_time(F0, 40, 50)
    write_table(tmp_path / "carrier.dat", ("time", t), carrier_traces(t))
    (tmp_path / "carrier_op.txt").write_text("freq = 2.4e9\nvdd = 1.8\n")
    with pytest.raises(TraceError, match="vdd_pa"):
        carrier.main(str(tmp_path))


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def test_network_loads_known():
    cds = 0.5e-12
    z_target = {1: 40 + 10j, 2: 5 - 8j, 3: 120 + 30j}
    freq = np.array([F0, 2 * F0, 3 * F0])
    y_net = np.array([1 / z_target[k] - 1j * k * W0 * cds for k in (1, 2, 3)])
    y_dev = np.array([1e-3 + 1j * k * W0 * cds for k in (1, 2, 3)])
    found, z = network.loads(freq, y_net, y_dev, F0)
    assert found == pytest.approx(cds, rel=1e-9)
    for k in (1, 2, 3):
        assert z[k] == pytest.approx(z_target[k], rel=1e-9)


def test_network_needs_harmonic_points():
    freq = np.array([F0, 2.1 * F0, 3 * F0])
    y = np.ones(3, complex)
    with pytest.raises(TraceError, match="2 x"):
        network.loads(freq, y, y, F0)


def test_network_main_figures(tmp_path):
    cds = 0.5e-12
    freq = np.array([F0, 2 * F0, 3 * F0])
    y_net = np.array([1 / (40 - 20j) - 1j * k * W0 * cds for k in (1, 2, 3)])
    y_dev = 1j * freq * 2 * math.pi * cds
    write_table(tmp_path / "network.dat", ("frequency", freq), {"y_net": y_net, "y_dev": y_dev})
    (tmp_path / "network.txt").write_text("idle_pa_ma = 4\nfreq = 2.4e9\n")
    figures = network.main(str(tmp_path))
    assert figures["gamma"] == pytest.approx(-2 / math.sqrt(3) * 0.5, rel=1e-6)
    assert figures["gamma_abs"] == pytest.approx(2 / math.sqrt(3) * 0.5, rel=1e-6)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def attenuator(loss_db):
    """Matched attenuator: S11 = S22 = 0, S21 = S12 = a, K = (1 + a^4)/(2 a^2)."""
    a = 10 ** (-loss_db / 20)
    return 0.0, a, a, 0.0


def test_stability_main_known(tmp_path):
    freq = np.array([1e8, 1e9, 8e9])
    pads = [attenuator(loss) for loss in (6.0, 1.0, 3.0)]
    s = {name: np.array([pad[i] for pad in pads], complex)
         for i, name in enumerate(stability.S_TRACES)}
    y_gate = np.array([2e-3 + 1e-3j, -4e-3 + 5e-3j, 1e-3 + 0j])
    write_table(tmp_path / "stability_s.dat", ("frequency", freq), s)
    write_table(tmp_path / "stability_y.dat", ("frequency", freq), {"y_gate": y_gate})
    (tmp_path / "stability.txt").write_text("vg_v = 0.9\n")
    figures = stability.main(str(tmp_path))
    a = 10 ** (-1 / 20)
    assert figures["k_min"] == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-6)
    assert figures["k_min_ghz"] == pytest.approx(1.0)
    assert figures["delta_max"] == pytest.approx(a ** 2, rel=1e-6)
    assert figures["delta_max_ghz"] == pytest.approx(1.0)
    assert figures["gate_g_min_ms"] == pytest.approx(-4.0)
    assert figures["gate_g_min_ghz"] == pytest.approx(1.0)


def test_stability_missing_file(tmp_path):
    (tmp_path / "stability.txt").write_text("vg_v = 0.9\n")
    with pytest.raises(TraceError, match="stability_s.dat"):
        stability.main(str(tmp_path))
