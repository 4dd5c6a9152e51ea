import subprocess
import sys

import pytest

from bout.checks import CheckError, rings
from conftest import ROOT, load_cases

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
                                  "ring_inside_out", "diagonal_segment"])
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
