import klayout.db as db
import pytest

from bout import kit
from bout.extract.capacitance import HALO_UM, capacitances

DBU = 0.001

# hand calculation from the ITF lines of sg13g2_typ.itf (thickness in um, er)
EPSILON_0 = 8.854e-18  # F/um
OXIDE = EPSILON_0 * 4.1

# Metal1 sits on dummyOx 0.64/4.1, nitride 0.04/6.5, fox 0.4/3.95 and Trench 0.4/8.85, in series
METAL1_HEIGHT = 0.64 + 0.04 + 0.4 + 0.4
METAL1_ELECTRICAL_THICKNESS = 0.64 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
METAL1_EPS = EPSILON_0 * METAL1_HEIGHT / METAL1_ELECTRICAL_THICKNESS
METAL1_EDGE = METAL1_EPS * 1.40 * (0.42 / METAL1_HEIGHT) ** 0.222  # F/um

# Metal3 adds ox1 0.92 and ox2 1.03
METAL3_HEIGHT = METAL1_HEIGHT + 0.92 + 1.03
METAL3_EPS = EPSILON_0 * METAL3_HEIGHT / (METAL1_ELECTRICAL_THICKNESS + 0.92 / 4.1 + 1.03 / 4.1)
METAL3_EDGE = METAL3_EPS * 1.40 * (0.49 / METAL3_HEIGHT) ** 0.222

# Metal3 over Metal2: ox2 1.03 less the 0.49 of Metal2 embedded in it
METAL3_OVER_METAL2 = 1.03 - 0.49
METAL3_OVER_METAL1 = 0.92 + 1.03 - 0.42

# Metal2 plate: ox1 0.92 over Metal1's height
METAL2_HEIGHT = METAL1_HEIGHT + 0.92
METAL2_EPS = EPSILON_0 * METAL2_HEIGHT / (METAL1_ELECTRICAL_THICKNESS + 0.92 / 4.1)


@pytest.fixture(scope="module")
def stack():
    return kit.read_itf()


def close(expected, rel=1e-6):
    # no absolute tolerance: pytest's default of 1e-12 would pass any two capacitances
    return pytest.approx(expected, rel=rel, abs=0)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))


WIRE = {"wire": {"Metal1": box(0, 0, 10, 1)}}


def total(rows, kind=None, a=None, b="any"):
    return sum(row["farad"] for row in rows
               if (kind is None or row["kind"] == kind) and (a is None or row["a"] == a)
               and (b == "any" or row["b"] == b))


def between(rows, first, second):
    return sum(row["farad"] for row in rows if {row["a"], row["b"]} == {first, second})


# single wires over the substrate

def test_metal1_wire_alone(stack):
    rows = capacitances({"wire": {"Metal1": box(0, 0, 100, 1)}}, stack, DBU)
    assert {row["b"] for row in rows} == {None}
    assert total(rows, "area") == close(METAL1_EPS * 100 / METAL1_HEIGHT)
    assert total(rows, "fringe") == close(METAL1_EDGE * 202)
    assert total(rows, "lateral") == 0
    area = [row for row in rows if row["kind"] == "area"]
    assert len(area) == 1 and (area[0]["x"], area[0]["y"]) == pytest.approx((50, 0.5))


def test_metal3_wire_alone(stack):
    rows = capacitances({"wire": {"Metal3": box(0, 0, 200, 2)}}, stack, DBU)
    assert {row["b"] for row in rows} == {None}
    assert total(rows, "area") == close(METAL3_EPS * 400 / METAL3_HEIGHT)
    assert total(rows, "fringe") == close(METAL3_EDGE * 404)


@pytest.mark.parametrize("side", [50, 400])
def test_wide_plate_tends_to_parallel_plate(stack, side):
    """Beyond eps A / h, what remains grows with the perimeter only."""
    rows = capacitances({"plate": {"Metal1": box(0, 0, side, side)}}, stack, DBU)
    parallel_plate = METAL1_EPS * side * side / METAL1_HEIGHT
    assert total(rows) - parallel_plate == close(METAL1_EDGE * 4 * side)


