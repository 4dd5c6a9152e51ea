import json
import shutil

import pytest

from bout import kit
from bout.checks import CheckError, centroid
from conftest import assert_ports_labelled, moved_copy


@pytest.mark.parametrize("nx", [1, 4])
def test_drawn_quad_is_common_centroid(quad_layouts, nx):
    assert centroid.findings(quad_layouts / f"ts_hbt_quad_nx{nx}.gds") == []


# the line gives group B minus group A: a device of A moved up or right moves A by half as much
@pytest.mark.parametrize("device, dx, dy, offset", [
    ("Q1", 2 * kit.GRID_UM, 0, "-5.0"), ("Q3", -2 * kit.GRID_UM, 0, "-5.0"),
    ("Q2", 0, 2 * kit.GRID_UM, "-5.0"), ("Q4", 0, -2 * kit.GRID_UM, "-5.0"),
    ("Q1", -2 * kit.GRID_UM, 0, "5.0"), ("Q3", 2 * kit.GRID_UM, 0, "5.0"),
    ("Q2", 0, -2 * kit.GRID_UM, "5.0"), ("Q4", 0, 2 * kit.GRID_UM, "5.0"),
])
def test_device_moved_two_grid_steps_is_rejected(quad_layouts, tmp_path, device, dx, dy, offset):
    moved = moved_copy(quad_layouts / "ts_hbt_quad_nx1.gds", tmp_path / "moved.gds", device, dx, dy)
    lines = centroid.findings(moved)
    assert len(lines) == 1
    axis = "x" if dx else "y"
    assert f"centroid of group B lies {offset} nm from group A in {axis} " in lines[0]


@pytest.mark.parametrize("device, dx, dy", [("Q1", kit.GRID_UM, 0), ("Q4", 0, kit.GRID_UM)])
def test_device_moved_one_grid_step_passes(quad_layouts, tmp_path, device, dx, dy):
    moved = moved_copy(quad_layouts / "ts_hbt_quad_nx1.gds", tmp_path / "moved.gds", device, dx, dy)
    assert centroid.findings(moved) == []


def test_both_pairs_moved_alike_passes(quad_layouts, tmp_path):
    once = moved_copy(quad_layouts / "ts_hbt_quad_nx4.gds", tmp_path / "once.gds", "Q1", 0.02, 0)
    twice = moved_copy(once, tmp_path / "twice.gds", "Q3", 0.02, 0)
    assert len(centroid.findings(once)) == 1
    assert centroid.findings(twice) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        centroid.findings(tmp_path / "absent.gds")
    assert centroid.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(quad_layouts, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((quad_layouts / "ts_hbt_quad_nx1.gds").read_bytes()[:700])
    shutil.copy(quad_layouts / "ts_hbt_quad_nx1.json", tmp_path / "garbled.json")
    with pytest.raises(CheckError):
        centroid.findings(garbled)


def test_missing_intent_fails(quad_layouts, tmp_path):
    lone = tmp_path / "lone.gds"
    shutil.copy(quad_layouts / "ts_hbt_quad_nx1.gds", lone)
    with pytest.raises(CheckError, match="intent missing"):
        centroid.findings(lone)


def test_intent_naming_an_absent_device_fails(quad_layouts, tmp_path):
    target = tmp_path / "extra.gds"
    shutil.copy(quad_layouts / "ts_hbt_quad_nx1.gds", target)
    record = json.loads((quad_layouts / "ts_hbt_quad_nx1.json").read_text())
    record["intent"]["matched"].append({"name": "Q9", "group": "A"})
    target.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(CheckError, match="Q9"):
        centroid.findings(target)


@pytest.mark.parametrize("nx", [1, 4])
def test_every_port_is_on_metal_and_labelled(quad_layouts, nx):
    assert_ports_labelled(quad_layouts / f"ts_hbt_quad_nx{nx}.gds")


def test_intent_without_matching_keys_fails(quad_layouts, tmp_path):
    target = tmp_path / "bare.gds"
    shutil.copy(quad_layouts / "ts_hbt_quad_nx1.gds", target)
    record = json.loads((quad_layouts / "ts_hbt_quad_nx1.json").read_text())
    del record["intent"]["matched"]
    target.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(CheckError, match="no matched or mirrored"):
        centroid.findings(target)
