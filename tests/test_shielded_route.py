import math

import klayout.db as db
import pytest

from bout import draw, kit
from bout.analysis import route as hand
from bout.checks import read_record
from bout.primitives.shielded_route import offset_path, shielded_route
from conftest import assert_ports_labelled, flat

STRUCTURES = ["ts_shielded_route_m3_l50", "ts_shielded_route_m3_l200_bend", "ts_bare_route_m3_l50"]


@pytest.mark.parametrize("name", STRUCTURES)
def test_route_ports_on_metal_and_labelled(route_layouts, name):
    assert_ports_labelled(route_layouts / f"{name}.gds")


def test_straight_route_is_caged(route_layouts):
    gds = route_layouts / "ts_shielded_route_m3_l50.gds"
    metal3, metal2, metal4 = (flat(gds, name) for name in ("Metal3", "Metal2", "Metal4"))
    # planes 7 um wide over the whole 50 um stretch, side shields 1 um wide at x = +-3 um
    stretch = db.Region(draw.box(-3.5, 0.0, 3.5, 50.0))
    assert (stretch - metal2).is_empty() and (stretch - metal4).is_empty()
    for x in (-3.0, 3.0):
        assert (db.Region(draw.box(x - 0.5, 0.0, x + 0.5, 50.0)) - metal3).is_empty()
    # the gaps between signal and shield are clear over the stretch
    for left in (-2.5, 1.5):
        assert (db.Region(draw.box(left, 0.0, left + 1.0, 50.0)) & metal3).is_empty()
    vias = [flat(gds, name) & stretch for name in ("Via2", "Via3")]
    # ten stations on each side at a 5 um pitch, four vias at each
    assert [region.count() for region in vias] == [80, 80]


def test_bare_route_has_no_cage(route_layouts):
    gds = route_layouts / "ts_bare_route_m3_l50.gds"
    assert (flat(gds, "Metal4")).is_empty()
    assert (flat(gds, "Metal3") & db.Region(draw.box(2.5, 0.0, 3.5, 50.0))).is_empty()
    assert read_record(gds)["intent"]["shields"] == []


def test_bend_intent_follows_each_signal(route_layouts):
    intent = read_record(route_layouts / "ts_shielded_route_m3_l200_bend.gds")["intent"]
    lengths = {}
    for entry in intent["shields"]:
        assert (entry["layer"], entry["below"], entry["above"]) == ("Metal3", "Metal2", "Metal4")
        assert entry["reach"] == 2.0
        lengths[entry["net"]] = sum(abs(a - c) + abs(b - d) for segment in entry["segments"]
                                    for (a, b), (c, d) in [(segment["start"], segment["end"])])
    # RFP runs on the outside of the right-hand turn, 1 um out from the centreline
    assert lengths == {"RFP": 202.0, "RFN": 198.0}
    assert [segment["sides"] for segment in intent["shields"][0]["segments"]] == [["left"], ["left"]]
    assert sorted(intent["guard_ring"]) == ["RTA", "RTN", "RTP"]


def test_offset_path_of_a_bend():
    points = [(0, 0), (100, 0), (100, 100)]
    assert offset_path(points, 10) == [(0, 10), (90, 10), (90, 100)]
    assert offset_path(points, -10, extend=5) == [(-5, -10), (110, -10), (110, 105)]


@pytest.mark.parametrize("path, metal, message", [
    ([(0, 0), (10, 10)], "Metal3", "along x or y"),
    ([(0, 0), (10, 0), (0, 0)], "Metal3", "90 degrees"),
    ([(0, 0), (10, 0), (20, 0)], "Metal3", "90 degrees"),
    ([(0, 0)], "Metal3", "two points"),
    ([(0, 0), (10, 0)], "Metal1", "metal must be"),
    ([(0, 0), (10, 0)], "Metal5", "metal must be"),
])
def test_route_refuses(path, metal, message):
    with pytest.raises(ValueError, match=message):
        shielded_route(None, path, metal=metal)


def test_route_refuses_off_grid_and_empty_sizes():
    with pytest.raises(ValueError, match="grid"):
        shielded_route(None, [(0, 0), (10, 0)], width=1.003)
    with pytest.raises(ValueError, match="positive"):
        shielded_route(None, [(0, 0), (10, 0)], shield_space=0.0)


# hand calculation