# overlap

def test_metal3_wire_over_metal2_plate(stack):
    rows = capacitances({"wire": {"Metal3": box(0, 0, 200, 2)},
                         "plate": {"Metal2": box(-50, -10, 250, 12)}}, stack, DBU)
    wire = [row for row in rows if row["a"] == "wire"]
    assert {row["b"] for row in wire} == {"plate"}
    assert total(rows, "area", "wire") == close(OXIDE * 400 / METAL3_OVER_METAL2)
    edge = OXIDE * 1.40 * (0.49 / METAL3_OVER_METAL2) ** 0.222
    assert total(rows, "fringe", "wire") == close(edge * 404)

    # the plate keeps all of its own area, seen from below, for the substrate
    assert total(rows, "area", "plate", None) == close(METAL2_EPS * 300 * 22 / METAL2_HEIGHT)
    assert total(rows, "area", "plate", "wire") == 0


def test_plate_of_the_same_net_shields(stack):
    rows = capacitances({"wire": {"Metal3": box(0, 0, 200, 2), "Metal2": box(-50, -10, 250, 12)}}, stack, DBU)
    assert total(rows, a="wire") == total(rows, a="wire", b=None)
    assert total(rows, "area") == close(METAL2_EPS * 300 * 22 / METAL2_HEIGHT)


@pytest.mark.parametrize("covered", [0.3, 0.7])
@pytest.mark.parametrize("near, far", [("a", "z"), ("z", "a")])
def test_nearest_metal_takes_the_overlap(stack, covered, near, far):
    """Metal2 under part of the wire, Metal1 under all of it: Metal2 takes its part, Metal1 the rest."""
    length = 100
    rows = capacitances({"wire": {"Metal3": box(0, 0, length, 2)},
                         near: {"Metal2": box(0, -5, covered * length, 7)},
                         far: {"Metal1": box(-10, -10, length + 10, 12)}}, stack, DBU)
    assert total(rows, "area", "wire", near) == close(OXIDE * 2 * covered * length / METAL3_OVER_METAL2)
    assert total(rows, "area", "wire", far) == close(OXIDE * 2 * (1 - covered) * length / METAL3_OVER_METAL1)
    assert total(rows, a="wire", b=None) == 0


@pytest.mark.parametrize("order", [("upper", "top"), ("top", "upper")])
def test_edge_fringe_goes_up_to_the_nearest_metal(stack, order):
    shapes = {"upper": {"Metal2": box(-10, -10, 110, 12)}, "top": {"Metal4": box(-20, -20, 120, 22)},
              "wire": {"Metal1": box(0, 0, 100, 1)}}
    rows = capacitances({name: shapes[name] for name in (*order, "wire")}, stack, DBU)
    edge = OXIDE * 1.40 * (0.42 / (0.92 - 0.42)) ** 0.222
    assert total(rows, "fringe", "wire", "upper") == close(edge * 202)
    assert total(rows, "fringe", "wire", "top") == 0
    # the wire's area to Metal2 is counted once, from Metal2 looking down
    assert total(rows, "area", "wire", "upper") == 0
    assert total(rows, "area", "upper", "wire") == close(OXIDE * 100 / (0.92 - 0.42))


def test_overhang_splits_the_fringe(stack):
    """The wire runs 60 um over the plate and 40 um beyond it."""
    rows = capacitances({"wire": {"Metal3": box(0, 0, 100, 2)}, "plate": {"Metal2": box(-10, -10, 60, 12)}},
                        stack, DBU)
    over = OXIDE * 1.40 * (0.49 / METAL3_OVER_METAL2) ** 0.222
    assert total(rows, "fringe", "wire", "plate") == close(over * (60 * 2 + 2))
    assert total(rows, "fringe", "wire", None) == close(METAL3_EDGE * (40 * 2 + 2))
    assert total(rows, "area", "wire", None) == close(METAL3_EPS * 80 / METAL3_HEIGHT)


