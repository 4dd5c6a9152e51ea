import importlib.util
import math
import re

import pytest

from bout import kit
from bout.analysis import quad
from conftest import ROOT

RF_HZ = 2.41e9
REPORT = ROOT / "doc" / "studies" / "quad_im3_sign.rst"


def study():
    spec = importlib.util.spec_from_file_location("quad_im3_sign", ROOT / "studies" / "quad_im3_sign.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# 50 ohm source, 25 ohm R_E, n V_T / I at 1.5 mA and 27 C, 7.13 ohm ohmic re of Nx = 4
HAND_25_OHM_DB = 20 * math.log10(2 / math.pi * 470 / (50 + 25 + 1.018 * 0.025865 / 1.5e-3 + 7.13))


def test_hand_gain_at_25_ohm():
    assert HAND_25_OHM_DB == pytest.approx(9.55, abs=0.01)
    assert quad.conversion_gain_db(25, 1.5e-3, 1e-6, RF_HZ) == pytest.approx(HAND_25_OHM_DB, abs=0.05)


def test_coupling_capacitor_adds_in_quadrature():
    # 5 pF at 10 MHz is 3183 ohm of reactance
    expected = 20 * math.log10(2 / math.pi * 470 / math.hypot(50 + 25 + 17.55 + 7.13, 3183.1))
    assert quad.conversion_gain_db(25, 1.5e-3, 5e-12, 10e6) == pytest.approx(expected, abs=0.05)
    assert quad.conversion_gain_db(25, 1.5e-3, 5e-12, RF_HZ) < quad.conversion_gain_db(25, 1.5e-3, 1e-6, RF_HZ)


def test_gain_falls_with_degeneration_and_rises_with_current():
    gains = [quad.conversion_gain_db(resistance, 1.5e-3, 1e-6, RF_HZ) for resistance in (25, 50, 300)]
    assert gains == sorted(gains, reverse=True)
    assert quad.conversion_gain_db(25, 3e-3, 1e-6, RF_HZ) > quad.conversion_gain_db(25, 0.75e-3, 1e-6, RF_HZ)


@pytest.mark.parametrize("arguments", [
    dict(r_e_ohm=25, tail_a=0.0, coupling_f=1e-6, rf_hz=RF_HZ),
    dict(r_e_ohm=-1, tail_a=1.5e-3, coupling_f=1e-6, rf_hz=RF_HZ),
    dict(r_e_ohm=25, tail_a=1.5e-3, coupling_f=0.0, rf_hz=RF_HZ),
    dict(r_e_ohm=25, tail_a=1.5e-3, coupling_f=1e-6, rf_hz=0.0),
    dict(r_e_ohm=25, tail_a=1.5e-3, coupling_f=1e-6, rf_hz=RF_HZ, load_ohm=0.0),
])
def test_bad_operating_point(arguments):
    with pytest.raises(ValueError):
        quad.conversion_gain_db(**arguments)


def test_model_missing(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        quad.conversion_gain_db(25, 1.5e-3, 1e-6, RF_HZ, model=tmp_path / "absent.lib")


def test_model_without_the_device(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".subckt npn13G2x c b e s\n.ends\n")
    with pytest.raises(kit.KitError, match="no .subckt npn13G2"):
        quad.conversion_gain_db(25, 1.5e-3, 1e-6, RF_HZ, model=garbled)


def committed_hand_row():
    text = REPORT.read_text()
    assert "Hand calculation" in text, f"{REPORT.name} has no hand calculation section"
    section = text.split("Hand calculation", 1)[1]
    cells = re.findall(r"^\s+(?:\* )?- (.*)$", section, re.MULTILINE)
    assert len(cells) == 14, f"{REPORT.name}: expected one header and one row of 7 cells, got {cells}"
    return [float(cell) if re.fullmatch(r"[-+]?\d[\d.]*", cell) else cell for cell in cells[7:]]


def test_committed_gain_against_hand():
    re_ohm, capacitor, current_ma, lo, simulated, hand, difference = committed_hand_row()
    assert (re_ohm, capacitor, current_ma, lo) == (25, "1u", 1.5, 0.2)
    assert hand == pytest.approx(HAND_25_OHM_DB, abs=0.01)
    assert simulated == pytest.approx(HAND_25_OHM_DB, abs=1.0)
    assert difference == pytest.approx(simulated - hand, abs=0.01)


def test_simulated_gain_against_hand(tmp_path):
    module = study()
    re_ohm, capacitor, bias = module.HAND_CASE
    assert (re_ohm, capacitor, bias) == (25, "1u", (1.5e-3, 0.2))
    row = module.run_case((re_ohm, capacitor, bias, tmp_path))
    assert row["gain_db"] == pytest.approx(HAND_25_OHM_DB, abs=1.0)


# the study's own checks on made-up rows

def made_rows(module, gain_db=0.0, iip3=None):
    rows = []
    for bias in module.BIASES:
        for capacitor in module.CAPACITORS:
            for re_ohm in module.RESISTANCES:
                value = iip3(bias, re_ohm, capacitor) if iip3 else 0.0
                rows.append({"re": re_ohm, "cc": capacitor, "itail": bias[0], "vlo": bias[1], "iip3": value,
                             "bound": False, "im3_dbc": -60.0, "phase": -170.0, "gain_db": gain_db})
    return rows


@pytest.mark.parametrize("offset, misses", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_study_gain_limit(offset, misses):
    module = study()
    rows = made_rows(module, HAND_25_OHM_DB + offset)
    assert bool(module.hand_miss(rows)) == misses


def test_study_without_the_hand_row():
    module = study()
    rows = [row for row in made_rows(module) if not (row["re"] == 25 and row["cc"] == "1u")]
    with pytest.raises(RuntimeError, match="rows for the hand case"):
        module.hand_check(rows)
    with pytest.raises(KeyError):
        module.capacitor_losses(rows)


def test_study_pairs_capacitors_at_equal_resistance():
    module = study()

    # 5 pF falls with R_E and 1 uF rises, so range ends and pairs give different answers
    def iip3(bias, re_ohm, capacitor):
        first = bias == module.BIASES[0]
        if capacitor == "5p":
            return 10.0 - re_ohm / 100 if first else 10.0 + re_ohm / 100
        return 10.0 + re_ohm / 50 if first else 10.0 + re_ohm / 300

    losses = module.capacitor_losses(made_rows(module, iip3=iip3))
    first = dict((re_ohm, loss) for re_ohm, loss, _ in losses[module.BIASES[0]])
    other = dict((re_ohm, loss) for re_ohm, loss, _ in losses[module.BIASES[1]])
    assert first[25] == pytest.approx(0.75) and first[300] == pytest.approx(9.0)
    assert other[25] == pytest.approx(-25 / 150) and other[300] == pytest.approx(-2.0)

    text = module.report(made_rows(module, HAND_25_OHM_DB, iip3))
    assert "runs from -2.0 to 9.0 dB" in text
    table = text.split("each pair at equal R_E and bias", 1)[1]
    assert "- 0.8\n     - 25\n     - 9.0\n     - 300" in table
    assert "- -2.0\n     - 300\n     - -0.2\n     - 25" in table
