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


def test_q_is_ten_at_f0():
    _, _, z = ladder("skin")
    assert z(F0).imag / z(F0).real == pytest.approx(10.0, rel=1e-3)


def test_inductance_is_one_nanohenry_at_f0():
    _, _, z = ladder("skin")
    assert z(F0).imag / (2 * math.pi * F0) == pytest.approx(1e-9, rel=1e-6)


def test_dc_resistance_is_two_percent_of_esr():
    esr0, r_dc, z = ladder("skin")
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