def test_inner_edges_of_a_ring(stack):
    """A Metal3 ring, 20 um outside and 10 um inside, over a Metal2 pad that fills the hole and 1 um more."""
    ring = box(0, 0, 20, 20) - box(5, 5, 15, 15)
    rows = capacitances({"ring": {"Metal3": ring}, "pad": {"Metal2": box(4, 4, 16, 16)}}, stack, DBU)
    over = OXIDE * 1.40 * (0.49 / METAL3_OVER_METAL2) ** 0.222
    assert total(rows, "fringe", "ring", "pad") == close(over * 40)
    assert total(rows, "fringe", "ring", None) == close(METAL3_EDGE * 80)
    assert total(rows, "area", "ring", "pad") == close(OXIDE * (12 * 12 - 10 * 10) / METAL3_OVER_METAL2)


# lateral

# Metal1 lines over the substrate couple per um by the larger of the sidewall plate t / s and the
# two-wire coupling 2 pi p12 / (p11 p22 - p12^2) of round wires of radius (w + t) / 4 at their
# mid-height h = 1.48 + 0.21 um, with p11 = ln(2h/a1), p22 = ln(2h/a2), p12 = ln(sqrt(d^2 + 4h^2)/d)
# and d the distance of their centres
METAL1_MIDDLE = METAL1_HEIGHT + 0.21


def lateral_per_um(space, first=1.0, second=1.0):
    import math

    radii = [min((width + 0.42) / 4, METAL1_MIDDLE / 2) for width in (first, second)]
    distance = space + (first + second) / 2
    p11, p22 = (math.log(2 * METAL1_MIDDLE / radius) for radius in radii)
    p12 = math.log(math.hypot(distance, 2 * METAL1_MIDDLE) / distance)
    return max(0.42 / space, 2 * math.pi * p12 / (p11 * p22 - p12 ** 2))


def past_line_per_um(first_space, middle, second_space, first=1.0, second=1.0):
    """Outer pair of three Metal1 lines: -2 pi (P^-1)13 of the same round wires' potential coefficients."""
    import math

    import numpy as np

    widths = [first, middle, second]
    centres = [0.0, (first + middle) / 2 + first_space, (first + second) / 2 + first_space + middle + second_space]
    radii = [min((width + 0.42) / 4, METAL1_MIDDLE / 2) for width in widths]
    potential = [[math.log(2 * METAL1_MIDDLE / radii[i]) if i == j else
                  math.log(math.hypot(centres[i] - centres[j], 2 * METAL1_MIDDLE) / abs(centres[i] - centres[j]))
                  for j in range(3)] for i in range(3)]
    return -2 * math.pi * np.linalg.inv(potential)[0, 2]


def two_wires(space, length=100):
    return {"left": {"Metal1": box(0, 0, length, 1)}, "right": {"Metal1": box(0, 1 + space, length, 2 + space)}}


def test_lateral_of_two_wires(stack):
    rows = capacitances(two_wires(1.0), stack, DBU)
    assert between(rows, "left", "right") == close(OXIDE * lateral_per_um(1.0) * 100)
    lateral = [row for row in rows if row["kind"] == "lateral"]
    assert len(lateral) == 1 and (lateral[0]["x"], lateral[0]["y"]) == pytest.approx((50, 1.5))

    swapped = capacitances(dict(reversed(two_wires(1.0).items())), stack, DBU)
    assert total(swapped) == close(total(rows), rel=1e-12)
    assert between(swapped, "left", "right") == close(between(rows, "left", "right"), rel=1e-12)


def test_lateral_halo_edge(stack):
    assert between(capacitances(two_wires(HALO_UM), stack, DBU), "left", "right") == \
        close(OXIDE * lateral_per_um(HALO_UM) * 100)
    assert between(capacitances(two_wires(HALO_UM + 0.005), stack, DBU), "left", "right") == 0
    assert between(capacitances(two_wires(3.0), stack, DBU, halo_um=3.0), "left", "right") == \
        close(OXIDE * lateral_per_um(3.0) * 100)


