import importlib.util
import math
import sys

import pytest

from bout.analysis import quad_model
from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


polarity = study("quad_polarity")
twoquad = study("twoquad")

PASSING = {"gain_2g4": 9.0, "iip3": 8.0, "rl_2g4": 11.0, "rl_5g8": 11.0, "flatness": 3.0, "idd_ma": 7.0, "spread": 1.0}


def corners(**changes):
    rows = {corner: dict(PASSING) for corner in polarity.LOCKED}
    for key, value in changes.items():
        corner, figure = key.split("__")
        rows[corner][figure] = value
    return rows


def lifted(excess):
    rows = {corner: dict(PASSING) for corner in polarity.LOCKED}
    for row in rows.values():
        for figure in ("gain_2g4", "iip3", "rl_2g4", "rl_5g8"):
            row[figure] += excess
        row["flatness"] -= excess
    return rows


def test_rule_at_its_margins_passes():
    judged = polarity.judge(corners(), 6.0)
    assert judged["qualifies"]
    assert judged["least_excess"] == pytest.approx(0.0)


@pytest.mark.parametrize("key, value", [
    ("slow_hot__gain_2g4", 8.99), ("fast_cold__iip3", 7.99), ("fast_cold__rl_2g4", 10.99),
    ("hbt_fast_res_slow__rl_5g8", 10.99), ("tt__flatness", 3.01), ("slow_hot__idd_ma", 7.01),
    ("hbt_slow_res_fast__spread", 1.01),
])
def test_rule_just_past_each_margin_fails(key, value):
    judged = polarity.judge(corners(**{key: value}), 6.0)
    assert not judged["qualifies"]
    assert any(key.split("__")[1] in failure and key.split("__")[0] in failure for failure in judged["failures"])


def test_cancellation_just_under_six_db_fails():
    assert not polarity.judge(corners(), 5.99)["qualifies"]
    assert polarity.judge(corners(), 6.01)["qualifies"]


def test_headroom_failure_bars_a_point():
    judged = polarity.judge(lifted(3.0), 7.0, headroom=["tail A in its knee at tt"])
    assert not judged["qualifies"] and judged["failures"] == ["tail A in its knee at tt"]
    rows = [{"quad": "A", "corner": "tt", "tail_v_ce": 0.164, "knee": 0.165},
            {"quad": "B", "corner": "tt", "tail_v_ce": 0.166, "knee": 0.165}]
    assert len(polarity.headroom_failures(rows)) == 1 and "tail A" in polarity.headroom_failures(rows)[0]


def test_least_excess_picks_the_worst_corner_in_either_order():
    for low, high in (("tt", "slow_hot"), ("slow_hot", "tt")):
        rows = lifted(3.0)
        rows[low]["gain_2g4"], rows[high]["gain_2g4"] = 10.0, 11.0
        assert polarity.judge(rows, 7.0)["excess"]["gain_2g4"] == (pytest.approx(1.0), low)


def test_rank_puts_qualifying_points_first_then_by_margin():
    small = dict(polarity.judge(lifted(0.5), 7.0), name="small")
    large = dict(polarity.judge(lifted(2.0), 7.0), name="large")
    failing = dict(polarity.judge(lifted(5.0), 5.0), name="failing")
    assert small["least_excess"] == pytest.approx(0.5)
    for order in ([small, large, failing], [failing, large, small]):
        assert [item["name"] for item in polarity.rank(order)] == ["large", "small", "failing"]


@pytest.mark.parametrize("rows, cancellation", [
    ({corner: dict(PASSING) for corner in polarity.LOCKED if corner != "fast_cold"}, 7.0),
    (corners(tt__iip3=math.nan), 7.0),
    (corners(), None),
    (corners(), math.nan),
])
def test_rule_refuses_missing_or_garbled_runs(rows, cancellation):
    with pytest.raises(ValueError):
        polarity.judge(rows, cancellation)


def test_rppd_sizing_and_short():
    line = twoquad.rppd_instance("R1", "a", "b", 400.0)[0]
    width, length = (float(field.split("=")[1].rstrip("e-6")) for field in line.split()[5:7])
    assert (70 + 259.2 * length) / width == pytest.approx(400.0, rel=1e-3)
    assert twoquad.rppd_instance("R2", "a", "b", 0.0) == ["VR2 a b 0"]
    with pytest.raises(ValueError):
        twoquad.rppd_instance("R3", "a", "b", 15.0)


def test_tail_devices_sum_to_the_ratio():
    lines = twoquad.tail_devices("A", "e", "mb", 9.17)
    total = sum(twoquad.NX_SCALE[int(line.split("Nx=")[1])] for line in lines)
    assert total == pytest.approx(9.17, abs=0.5)
    with pytest.raises(ValueError):
        twoquad.tail_devices("B", "e", "mb", 0.3)


def test_crossed_b_swaps_only_b_collectors():
    crossed = "\n".join(twoquad.core(twoquad.Point("x", variant="crossed", hold="ideal")))
    flipped = "\n".join(twoquad.core(twoquad.Point("x", variant="flipped", hold="ideal")))
    assert "XQB1 ifn lopB" in crossed and "XQB1 ifp lopB" in flipped
    assert "XQA1 ifp lopA" in crossed and "XQA1 ifp lopA" in flipped


@pytest.mark.parametrize("change", [
    {"variant": "sideways"}, {"hold": "floating"}, {"cut": "c"}, {"i_b": 0.0}, {"r_eb": -1.0}, {"c_a": 0.0},
])
def test_point_refuses_garbled_values(change):
    with pytest.raises(ValueError):
        twoquad.Point("x", **change)


def test_two_quad_bench_against_the_model(tmp_path):
    # ideal tails and a point away from any null, so that both sides of the comparison are smooth
    point = twoquad.Point("equal", variant="in_phase", i_a=3.5e-3, i_b=3.5e-3, r_ea=150.0, r_eb=150.0, nx_a=4,
                          nx_b=4, hold="ideal")
    simulated = twoquad.run_tone(point, tmp_path / "tone", -20.0)
    quads = [quad_model.Quad(4, 1.75e-3, point.r_ea, 20e-12, 0.166), quad_model.Quad(4, 1.75e-3, point.r_eb, 20e-12, 0.166)]
    model = quad_model.solve(quads, -20.0)
    match = twoquad.run_match(point, tmp_path / "match")
    assert simulated["gain_db"] == pytest.approx(model.pin_gain_db, abs=1.0)
    assert simulated["result"].value_dbm == pytest.approx(model.iip3_dbm, abs=3.0)
    # the model's pin impedance is per side, the bench's differential
    differential = 2 * model.z_in_ohm
    assert match["zr_2g4"] == pytest.approx(differential.real, rel=0.15)
