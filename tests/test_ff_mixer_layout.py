import itertools
import json
import os
import subprocess

import klayout.db as db
import pytest

from bout import draw, kit, pcells
from bout.blocks import ff_mixer
from bout.checks import centroid, named_devices, read_layout, read_record, rings
from bout.extract import rc
from bout.primitives import DEVICE_PROPERTY, named_instance
from conftest import ROOT, assert_ports_labelled, draw_structure

SCRIPT = ROOT / "layout" / "ff_mixer.py"


@pytest.fixture(scope="session")
def mixer(tmp_path_factory):
    out = tmp_path_factory.mktemp("mixer")
    draw_structure("ff_mixer.py", out)
    return out / "ff_mixer.gds"


def moved_instance(source, target, path, dx_um, dy_um):
    """A copy with the named instance at the end of path (such as "T/QS1") shifted."""
    layout, top = read_layout(source)
    cell = top
    *groups, leaf = path.split("/")
    for group in groups:
        cell = next(layout.cell(item.cell_index) for item in cell.each_inst()
                    if item.prop_id and layout.properties_hash(item.prop_id).get(DEVICE_PROPERTY) == group)
    for item in cell.each_inst():
        if item.prop_id and layout.properties_hash(item.prop_id).get(DEVICE_PROPERTY) == leaf:
            item.transform(db.Trans(draw.dbu(dx_um), draw.dbu(dy_um)))
            layout.write(str(target))
            target.with_suffix(".json").write_text(source.with_suffix(".json").read_text())
            return target
    raise AssertionError(f"no instance {path}")


# the drawn block

def test_ports_are_the_schematic_pins_labelled_once(mixer):
    assert_ports_labelled(mixer)


def test_rf_enters_at_the_bottom_if_leaves_at_the_top_lo_from_the_left(mixer):
    layout, top = read_layout(mixer)
    left, bottom, right, upper = draw.box_um(top.bbox())
    ports = {item["net"]: item["box"] for item in read_record(mixer)["ports"]}
    for net in ("RFP", "RFN"):
        assert ports[net][1] == bottom
    for net in ("IFP", "IFN"):
        assert ports[net][3] == upper
    for net in ("LOP", "LON"):
        assert ports[net][0] == left
    # P on the left of the axis, N on the right, at equal distance
    for first, second in (("RFP", "RFN"), ("IFP", "IFN")):
        assert ports[first][0] == -ports[second][2] and ports[first][2] < 0


def test_rings_enclose_every_active_device_and_shields_cover_the_runs(mixer):
    assert rings.findings(mixer) == []
    intent = read_record(mixer)["intent"]
    assert {entry["net"] for entry in intent["shields"]} == {"RFP", "RFN", "LOP", "LON", "IFP", "IFN"}
    names = {name for name, _, _ in named_devices(*read_layout(mixer))}
    npn = {name for name in names if name.startswith(("QA/", "QB/", "T/Q", "V/Q"))}
    assert npn and npn == set(intent["guard_ring"])


def test_quads_arrays_and_tails_share_their_centroids_and_mirror_about_the_axis(mixer):
    assert centroid.findings(mixer) == []
    sets = {item["set"] for item in read_record(mixer)["intent"]["matched"]}
    assert sets == {"quad_a", "quad_b", "re_a", "re_b", "tails_a"}


def test_a_tail_unit_moved_off_its_mirror_image_is_found(mixer, tmp_path):
    moved = moved_instance(mixer, tmp_path / "moved.gds", "T/QS1", -kit.GRID_UM, 0)
    lines = centroid.findings(moved)
    assert len(lines) == 1 and "T/QT1" in lines[0]


def test_a_coupling_cap_moved_off_its_mirror_image_is_found(mixer, tmp_path):
    # the MIM plate is the cap's body, so caps are judged like devices
    moved = moved_instance(mixer, tmp_path / "moved.gds", "CA5", 0, kit.GRID_UM)
    lines = centroid.findings(moved)
    assert len(lines) == 1 and "CA5" in lines[0] and "in y" in lines[0]


