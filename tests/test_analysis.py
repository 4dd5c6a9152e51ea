import math

import pytest

from bout import kit, spice
from bout.analysis import pair
from conftest import ROOT


def test_undegenerated_intercept_is_four_thermal_voltages():
    assert pair.undegenerated_iip3_vpk(27.0) == pytest.approx(0.10346, rel=1e-4)
    assert pair.pair_iip3_vpk(1e-3, 0.0, 27.0) == pytest.approx(4 * pair.thermal_voltage(27.0))
    # a 0.1035 V peak across 100 ohm is 53.5 uW
    assert pair.vpk_to_dbm(0.10346) == pytest.approx(10 * math.log10(0.10346 ** 2 / 200 / 1e-3))
    assert pair.vpk_to_dbm(0.10346) == pytest.approx(-12.71, abs=0.01)


def test_temperature_of_the_papers_figure():
    temp_c = pair.temperature_for_dbm(-12.9)
    assert pair.vpk_to_dbm(pair.undegenerated_iip3_vpk(temp_c)) == pytest.approx(-12.9)
    assert 15 < temp_c < 25


def test_intercept_grows_as_three_halves_power():
    v_t = pair.thermal_voltage(27.0)
    tail = 1e-3
    for resistance in (50.0, 200.0):
        gm_r = tail / (2 * v_t) * resistance
        expected = 4 * v_t * (1 + gm_r) ** 1.5
        assert pair.pair_iip3_vpk(tail, resistance) == pytest.approx(expected)
    assert pair.pair_gm(tail, 0.0) == pytest.approx(tail / (2 * v_t))
    assert pair.pair_gm(tail, 100.0) < pair.pair_gm(tail, 50.0)


def test_common_emitter_null_and_its_loss_with_a_blocked_difference():
    assert pair.ce_im3_factor(0.5) == pytest.approx(0.0)
    assert pair.ce_im3_factor(0.4) > 0 > pair.ce_im3_factor(0.6)
    for product in (0.0, 0.5, 4.0):
        assert pair.ce_im3_factor(product, blocked_difference=True) < 0
    with pytest.raises(ValueError):
        pair.ce_im3_factor(-1.0)


def test_volterra_coefficient_matches_the_closed_forms():
    gm, v_t = 0.04, pair.thermal_voltage(27.0)
    reference = gm / (6 * v_t ** 2)
    for resistance in (5.0, 12.5, 40.0):
        product = gm * resistance
        resistive = pair.ce_im3_coefficient(gm, resistance, resistance)
        blocked = pair.ce_im3_coefficient(gm, None, resistance)
        assert resistive / reference == pytest.approx(pair.ce_im3_factor(product))
        assert blocked / reference == pytest.approx(pair.ce_im3_factor(product, True))


def test_npn_series_resistance_from_the_kit_model():
    ohmic = pair.npn13g2_ohmic(4)
    assert ohmic["re"] == pytest.approx(7.13)
    assert pair.npn13g2_ohmic(2)["re"] == pytest.approx(14.26)
    assert ohmic["nf"] == pytest.approx(1.018)


def test_npn_model_missing(tmp_path):
    with pytest.raises(Exception, match="missing"):
        pair.npn13g2_ohmic(1, model=tmp_path / "absent.lib")


# small model files laid out as the kit's sg13g2_hbt_mod.lib
OHMIC_LINES = {
    "re": "+ re = '7.13E+00*(4/Nx)**1*vbic_re'",
    "rbx": "+ rbx = '6.93E+00*(4/Nx)**0.95*vbic_rbx'",
    "rbi": "+ rbi = 10.0",
    "nf": "+ nf = 1.018",
}


def model_file(tmp_path, subcircuit="npn13G2", lines=OHMIC_LINES, ends=True):
    text = "\n".join([
        "* small npn model",
        f".subckt {subcircuit} c b e bn",
        ".param Nx=1 dtemp=0",
        f"Q{subcircuit} c b e s1 t {subcircuit}_vbic dtemp=dtemp m=1",
        f".model {subcircuit}_vbic npn",
        "+ level = 9",
        *lines.values(),
        *([".ends"] if ends else []),
    ])
    path = tmp_path / "hbt.lib"
    path.write_text(text)
    return path


def test_npn_small_model_is_read(tmp_path):
    ohmic = pair.npn13g2_ohmic(4, model=model_file(tmp_path))
    assert ohmic == pytest.approx({"re": 7.13, "rb": 16.93, "nf": 1.018})


@pytest.mark.parametrize("fault, match", [
    ({"subcircuit": "npn13G2l"}, "no .subckt npn13G2"),
    ({"lines": {name: line for name, line in OHMIC_LINES.items() if name != "re"}}, "no re"),
    ({"lines": {**OHMIC_LINES, "re": "+ re = '7.13E+00*(4/Nx)**1*vbic_re*sqrt(Nx)'"}}, "unparsed re"),
    ({"lines": {**OHMIC_LINES, "nf": "+ nf = 1.0 1.1"}}, "unparsed nf"),
    ({"ends": False}, "no .ends"),
], ids=["no subcircuit", "no re", "function in re", "two values in nf", "no ends"])
def test_npn_model_faults_are_refused(tmp_path, fault, match):
    with pytest.raises(kit.KitError, match=match):
        pair.npn13g2_ohmic(4, model=model_file(tmp_path, **fault))


# second simulation: the degenerated pair's bench against the closed form

def hand_pair(resistance, nx=2, tail=1e-3):
    ohmic = pair.npn13g2_ohmic(nx)
    effective = resistance + ohmic["re"] + ohmic["rb"] / 250
    return (pair.pair_gm(tail, effective, 27.0, ohmic["nf"]),
            pair.vpk_to_dbm(pair.pair_iip3_vpk(tail, effective, 27.0, ohmic["nf"])))


def pair_deck():
    text = (ROOT / "benches" / "pair_tone.sp").read_text()
    return text.split("\n", 1)[1]


def test_pair_bench_agrees_with_the_closed_form(tmp_path):
    import subprocess
    import sys

    figures = spice.run(pair_deck(), tmp_path, netlists=[
        ROOT / "netlists" / "ts_degenerated_pair_re100.spice",
        ROOT / "netlists" / "ts_degenerated_pair_re200.spice"])
    measured = subprocess.run([sys.executable, str(ROOT / "benches" / "pair_tone.py")],
                              env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                              capture_output=True, text=True, check=True).stdout
    for line in measured.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    # the unit resistors: rppd 2u wide, 260 ohm/sq, 17.5 ohm a contact, two in parallel
    for cell, length in (("re100", 1.25), ("re200", 2.8)):
        resistance = (260 * length / 2.006 + 35) / 2
        gm, iip3_dbm = hand_pair(resistance)
        # a factor of 2 in gm is 50 %, in the intercept voltage 6 dB
        assert figures[f"gm_{cell}_ms"] / 1000 == pytest.approx(gm, rel=0.10)
        assert figures[f"iip3_{cell}_dbm"] == pytest.approx(iip3_dbm, abs=1.0)
        assert figures[f"iip3_{cell}_bound"] == 0