@pytest.mark.parametrize("reverse", [False, True])
def test_third_wire_between(stack, reverse):
    shapes = two_wires(1.0)
    shapes["middle"] = {"Metal1": box(0, 1.3, 100, 1.7)}
    if reverse:
        shapes = dict(reversed(shapes.items()))
    rows = capacitances(shapes, stack, DBU)
    assert between(rows, "left", "right") == close(OXIDE * past_line_per_um(0.3, 0.4, 0.3) * 100)
    assert between(rows, "left", "middle") == close(OXIDE * lateral_per_um(0.3, 1.0, 0.4) * 100)
    assert between(rows, "middle", "right") == close(OXIDE * lateral_per_um(0.3, 1.0, 0.4) * 100)


@pytest.mark.parametrize("reverse", [False, True])
def test_two_wires_between_shield(stack, reverse):
    shapes = two_wires(3.0)
    shapes["inner"] = {"Metal1": box(0, 1.5, 100, 2.0)}
    shapes["outer"] = {"Metal1": box(0, 2.5, 100, 3.0)}
    if reverse:
        shapes = dict(reversed(shapes.items()))
    rows = capacitances(shapes, stack, DBU)
    assert between(rows, "left", "right") == 0
    assert between(rows, "left", "outer") == close(OXIDE * past_line_per_um(0.5, 0.5, 0.5, 1.0, 0.5) * 100)
    assert between(rows, "inner", "right") == close(OXIDE * past_line_per_um(0.5, 0.5, 1.0, 0.5, 1.0) * 100)


@pytest.mark.parametrize("start", [0, 70])
def test_partial_middle_wire(stack, start):
    """A 30 um middle wire turns that much of the outer pair's coupling into coupling past it, wherever
    it sits along them."""
    shapes = two_wires(1.0)
    shapes["middle"] = {"Metal1": box(start, 1.3, start + 30, 1.7)}
    rows = capacitances(shapes, stack, DBU)
    assert between(rows, "left", "right") == \
        close(OXIDE * (lateral_per_um(1.0) * 70 + past_line_per_um(0.3, 0.4, 0.3) * 30))


def test_fork_between_shields(stack):
    """A fork of a third net in the gap, its two prongs joined at one end: only the joint runs as one line."""
    shapes = two_wires(1.0)
    shapes["fork"] = {"Metal1": box(40, 1.2, 60, 1.4) + box(40, 1.6, 60, 1.8) + box(40, 1.2, 42, 1.8)}
    rows = capacitances(shapes, stack, DBU)
    assert between(rows, "left", "right") == \
        close(OXIDE * (lateral_per_um(1.0) * 80 + past_line_per_um(0.2, 0.6, 0.2) * 2))


@pytest.mark.parametrize("names", [("near", "far"), ("far", "near")])
def test_unequal_neighbours(stack, names):
    """Neighbours at 0.5 um and 1.5 um on either side, inserted in both orders."""
    shapes = {"wire": {"Metal1": box(0, 0, 50, 1)}, "near": {"Metal1": box(0, 1.5, 50, 2.5)},
              "far": {"Metal1": box(0, -2.5, 50, -1.5)}}
    rows = capacitances({name: shapes[name] for name in (*names, "wire")}, stack, DBU)
    assert between(rows, "wire", "near") == close(OXIDE * lateral_per_um(0.5) * 50)
    assert between(rows, "wire", "far") == close(OXIDE * lateral_per_um(1.5) * 50)
    assert between(rows, "near", "far") == close(OXIDE * past_line_per_um(1.5, 1.0, 0.5) * 50)


def test_wire_end_facing_a_side(stack):
    rows = capacitances({"stub": {"Metal1": box(0, 0, 10, 1)}, "rail": {"Metal1": box(10.5, -5, 11.5, 5)}},
                        stack, DBU)
    # across the stub's end its width is its length, 10 um, held under 2h
    assert between(rows, "stub", "rail") == close(OXIDE * lateral_per_um(0.5, 2 * METAL1_MIDDLE, 1.0) * 1)