def test_an_r_ea_unit_moved_breaks_its_centroid(mixer, tmp_path):
    # one of four units moved four grid steps moves their centroid by exactly one
    moved = moved_instance(mixer, tmp_path / "moved.gds", "RE/RA1", 4 * kit.GRID_UM, 0)
    lines = centroid.findings(moved)
    assert any("group P" in line and "from group N" in line for line in lines)
    inside = moved_instance(mixer, tmp_path / "inside.gds", "RE/RA1", 3 * kit.GRID_UM, 0)
    assert not any("group" in line for line in centroid.findings(inside))


# sizes the primitives cannot draw

@pytest.mark.parametrize("text, match", [
    ("nx_a=0", "nx_a = 0 is under 1"),
    ("nx_b=11", "over the npn13G2"),
    ("re_a_units=0", "re_a_units = 0 is under 1"),
    ("re_a_units=3", "odd"),
    ("re_b_units=1", "odd"),
    ("re_b_units=12", "re_b_units = 12 is over the 11 units"),
    ("tail_a_units=0", "tail_a_units = 0 is under 1"),
    ("tail_a_units=2", "no split"),
    ("tail_b_units=5", "over the 4"),
    ("nx_a=four", "not a whole number"),
    ("width=3", "not a size"),
])
def test_sizes_out_of_reach_are_refused(text, match):
    with pytest.raises(ff_mixer.SizeError, match=match):
        sizes = ff_mixer.parse_sizes(text)
        ff_mixer.check_sizes(sizes)
        ff_mixer.tail_pattern(sizes)


def test_the_longest_chain_the_letters_allow_is_drawn_in_pattern():
    sizes = ff_mixer.Sizes(re_b_units=10)
    ff_mixer.check_sizes(sizes)
    row, chain_p, chain_n = ff_mixer.emitter_pattern(sizes)
    assert len(chain_p) == len(chain_n) == 10 and not set(chain_p) & set(chain_n)
    assert sum(row.count(letter) for letter in chain_p + chain_n) == 20


def test_the_drawing_script_ends_with_one_line_and_no_file(tmp_path):
    environment = dict(pcells.klayout_environment(), BOUT_GDS=str(tmp_path), BOUT_SIZES="re_a_units=0",
                       TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == ["ff_mixer: re_a_units = 0 is under 1, so there is nothing to draw"]
    assert os.listdir(tmp_path) == [] or not list(tmp_path.glob("ff_mixer.*"))


def pin_net(connectivity, pins, device, index):
    return connectivity.net_at("Metal1", pins[device]["boxes"]["Metal1"][index]).cluster_id


@pytest.mark.parametrize("sizes", ["re_a_units=2", "re_a_units=4"])
def test_r_ea_lies_on_quad_a_emitter_nodes_for_a_short_and_a_long_row(tmp_path, sizes):
    # with two units a side the R_E row ends inside quad A's emitter lines, which must reach in to it
    environment = dict(pcells.klayout_environment(), BOUT_GDS=str(tmp_path), BOUT_SIZES=sizes, TMPDIR=str(tmp_path))
    subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=environment, cwd=ROOT, check=True)
    layout, top = read_layout(tmp_path / "ff_mixer.gds")
    pins = rc.device_pins(layout, top)
    top.flatten(-1, True)
    connectivity = rc.Connectivity(layout, top, kit.read_itf())
    # a resistor's pads from the bottom up, a tail unit's collector the topmost
    eap, ean = pin_net(connectivity, pins, "T/QP1", -1), pin_net(connectivity, pins, "T/QN1", -1)
    assert eap != ean
    units = [name for name in pins if name.startswith(("RE/RA", "RE/RC"))]
    assert len(units) == 2 * int(sizes.split("=")[1])
    for name in units:
        assert pin_net(connectivity, pins, name, 1) == (eap if name.startswith("RE/RA") else ean), name


# patterns

