# ==============================================================================
# test_coil.py  Coil ladder against its law and the committed model
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("coil_ladder", ROOT / "scripts" / "coil_ladder.py")
coil_ladder = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coil_ladder)

F0 = 2.4e9


def ladder(law):
    coil_ladder.EXPONENT, coil_ladder.CORNERS_HZ = coil_ladder.LAWS[law]
    esr0, r_dc, l0, r_sections, l_sections = coil_ladder.fit()
    return esr0, r_dc, lambda f: coil_ladder.impedance(f, r_dc, l0, r_sections, l_sections)


@pytest.fixture(autouse=True)
def restore_law():
    yield
    coil_ladder.EXPONENT, coil_ladder.CORNERS_HZ = coil_ladder.LAWS["skin"]


@pytest.mark.parametrize("law", ["skin", "flat_l"])
def test_q_is_ten_at_f0(law):
    _, _, z = ladder(law)
    assert z(F0).imag / z(F0).real == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("law", ["skin", "flat_l"])
def test_inductance_is_one_nanohenry_at_f0(law):
    _, _, z = ladder(law)
    assert z(F0).imag / (2 * math.pi * F0) == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("law", ["skin", "flat_l"])
def test_dc_resistance_is_two_percent_of_esr(law):
    esr0, r_dc, z = ladder(law)
    assert z(1.0).real == pytest.approx(0.02 * esr0, rel=1e-3)
    assert r_dc == pytest.approx(0.02 * esr0)


@pytest.mark.parametrize("f", [0.5e9, 1.0e9, 2.0e9, 4.8e9, 7.2e9])
def test_resistance_follows_the_skin_law(f):
    esr0, _, z = ladder("skin")
    law = 0.02 * esr0 + 0.98 * esr0 * math.sqrt(f / F0)
    assert z(f).real == pytest.approx(law, rel=0.06)


def test_skin_law_is_not_linear():
    # a factor of 2 in frequency must give about sqrt(2), not 2, above f0
    _, _, z = ladder("skin")
    assert z(2 * F0).real / z(F0).real == pytest.approx(math.sqrt(2), rel=0.05)


@pytest.mark.parametrize("f", [0.5e9, 1.0e9, 4.8e9, 7.2e9])
def test_flat_q_bracket_holds_q_near_ten(f):
    _, _, z = ladder("flat_q")
    assert 9.0 < z(f).imag / z(f).real < 10.5


def test_flat_q_loses_more_at_harmonics_and_less_below():
    _, _, skin = ladder("skin")
    _, _, flat = ladder("flat_q")
    assert flat(3 * F0).real > 1.5 * skin(3 * F0).real
    assert flat(1.0e9).real < skin(1.0e9).real


# flat inductance, loss flat above the corner
FLAT_L_BOUND = 0.03
FLAT_R_BOUND = 0.02


@pytest.mark.parametrize("f", [0.1e9, 0.2e9, 0.5e9, 1.0e9, 4.8e9, 7.2e9])
def test_flat_l_inductance_is_flat(f):
    _, _, z = ladder("flat_l")
    l_f0 = z(F0).imag / (2 * math.pi * F0)
    assert z(f).imag / (2 * math.pi * f) == pytest.approx(l_f0, rel=FLAT_L_BOUND)


@pytest.mark.parametrize("f", [10e6, 0.1e9, 1.0e9, 4.8e9, 7.2e9])
def test_flat_l_resistance_is_the_esr_above_10_mhz(f):
    esr0, _, z = ladder("flat_l")
    assert z(f).real == pytest.approx(esr0, rel=FLAT_R_BOUND)


def test_flat_l_q_rises_as_f():
    # Q doubles with f, where the skin law gives sqrt(2) and the flat-Q law 1
    _, _, z = ladder("flat_l")
    q = [z(f).imag / z(f).real for f in (F0, 2 * F0, 3 * F0)]
    assert q[1] / q[0] == pytest.approx(2.0, rel=0.01)
    assert q[2] / q[0] == pytest.approx(3.0, rel=0.01)


def test_flat_l_excess_inductance_sits_below_the_corner():
    esr0, r_dc, z = ladder("flat_l")
    corner = coil_ladder.FLAT_L_CORNER_HZ
    excess = (esr0 - r_dc) / (2 * math.pi * corner)
    assert z(corner / 100).imag / (2 * math.pi * corner / 100) == pytest.approx(1e-9 + excess, rel=0.01)


@pytest.mark.parametrize("option, r_7p2", [([], 1.704), (["--flat-q"], 3.033), (["--flat-l"], 1.000)])
def test_each_option_writes_its_own_law_with_the_table(tmp_path, option, r_7p2):
    out = tmp_path / "coil.spice"
    coil_ladder.sys.argv = ["coil_ladder.py", *option, str(out)]
    coil_ladder.main()
    rows = [line.split()[1:] for line in out.read_text().splitlines()
            if line.startswith("*   ") and line.split()[1][:1].isdigit()]
    assert [float(row[0]) for row in rows] == [0.1, 0.5, 1.0, 2.4, 4.8, 7.2]
    assert float(rows[3][1]) == 1.0 and float(rows[3][2]) == 1.0 and float(rows[3][3]) == 10.0
    assert float(rows[5][1]) == pytest.approx(r_7p2, abs=0.002)


def test_committed_model_is_the_generator_output(tmp_path):
    out = tmp_path / "coil.spice"
    coil_ladder.sys.argv = ["coil_ladder.py", str(out)]
    coil_ladder.main()
    assert out.read_text() == (ROOT / "circuits" / "coil.spice").read_text()


def test_every_element_scales_with_l():
    text = (ROOT / "circuits" / "coil.spice").read_text()
    values = [line.split(None, 3)[3] for line in text.splitlines() if line[:1] in "rl" and "{" in line]
    assert values and all("*l" in value for value in values)
    assert np.all([value.startswith("{") for value in values])