# scaling

def test_one_percent_longer(stack):
    short = capacitances(two_wires(1.0, 100), stack, DBU)
    long = capacitances(two_wires(1.0, 101), stack, DBU)
    for kind in ("area", "lateral"):
        assert total(long, kind) == close(1.01 * total(short, kind), rel=1e-9)

    def sides(rows, length):
        return sum(row["farad"] for row in rows if row["kind"] == "fringe" and abs(row["x"] - length / 2) < 1e-6)

    def ends(rows, length):
        return sum(row["farad"] for row in rows if row["kind"] == "fringe" and abs(row["x"] - length / 2) > 1)

    assert sides(long, 101) == close(1.01 * sides(short, 100), rel=1e-9)
    assert ends(long, 101) == close(ends(short, 100), rel=1e-9)
    assert sides(short, 100) + ends(short, 100) == close(total(short, "fringe"), rel=1e-12)


# device layers

def test_device_layers(stack):
    alone = capacitances({"diffusion": {"Activ": box(0, 0, 10, 10)}}, stack, DBU)
    assert alone == []
    gate = capacitances({"diffusion": {"Activ": box(0, 0, 10, 10)}, "gate": {"GatPoly": box(4, -1, 6, 11)}},
                        stack, DBU)
    assert between(gate, "diffusion", "gate") == 0
    # Metal1 over Activ: fox 0.002 above Activ's 0.398, nitride 0.04, dummyOx 0.64
    over = capacitances({"diffusion": {"Activ": box(-10, -10, 30, 30)}, "wire": {"Metal1": box(0, 0, 20, 1)}},
                        stack, DBU)
    gap = 0.002 + 0.04 + 0.64
    assert total(over, "area", "wire", "diffusion") == \
        close(EPSILON_0 * 20 / (0.002 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1))
    assert total(over, "fringe", "wire", "diffusion") == \
        close(EPSILON_0 * gap / (0.002 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1) * 1.40 * (0.42 / gap) ** 0.222 * 42)


# bad input

def test_conductor_not_in_stack(stack):
    with pytest.raises(kit.KitError, match="Metal9"):
        capacitances({"wire": {"Metal9": box(0, 0, 10, 1)}}, stack, DBU)
    with pytest.raises(kit.KitError, match="Via1"):
        capacitances({"wire": {"Via1": box(0, 0, 1, 1)}}, stack, DBU)


def test_empty_region(stack):
    assert capacitances({"wire": {"Metal1": db.Region()}}, stack, DBU) == []
    assert capacitances({}, stack, DBU) == []
    alone = capacitances(WIRE, stack, DBU)
    with_empty = capacitances({"void": {"Metal1": db.Region(), "Metal2": db.Region()}, **WIRE}, stack, DBU)
    assert with_empty == alone