def test_emitter_pattern_pairs_like_units_about_the_centre():
    pattern, chain_p, chain_n = ff_mixer.emitter_pattern(ff_mixer.Sizes())
    assert pattern == "AFCBACCAECGA"
    positions = {letter: [index for index, item in enumerate(pattern) if item == letter] for letter in set(pattern)}
    centre = (len(pattern) - 1) / 2
    for group in ("A", "C", chain_p, chain_n):
        members = [index for letter in group for index in positions[letter]]
        assert sum(members) / len(members) == centre
    assert pattern.count("A") == pattern.count("C") == 4


def test_p_chain_top_lies_nearer_the_axis_than_the_n_chain_top():
    pattern, chain_p, chain_n = ff_mixer.emitter_pattern(ff_mixer.Sizes())
    centre = (len(pattern) - 1) / 2
    assert abs(pattern.index(chain_p[-1]) - centre) < abs(pattern.index(chain_n[-1]) - centre)


def band_neighbours(order, nets, side):
    names = [nets[letter][side] if letter else None for letter in order]
    return [(first, second) for first, second in zip(names, names[1:]) if first and second]


@pytest.mark.parametrize("re_b_units", [2, 4])
def test_no_band_of_quad_a_lies_beside_one_of_quad_b(re_b_units):
    _, chain_p, chain_n = ff_mixer.emitter_pattern(ff_mixer.Sizes(re_b_units=re_b_units))
    nets = ff_mixer.emitter_nets(chain_p, chain_n)
    top, bottom = ff_mixer.band_order(chain_p, chain_n)
    assert sorted(filter(None, top)) == sorted(filter(None, bottom)) == sorted(nets)
    quad_a = {"EAP", "EAN", "XAP", "XAN"}
    quad_b = {"EBP", "EBN", "XBP", "XBN"}
    for order, side in ((top, 0), (bottom, 1)):
        for first, second in band_neighbours(order, nets, side):
            assert not ({first, second} & quad_a and {first, second} & quad_b), (first, second)
            assert {first, second} not in ({"EAP", "EAN"}, {"XAP", "XAN"}), (first, second)
    assert [nets[letter][0] if letter else None for letter in top[:3]] == ["EAP", None, "EAN"]


def test_emitter_chains_run_from_the_coupling_node_to_the_emitter():
    nets = ff_mixer.emitter_nets("BE", "FG")
    assert nets["B"] == ("MBP1", "XBP") and nets["E"] == ("EBP", "MBP1")
    assert nets["F"] == ("MBN1", "XBN") and nets["G"] == ("EBN", "MBN1")


def test_tail_pattern_mirrors_p_into_n_about_the_reference():
    row = ff_mixer.tail_pattern(ff_mixer.Sizes())
    assert len(row) == 29 and row[14] == "R" and row[13] == "S" and row[15] == "T"
    assert row.count("P") == row.count("N") == 13
    swap = {"P": "N", "N": "P", "S": "T", "T": "S", "R": "R"}
    assert "".join(swap[letter] for letter in reversed(row)) == row
    positions = {letter: [index for index, item in enumerate(row) if item == letter] for letter in "PN"}
    assert sum(positions["P"]) / 13 == sum(positions["N"]) / 13 == 14


# hierarchical device names

def test_devices_inside_a_named_group_carry_its_name():
    layout = db.Layout()
    top, group, leaf = (layout.create_cell(name) for name in ("TOP", "GROUP", "LEAF"))
    leaf.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 10, 10))
    named_instance(layout, group, leaf, 0, 0, "Q1")
    named_instance(layout, top, group, 0, 0, "QA")
    named_instance(layout, top, group, 0, 100, "QB", mirror=True)
    named_instance(layout, top, leaf, 500, 0, "C1")
    unnamed = layout.create_cell("PLAIN")
    named_instance(layout, unnamed, leaf, 0, 0, "R1")
    top.insert(db.CellInstArray(unnamed.cell_index(), db.Trans(0, 300)))
    assert sorted(name for name, _, _ in named_devices(layout, top)) == ["C1", "QA/Q1", "QB/Q1", "R1"]


# the mirror with several outputs

