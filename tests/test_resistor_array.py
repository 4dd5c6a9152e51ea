import json
import re

import klayout.db as db
import pytest

from bout import kit, pcells
from bout.primitives import resistor_array as resistor_array_module
from bout.checks import centroid, read_layout
from bout.primitives.resistor_array import resistor_array
from conftest import ROOT, assert_ports_labelled, moved_copy


@pytest.mark.parametrize("size", [4, 8])
def test_array_ports_on_metal_and_labelled(array_layouts, size):
    assert_ports_labelled(array_layouts / f"ts_resistor_array_{size}.gds")


@pytest.mark.parametrize("size", [4, 8])
def test_interleaved_halves_share_one_centroid(array_layouts, size):
    assert centroid.findings(array_layouts / f"ts_resistor_array_{size}.gds") == []


@pytest.mark.parametrize("unit, dx, dy", [("RA1", 2 * kit.GRID_UM, 0), ("RB2", 0, -2 * kit.GRID_UM)])
def test_unit_moved_two_grid_steps_is_rejected(array_layouts, tmp_path, unit, dx, dy):
    moved = moved_copy(array_layouts / "ts_resistor_array_4.gds", tmp_path / "moved.gds", unit, dx, dy)
    assert len(centroid.findings(moved)) == 1


def test_dummy_moved_is_not_a_matching_fault(array_layouts, tmp_path):
    moved = moved_copy(array_layouts / "ts_resistor_array_8.gds", tmp_path / "moved.gds", "RD1", 0.05, 0)
    assert centroid.findings(moved) == []


def pcell_label(gds, kind):
    layout, top = read_layout(gds)
    labels = [shape.text_string for cell in layout.each_cell() for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string.startswith(f"{kind} r=")]
    values = {float(re.search(r"r=([\d.]+)", label).group(1)) for label in labels}
    assert len(values) == 1
    return values.pop()


def test_bench_nominal_is_the_pcells_own(array_layouts):
    deck = (ROOT / "benches" / "resistor_array.sp").read_text()
    for size, kind, units in ((4, "rppd", 2), (8, "rsil", 4)):
        nominal = pcell_label(array_layouts / f"ts_resistor_array_{size}.gds", kind)
        assert f"(ra{size}/({nominal:g}/{units}) - 1)" in deck


def test_sizes_the_pcells_cannot_draw_are_refused():
    with pytest.raises(ValueError, match="0.5 um"):
        resistor_array(None, kind="rppd", w=0.4, l=1.0)
    with pytest.raises(ValueError, match="grid"):
        resistor_array(None, kind="rppd", w=2.0, l=1.003)
    with pytest.raises(ValueError, match="kind"):
        resistor_array(None, kind="nokit", w=2.0, l=1.0)
    with pytest.raises(ValueError, match="pattern"):
        resistor_array(None, kind="rsil", w=1.0, l=4.0, pattern="ab")


@pytest.mark.parametrize("order, spans", [((["A", "B"], ["A"]), None), ((["A", "B"], ["B", "B"]), None),
                                          (None, {"C": (0.0, 1.0)})])
def test_band_order_and_spans_name_the_pattern_letters(order, spans):
    with pytest.raises(ValueError):
        resistor_array(db.Layout(), pattern="ABBA", order=order, top_spans=spans)



def drawn_array(tmp_path, **arguments):
    out = tmp_path / "array.json"
    pcells.run_klayout(ROOT / "tests" / "cases" / "array" / "probe.py",
                       {"arguments": json.dumps(arguments), "out": out}, cwd=ROOT)
    return json.loads(out.read_text())


def band_bottom(record, net):
    return next(item["box"][1] for item in record["ports"] if item["net"] == net)


def test_empty_level_puts_the_next_band_a_band_further_out(tmp_path):
    plain = drawn_array(tmp_path, pattern="ABBA", order=[["A", "B"], ["A", "B"]])
    spaced = drawn_array(tmp_path, pattern="ABBA", order=[["A", None, "B"], ["A", "B"]])
    step = resistor_array_module.BAND_WIDTH + resistor_array_module.BAND_GAP
    assert band_bottom(spaced, "A1") == pytest.approx(band_bottom(plain, "A1"))
    assert band_bottom(spaced, "B1") == pytest.approx(band_bottom(plain, "B1") + step)
    assert band_bottom(spaced, "A2") == pytest.approx(band_bottom(plain, "A2"))
    assert band_bottom(spaced, "B2") == pytest.approx(band_bottom(plain, "B2"))


@pytest.mark.parametrize("narrow", [0.9, 3.0])
def test_narrow_lane_outside_its_range_is_refused(tmp_path, narrow):
    assert "narrow" in drawn_array(tmp_path, pattern="ABBA", narrow=narrow).get("error", "")


def test_narrow_lanes_are_that_wide_under_the_other_bands(tmp_path):
    # bottom bands A2, B2 and the dummies' from the row outwards: B's lanes pass under A2 and end on
    # B2 as wide as before, the dummies' lanes pass under both
    narrow = drawn_array(tmp_path, pattern="ABBA", order=[["A", "B"], ["A", "B"]], narrow=1.0)
    wide = drawn_array(tmp_path, pattern="ABBA", order=[["A", "B"], ["A", "B"]])
    for net in ("A2", "B2"):
        assert narrow["metal1_widths"][net] == [1.0, max(wide["metal1_widths"][net])]
        assert 1.0 not in wide["metal1_widths"][net]
