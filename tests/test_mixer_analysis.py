import importlib.util
import sys

import pytest

from bout.analysis import mixer, quad_model
from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))


def row(corner, nominal=20.0, r_ea=9.0, r_eb=14.0, swapped=-10.0):
    return {"corner": corner, "nominal": nominal, "r_ea_doubled": r_ea, "r_eb_doubled": r_eb, "bias_swapped": swapped}


def test_degeneration_fault_picks_the_deeper_drop_in_either_order():
    for first, second in ((row("tt", r_ea=9.0), row("slow_hot", r_ea=7.5)), (row("slow_hot", r_ea=7.5), row("tt", r_ea=9.0))):
        picked = mixer.degeneration_fault([first, second])
        assert (picked["fault"], picked["corner"], picked["iip3"]) == ("r_ea_doubled", "slow_hot", 7.5)
    picked = mixer.degeneration_fault([row("tt", r_ea=12.0, r_eb=6.0)])
    assert picked["fault"] == "r_eb_doubled"


def test_fault_failing_just_under_the_limit():
    assert mixer.degeneration_fault([row("tt", r_ea=4.99)])["fails"]
    assert not mixer.degeneration_fault([row("tt", r_ea=5.0)])["fails"]
    assert mixer.swap_fails([row("tt", swapped=4.99), row("fast_cold", swapped=6.0)])["corner"] == "tt"
    assert not mixer.swap_fails([row("tt", swapped=5.01)])["fails"]


@pytest.mark.parametrize("function", [mixer.degeneration_fault, mixer.swap_fails])
def test_fault_picks_refuse_no_rows(function):
    with pytest.raises(ValueError):
        function([])


def test_fault_row_needs_two_quads():
    with pytest.raises(ValueError):
        mixer.fault_row([quad_model.Quad(4, 1.5e-3, 42.0, 20e-12, 0.166)], "tt")


def test_corner_quads_refuse_a_missing_element(tmp_path):
    with pytest.raises(ValueError):
        mixer.corner_quads([quad_model.Quad(4, 1.5e-3, 42.0, 20e-12, 0.166)], [], "tt", tmp_path)
    with pytest.raises(ValueError):
        mixer.cmim_farad(0.0, "tt", tmp_path)


def test_cmim_corner_scale_against_the_card(tmp_path):
    # cap_carea is 1.5 fF/um2 at tt and 0.9 of it at bcs, perimeter and series parts aside
    typical = mixer.cmim_farad(31.6e-6, "tt", tmp_path / "tt")
    assert typical == pytest.approx(1.5e-15 * 31.6 ** 2, rel=0.05)
    assert mixer.cmim_farad(31.6e-6, "fast_cold", tmp_path / "bcs") / typical == pytest.approx(0.9, abs=0.02)


def test_fault_iip3_of_the_model_against_the_two_quad_bench(tmp_path):
    # the chosen point with R_EA doubled and ideal tails on both sides, away from the null
    spec = importlib.util.spec_from_file_location("twoquad", ROOT / "studies" / "twoquad.py")
    twoquad = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(twoquad)
    point = twoquad.Point("fault", variant="crossed", i_a=5.5e-3, i_b=0.42e-3, r_ea=84.0, r_eb=330.0, nx_a=4,
                          nx_b=1, c_b=1.5e-12, v_b=1.13, hold="ideal")
    simulated = twoquad.run_tone(point, tmp_path / "tone", -25.0)["result"].value_dbm
    quads = [quad_model.Quad(4, 2.75e-3, 84.0, 20e-12, 0.166), quad_model.Quad(1, 0.21e-3, 330.0, 1.5e-12, 0.166, sign=-1)]
    predicted = quad_model.solve(quads, -25.0).iip3_dbm
    assert simulated == pytest.approx(predicted, abs=2.0)