def drawn_mirror(tmp_path, **arguments):
    out = tmp_path / "mirror.json"
    pcells.run_klayout(ROOT / "tests" / "cases" / "mirror" / "probe.py",
                       {"arguments": json.dumps(arguments), "out": out}, cwd=ROOT)
    return json.loads(out.read_text())


def test_mirror_with_outputs_gives_one_bus_per_net_over_its_own_units(tmp_path):
    record = drawn_mirror(tmp_path, nx=1, pattern="PSRTN", outputs={"P": "EAP", "N": "EAN", "S": "EBP", "T": "EBN"})
    nets = [item["net"] for item in record["ports"]]
    assert sorted(nets) == ["EAN", "EAP", "EBN", "EBP", "GND", "IREF"]
    buses = [item["box"] for item in record["ports"] if item["net"].startswith("E")]
    pitch = (max(box[2] for box in buses) - min(box[0] for box in buses)) / 4
    for box in buses:
        assert box[2] - box[0] < pitch
    for first, second in itertools.combinations(buses, 2):
        assert first[1] != second[1] or first[2] < second[0] or second[2] < first[0]


def test_crossed_buses_swap_levels_at_the_centre(tmp_path):
    record = drawn_mirror(tmp_path, nx=1, pattern="NPSRTNP", crossed=[["P", "N"]],
                          outputs={"P": "EAP", "N": "EAN", "S": "EBP", "T": "EBN"})
    pieces = {net: sorted((item["box"] for item in record["ports"] if item["net"] == net), key=lambda box: box[0])
              for net in ("EAP", "EAN")}
    (p_left, p_right), (n_left, n_right) = pieces["EAP"], pieces["EAN"]
    assert p_left[1] < n_left[1] and p_right[1] > n_right[1]
    assert (p_left[1], p_right[1]) == (n_right[1], n_left[1])
    centre = (min(box[0] for box in pieces["EAP"] + pieces["EAN"]) + max(box[2] for box in pieces["EAP"] + pieces["EAN"])) / 2
    assert p_left[0] - centre == pytest.approx(centre - n_right[2], abs=1e-3)
    assert n_left[0] - centre == pytest.approx(centre - p_right[2], abs=1e-3)


@pytest.mark.parametrize("pattern", ["PNRNP", "PPRNN", "PNRTN"])
def test_crossed_letters_must_be_mirror_images_on_both_sides(tmp_path, pattern):
    outputs = {letter: f"OUT{letter}" for letter in set(pattern) - {"R"}}
    assert "error" in drawn_mirror(tmp_path, nx=1, pattern=pattern, outputs=outputs, crossed=[["P", "N"]])


@pytest.mark.parametrize("pattern, outputs", [("PRN", {"P": "EAP"}), ("PN", {"P": "A", "N": "B"}),
                                              ("PR", {"P": "A", "N": "B"}), ("pR", {"P": "A"})])
def test_mirror_pattern_and_outputs_must_agree(tmp_path, pattern, outputs):
    assert "error" in drawn_mirror(tmp_path, nx=1, pattern=pattern, outputs=outputs)


def test_a_lone_reference_is_a_diode_with_no_output(tmp_path):
    record = drawn_mirror(tmp_path, nx=1, pattern="R", degeneration=["rppd", 2.0, 12.85], reference="VB")
    assert sorted(item["net"] for item in record["ports"]) == ["GND", "VB"]


# names for the extractor

def test_every_layout_device_has_its_schematic_name():
    names = ff_mixer.schematic_names(["T/QP1", "T/QP2", "T/QN1", "T/QN2", "RE/RA1", "RE/RC1", "RE/RF1"], "BE", "FG")
    assert names == {"T/QP1": "TA1", "T/QP2": "TA2", "T/QN1": "TA3", "T/QN2": "TA4", "RE/RA1": "RA1",
                     "RE/RC1": "RA2", "RE/RF1": "RB3"}


def test_a_layout_device_with_no_rule_for_its_name_fails():
    with pytest.raises(ValueError, match="no schematic name for the layout's T/QZ1"):
        ff_mixer.schematic_names(["T/QZ1"], "BE", "FG")
