import json
import subprocess
import sys

import klayout.db as db
import pytest

from bout import draw, kit
from bout.checks import CheckError, named_devices, read_layout, read_record, rings
from bout.primitives import DEVICE_PROPERTY
from conftest import ROOT, draw_structure, load_cases

DRAWN = [
    ("quad_layouts", "ts_hbt_quad_nx1"), ("quad_layouts", "ts_hbt_quad_nx4"),
    ("array_layouts", "ts_resistor_array_4"), ("array_layouts", "ts_resistor_array_8"),
    ("pair_layouts", "ts_degenerated_pair_re100"), ("pair_layouts", "ts_degenerated_pair_re200"),
    ("mirror_layouts", "ts_current_mirror_1to1"), ("mirror_layouts", "ts_current_mirror_1to4"),
    ("ring_layouts", "ts_guard_ring_w0p6"), ("ring_layouts", "ts_guard_ring_w1p2"),
    ("route_layouts", "ts_shielded_route_m3_l50"), ("route_layouts", "ts_shielded_route_m3_l200_bend"),
    ("route_layouts", "ts_bare_route_m3_l50"),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings")
    expected, broken = load_cases("rings").draw_cases(out)
    return out, expected, broken


def assert_findings(cases, name):
    """The case gives exactly its expected lines, each part matching one line."""
    out, expected, _ = cases
    lines = rings.findings(out / f"{name}.gds")
    assert len(lines) == len(expected[name]), "\n".join(lines)
    for part in expected[name]:
        assert sum(part in line for line in lines) == 1, f"{part!r} not once in:\n" + "\n".join(lines)
    assert all(line.startswith(f"{name}: ") for line in lines)
    return lines


# rings

@pytest.mark.parametrize("name", ["ring_closed", "ring_strapped"])
def test_closed_ring_passes(cases, name):
    assert assert_findings(cases, name) == []


@pytest.mark.parametrize("name", ["ring_gap_metal1", "ring_gap_activ", "ring_gap_psd",
                                  "ring_strapped_gap_metal1"])
def test_gap_of_one_grid_step_is_reported(cases, name):
    assert len(assert_findings(cases, name)) == 2


@pytest.mark.parametrize("name, count", [
    ("ring_contacts_missing", 1), ("ring_contacts_past_limit", 1), ("ring_contacts_at_limit", 0),
])
def test_run_without_contacts(cases, name, count):
    assert len(assert_findings(cases, name)) == count


@pytest.mark.parametrize("name", ["ring_widened_0p825", "ring_widened_0p89"])
def test_band_widened_outward_without_contacts_passes(cases, name):
    assert assert_findings(cases, name) == []


def test_band_widened_outward_still_reports_a_run_without_contacts(cases):
    assert len(assert_findings(cases, "ring_widened_contacts_missing")) == 1


@pytest.mark.parametrize("side", ["left", "top"])
def test_device_past_the_inner_edge_is_reported(cases, side):
    assert len(assert_findings(cases, f"device_past_{side}_edge")) == 1


@pytest.mark.parametrize("side", ["left", "top"])
def test_device_at_the_inner_edge_passes(cases, side):
    assert assert_findings(cases, f"device_at_{side}_edge") == []


@pytest.mark.parametrize("name", ["two_devices_ringed_first", "two_devices_ringed_last"])
def test_only_the_unringed_device_is_reported(cases, name):
    lines = assert_findings(cases, name)
    assert len(lines) == 1 and " D1 " not in lines[0]


def test_ring_on_another_net_does_not_count(cases):
    assert len(assert_findings(cases, "ring_wrong_net")) == 1


def test_devices_in_their_own_rings_pass(cases):
    assert assert_findings(cases, "rings_own_devices") == []


def test_devices_swapped_between_closed_rings_are_reported(cases):
    assert len(assert_findings(cases, "rings_devices_swapped")) == 2


def test_transistor_the_intent_does_not_name_passes_inside_a_ring(cases):
    assert assert_findings(cases, "npn_inside_ring_unlisted") == []


@pytest.mark.parametrize("name", ["npn_cell_outside", "emitter_cell_outside", "emitter_loose"])
def test_transistor_the_intent_does_not_name_is_reported_outside_every_ring(cases, name):
    assert len(assert_findings(cases, name)) == 1


def test_unlabelled_tie_net_fails(cases):
    out, _, _ = cases
    with pytest.raises(CheckError, match="no label names net GND"):
        rings.findings(out / "ring_tie_unlabelled.gds")


# shields

@pytest.mark.parametrize("name", ["route_shielded", "route_bent", "route_bent_inner_slit_after"])
def test_shielded_route_passes(cases, name):
    assert assert_findings(cases, name) == []


def test_side_shield_broken_for_two_grid_steps_is_reported(cases):
    lines = assert_findings(cases, "route_shield_broken")
    assert "for 0.010 um" in lines[0]


@pytest.mark.parametrize("place", ["below", "above"])
def test_missing_plane_is_reported(cases, place):
    assert len(assert_findings(cases, f"route_no_plane_{place}")) == 1


@pytest.mark.parametrize("side", ["left", "right"])
def test_one_of_two_side_shields_missing_is_reported(cases, side):
    lines = assert_findings(cases, f"route_{side}_shield_missing")
    assert len(lines) == 1 and f"on the {side} for 20.000 um" in lines[0]


def test_outer_shield_cut_at_the_bend_is_reported(cases):
    assert len(assert_findings(cases, "route_bent_outer_cut")) == 2


@pytest.mark.parametrize("name", ["route_bent_inner_slit_before", "route_bent_inner_slit_across"])
def test_inner_shield_slit_outside_the_corner_allowance_is_reported(cases, name):
    assert len(assert_findings(cases, name)) == 1


@pytest.mark.parametrize("name, match", [
    ("route_misplaced", "does not match the layout"),
    ("route_shield_unlabelled", "no label names net GND"),
])
def test_route_that_does_not_fit_the_intent_fails(cases, name, match):
    out, _, _ = cases
    with pytest.raises(CheckError, match=match):
        rings.findings(out / f"{name}.gds")


# inputs and command line

@pytest.mark.parametrize("name", ["no_layout", "empty_file", "no_cell", "garbled_layout", "no_intent", "garbled_intent",
                                  "null_intent", "unknown_device", "nothing_to_check", "no_tie_net",
                                  "ring_inside_out", "unknown_ring_device", "encloses_not_a_list",
                                  "diagonal_segment"])
def test_unusable_input_fails(cases, name):
    out, _, broken = cases
    with pytest.raises(CheckError, match=broken[name]):
        rings.findings(out / f"{name}.gds")
    assert rings.main([str(out / f"{name}.gds")]) == 1


def test_bad_first_file_does_not_stop_the_rest(cases, capsys):
    out, _, _ = cases
    names = ["garbled_layout", "ring_gap_metal1", "ring_closed"]
    assert rings.main([str(out / f"{name}.gds") for name in names]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("error: layout unreadable")
    assert sum(line.startswith("ring_gap_metal1: ") for line in printed) == 2
    assert printed[-1] == f"{out / 'ring_closed.gds'}: no finding"


@pytest.mark.parametrize("name, status", [("ring_closed", 0), ("route_shield_broken", 1), ("no_intent", 1)])
def test_command_line_status(cases, name, status):
    out, _, _ = cases
    result = subprocess.run([sys.executable, "-m", "bout.checks.rings", str(out / f"{name}.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == status, result.stdout + result.stderr


# the project's own test structures

@pytest.mark.parametrize("fixture, name", DRAWN)
def test_drawn_structure_passes(request, fixture, name):
    folder = request.getfixturevalue(fixture)
    assert rings.findings(folder / f"{name}.gds") == []


@pytest.mark.parametrize("fixture, name, grow_um", [("mirror_layouts", "ts_current_mirror_1to4", 0.825),
                                                    ("quad_layouts", "ts_hbt_quad_nx4", 0.89)])
def test_drawn_ring_widened_outward_without_contacts_passes(request, tmp_path, fixture, name, grow_um):
    source = request.getfixturevalue(fixture) / f"{name}.gds"
    layout, top = read_layout(source)
    record = read_record(source)
    grow = draw.dbu(grow_um)
    for ring in record["intent"]["rings"]:
        outer = draw.box(*ring["outer_um"])
        wider = outer.enlarged(grow, grow)
        for layer in ("Activ", "pSD", "Metal1"):
            top.shapes(draw.layer_index(layout, layer)).insert(db.Region(wider) - db.Region(outer))
        ring["outer_um"] = list(draw.box_um(wider))
    target = tmp_path / f"{name}.gds"
    layout.write(str(target))
    target.with_suffix(".json").write_text(json.dumps(record))
    assert rings.findings(target) == []


# probes on the mixer as drawn at test time

@pytest.fixture(scope="module")
def mixer(tmp_path_factory):
    out = tmp_path_factory.mktemp("mixer")
    draw_structure("ff_mixer.py", out)
    return out / "ff_mixer.gds"


def ring_of(gds, device):
    """Inner box, outer box and clearance (dbu) of the intent's ring that names device."""
    ring = next(item for item in read_record(gds)["intent"]["rings"] if device in item.get("encloses", []))
    return draw.box(*ring["inner_um"]), draw.box(*ring["outer_um"]), draw.dbu(ring["sizes"]["clearance"])


def placement(layout, top, device):
    return next((cell, transform) for name, cell, transform in named_devices(layout, top) if name == device)


def write_copy(layout, source, target):
    layout.write(str(target))
    target.with_suffix(".json").write_text(source.with_suffix(".json").read_text())
    return target


def shift_into(box, room, dy_um):
    """Shift (dbu) that puts box inside room: dy_um along y if that does, else just enough in x and y."""
    if box.moved(0, draw.dbu(dy_um)).inside(room):
        return 0, draw.dbu(dy_um)
    dx = max(room.left - box.left, 0) + min(room.right - box.right, 0)
    dy = max(room.bottom - box.bottom, 0) + min(room.top - box.top, 0)
    assert box.moved(dx, dy).inside(room), "the device does not fit in the other ring"
    return dx, dy


def moved_into(source, target, device, other, dy_um):
    """A copy with device shifted into the ring that names other, at least that ring's clearance inside it.

    A device placed against the inner edge merges its pSD with the ring's and is reported for that alone,
    so the probe keeps it clear and leaves only the wrong ring to be found.
    """
    layout, top = read_layout(source)
    cell, transform = placement(layout, top, device)
    inner, _, clearance = ring_of(source, other)
    dx, dy = shift_into(cell.bbox().transformed(transform), inner.enlarged(-clearance, -clearance), dy_um)
    iterator = top.begin_instances_rec()
    while not (iterator.at_end() or (iterator.inst_cell().cell_index() == cell.cell_index()
                                     and iterator.trans() * iterator.inst_trans() == transform)):
        iterator.next()
    assert not iterator.at_end(), f"no instance {device}"
    instance, group = iterator.current_inst_element().inst(), iterator.trans()
    del iterator

    # the shift is along the top cell's axes, the instance sits in its group's frame
    instance.transform(group.inverted() * db.ICplxTrans(dx, dy) * group)
    return write_copy(layout, source, target)


def copied_below(source, target, device, gap_um, name=None):
    """A copy with a second instance of device's cell gap_um below the device's ring, named or not."""
    layout, top = read_layout(source)
    cell, transform = placement(layout, top, device)
    box = cell.bbox().transformed(transform)
    dy = ring_of(source, device)[1].bottom - draw.dbu(gap_um) - box.top
    outers = [draw.box(*ring["outer_um"]) for ring in read_record(source)["intent"]["rings"]]
    assert not any(box.moved(0, dy).overlaps(outer) for outer in outers), "the copy lands on a ring"
    placed = db.CellInstArray(cell.cell_index(), db.ICplxTrans(0, dy) * transform)
    if name is None:
        top.insert(placed)
    else:
        top.insert(placed, layout.properties_id({DEVICE_PROPERTY: name}))
    return write_copy(layout, source, target)


def test_mixer_as_drawn_passes(mixer):
    assert rings.findings(mixer) == []


def test_device_moved_within_its_own_ring_passes(mixer, tmp_path):
    moved = moved_into(mixer, tmp_path / "moved.gds", "QB/Q1", "QB/Q1", kit.GRID_UM)
    assert rings.findings(moved) == []


@pytest.mark.parametrize("device, other, dy_um", [("QB/Q1", "QA/Q1", 4.0), ("QA/Q3", "QB/Q1", -5.0)])
def test_device_moved_into_another_ring_is_reported(mixer, tmp_path, device, other, dy_um):
    moved = moved_into(mixer, tmp_path / "moved.gds", device, other, dy_um)
    lines = rings.findings(moved)
    assert len(lines) == 1 and f"{device} is not enclosed" in lines[0], "\n".join(lines)
    assert "of the ring that names it" in lines[0]


@pytest.mark.parametrize("name", [None, "QN14"])
def test_tail_unit_copied_below_the_tail_ring_is_reported(mixer, tmp_path, name):
    copied = copied_below(mixer, tmp_path / "copied.gds", "T/QN8", 2.2, name)
    lines = rings.findings(copied)
    label = name or "unnamed npn13G2"
    assert len(lines) == 1 and f"{label} is not enclosed" in lines[0], "\n".join(lines)