def test_cohn_fringe_of_a_thin_strip():
    # a strip of no thickness has the fringe 2 ln 2 / pi at each edge, and thickness adds to it
    assert hand.cohn_fringe(0.0) == pytest.approx(2 * math.log(2) / math.pi)
    assert hand.cohn_fringe(1e-9) == pytest.approx(2 * math.log(2) / math.pi, rel=1e-6)
    assert hand.cohn_fringe(0.31) > hand.cohn_fringe(0.1) > hand.cohn_fringe(0.0)
    with pytest.raises(ValueError):
        hand.cohn_fringe(1.0)


def test_shield_capacitance_on_metal3():
    stack = kit.read_itf()
    parts = hand.shield_capacitance(stack, "Metal3", 1.0, 1.0)
    epsilon = 8.854e-18 * 4.1
    # 0.54 um of ox3 to Metal2 and to Metal4, 0.49 um of metal
    assert parts["plate"] == pytest.approx(2 * epsilon / 0.54, rel=1e-3)
    assert parts["lateral"] == pytest.approx(epsilon * 0.49, rel=1e-3)
    assert parts["total"] * 1e15 == pytest.approx(0.2706, abs=0.0005)
    # a wider signal adds plate, a farther shield takes lateral away
    assert hand.shield_capacitance(stack, "Metal3", 2.0, 1.0)["plate"] == pytest.approx(2 * parts["plate"])
    assert hand.shield_capacitance(stack, "Metal3", 1.0, 2.0)["lateral"] == pytest.approx(parts["lateral"] / 2)


def test_shield_capacitance_needs_metal_on_both_sides():
    stack = kit.read_itf()
    with pytest.raises(kit.KitError, match="below or above"):
        hand.shield_capacitance(stack, "TopMetal2", 2.0, 2.0)
    with pytest.raises(kit.KitError, match="not a metal"):
        hand.shield_capacitance(stack, "Metal9", 1.0, 1.0)


def test_two_lines_match_the_closed_form():
    stack = kit.read_itf()
    matrix = hand.line_capacitances(stack, "Metal3", 1.0, [0.0, 4.0])
    geometry = hand.metal_geometry(stack, "Metal3")
    height, radius = geometry["height"] + 0.245, 1.49 / 4
    self_term, mutual_term = math.log(2 * height / radius), math.log(math.hypot(4.0, 2 * height) / 4.0)
    mutual = 2 * math.pi * geometry["epsilon"] * mutual_term / (self_term ** 2 - mutual_term ** 2)
    assert -matrix[0, 1] == pytest.approx(mutual, rel=1e-9)
    assert matrix[0, 1] == pytest.approx(matrix[1, 0])
    assert -hand.line_capacitances(stack, "Metal3", 1.0, [0.0, 8.0])[0, 1] < -matrix[0, 1]
    with pytest.raises(ValueError):
        hand.line_capacitances(stack, "Metal3", 1.0, [0.0, 0.5])


def test_isolation_in_both_orders():
    # 1 fF over 25 ohm at 2.4 GHz is 2 pi f C R = 3.77e-4, or 68.5 dB
    differential, common = hand.isolation(1e-15, 0.0, 1.0, 2.4e9, 25.0)
    assert differential == pytest.approx(68.47, abs=0.01)
    assert common == pytest.approx(differential + 20 * math.log10(2), abs=1e-9)
    assert hand.isolation(0.0, 1e-15, 1.0, 2.4e9, 25.0) == (differential, common)
    with pytest.raises(ValueError):
        hand.isolation(1e-15, 0.0, 0.0, 2.4e9, 25.0)


def test_hand_figures_of_the_test_structures():
    figures = hand.test_structure_figures()
    assert figures["shield_cap_ff_per_um"] == pytest.approx(0.2706, abs=0.0005)
    # the open lead is 2 um of the bare 54 um: 28.6 dB more isolation
    assert figures["shielded_dm_2g4_db"] - figures["bare_dm_2g4_db"] == pytest.approx(20 * math.log10(27), abs=1e-6)
    # 5.8 GHz couples 7.7 dB more than 2.4 GHz
    assert figures["bare_dm_2g4_db"] - figures["bare_dm_5g8_db"] == pytest.approx(20 * math.log10(5.8 / 2.4))


def test_hand_figures_from_a_garbled_stack(tmp_path):
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("TECHNOLOGY = x\nCONDUCTOR Metal3 {THICKNESS=abc}\n")
    with pytest.raises(kit.KitError):
        hand.main(["--itf", str(garbled)])
    with pytest.raises(kit.KitError):
        hand.main(["--itf", str(tmp_path / "absent.itf")])