def test_itf_missing(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        capacitances(WIRE, kit.read_itf(tmp_path / "absent.itf"), DBU)


def test_itf_empty(tmp_path):
    path = tmp_path / "empty.itf"
    path.write_text("")
    with pytest.raises(kit.KitError, match="no TECHNOLOGY or no layers"):
        capacitances(WIRE, kit.read_itf(path), DBU)


def test_itf_garbled(tmp_path):
    text = kit.itf_file().read_text()
    garbled = text.replace("ER=4.1 }", "ER=four }", 1)
    assert garbled != text
    path = tmp_path / "garbled.itf"
    path.write_text(garbled)
    with pytest.raises(kit.KitError, match="not a number"):
        capacitances(WIRE, kit.read_itf(path), DBU)


def test_no_stack():
    with pytest.raises(kit.KitError, match="no layer stack"):
        capacitances(WIRE, None, DBU)


def test_bad_arguments(stack):
    with pytest.raises(ValueError):
        capacitances(WIRE, stack, 0)
    with pytest.raises(ValueError):
        capacitances(WIRE, stack, DBU, halo_um=-0.001)
    assert total(capacitances(two_wires(0.18), stack, DBU, halo_um=0), "lateral") == 0
    with pytest.raises(TypeError):
        capacitances({"wire": {"Metal1": db.Box(0, 0, 10, 1)}}, stack, DBU)


def test_nets_that_touch(stack):
    with pytest.raises(ValueError, match="touch on Metal1"):
        capacitances({"a": {"Metal1": box(0, 0, 10, 1)}, "b": {"Metal1": box(10, 0, 20, 1)}}, stack, DBU)
    with pytest.raises(ValueError, match="touch on Metal1"):
        capacitances({"a": {"Metal1": box(0, 0, 10, 1)}, "b": {"Metal1": box(5, 0, 20, 1)}}, stack, DBU)


def test_edge_between_two_plates_takes_cohn_fringe(stack):
    """Metal3 wire between a Metal2 and a Metal4 plate: each edge takes Cohn's fringe to each plate."""
    import math

    shapes = {"wire": {"Metal3": box(0, 0, 100, 1)},
              "plate": {"Metal2": box(-5, -5, 105, 6), "Metal4": box(-5, -5, 105, 6)}}
    rows = capacitances(shapes, stack, DBU)
    # t / b = 0.49 / (0.54 + 0.49 + 0.54); Cohn's fringe per edge and plane, over eps
    ratio = 0.49 / 1.57
    inverse = 1 / (1 - ratio)
    cohn = (2 * inverse * math.log(inverse + 1) - (inverse - 1) * math.log(inverse ** 2 - 1)) / math.pi
    assert total(rows, "fringe", "wire", "plate") == close(2 * 202 * OXIDE * cohn)
    assert total(rows, "area", "wire", "plate") + total(rows, "area", "plate", "wire") == \
        close(2 * 100 * OXIDE / METAL3_OVER_METAL2)


@pytest.mark.parametrize("space, solved, bound", [(3.0, 0.0235, 0.20), (1.0, 0.0537, 0.25)])
def test_lateral_against_the_field_solve(stack, space, solved, bound):
    """Two Metal3 lines 1 um wide over the substrate, against the finite-difference solve of
    studies/line_coupling_fd.py (fF/um of mutual capacitance)."""
    shapes = {"left": {"Metal3": box(0, 0, 100, 1)}, "right": {"Metal3": box(0, 1 + space, 100, 2 + space)}}
    per_um = between(capacitances(shapes, stack, DBU), "left", "right") / 100 * 1e15
    # the fringe of each line's top and bottom faces to the other is not in the model
    assert per_um == pytest.approx(solved, rel=bound)


def three_lines_over(metals):
    """Three Metal3 lines 1 um wide and 1 um apart, with planes 20 um wide on the given metals."""
    shapes = {name: {"Metal3": box(0, 2 * index, 100, 2 * index + 1)} for index, name in enumerate("abc")}
    if metals:
        shapes["plane"] = {metal: box(-10, -7.5, 110, 12.5) for metal in metals}
    return shapes


@pytest.mark.parametrize("metals, solved", [((), 0.0079), (("Metal2",), 0.0041)])
def test_coupling_past_a_line_against_the_field_solve(stack, metals, solved):
    """The outer pair of three lines, against studies/line_coupling_fd.py (fF/um)."""
    per_um = between(capacitances(three_lines_over(metals), stack, DBU), "a", "c") / 100 * 1e15
    # the round wires fall 29 % and 10 % short of the solve here
    assert per_um == pytest.approx(solved, rel=0.35)


def test_no_coupling_past_a_line_between_planes(stack):
    """Between Metal2 and Metal4 planes the solve finds under 0.0001 fF/um past the middle line."""
    rows = capacitances(three_lines_over(("Metal2", "Metal4")), stack, DBU)
    assert between(rows, "a", "c") == 0
    assert between(rows, "a", "b") > 0
