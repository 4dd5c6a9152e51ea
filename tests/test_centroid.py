import json
import shutil
import subprocess
import sys

import pytest

from bout import kit
from bout.checks import CheckError, centroid, read_layout
from conftest import ROOT, moved_copy

QUAD = "ts_hbt_quad_nx1"


def with_intent(quad_layouts, target, change):
    """A copy of the nx1 quad whose intent is passed through change first."""
    shutil.copy(quad_layouts / f"{QUAD}.gds", target)
    record = json.loads((quad_layouts / f"{QUAD}.json").read_text())
    record["intent"] = change(record["intent"])
    target.with_suffix(".json").write_text(json.dumps(record))
    return target


def empty_matched(intent):
    return {**intent, "matched": []}


def null_intent(intent):
    return None


def matched_without_group(intent):
    first, *others = intent["matched"]
    return {**intent, "matched": [{"name": first["name"]}, *others]}


def mirrored_without_pairs(intent):
    return {**intent, "mirrored": {"axis_um": 10.05, "pairs": []}}


def mirrored_without_axis(intent):
    return {**intent, "mirrored": {"pairs": [["Q1", "Q2"]]}}


def matched_not_a_list(intent):
    return {**intent, "matched": {"Q1": "A"}}


# refused intents

@pytest.mark.parametrize("change, match", [
    (empty_matched, "nothing to match"),
    (null_intent, "not an object"),
    (matched_without_group, "has no group"),
    (mirrored_without_pairs, "names no pairs"),
    (mirrored_without_axis, "no axis_um"),
    (matched_not_a_list, "not a list"),
])
def test_unusable_intent_fails(quad_layouts, tmp_path, change, match):
    target = with_intent(quad_layouts, tmp_path / "bad.gds", change)
    with pytest.raises(CheckError, match=match):
        centroid.findings(target)
    assert centroid.main([str(target)]) == 1


def test_mirrored_pairs_alone_are_checked(quad_layouts, tmp_path):
    layout, top = read_layout(quad_layouts / f"{QUAD}.gds")
    centres = centroid.device_centroids(layout, top)
    axis = (centres["Q1"][0] + centres["Q2"][0]) / 2

    def mirrored_only(intent):
        return {**intent, "matched": [], "mirrored": {"axis_um": axis, "pairs": [["Q1", "Q2"]]}}

    assert centroid.findings(with_intent(quad_layouts, tmp_path / "mirror.gds", mirrored_only)) == []

    def axis_off(intent):
        return {**mirrored_only(intent), "mirrored": {"axis_um": axis + kit.GRID_UM, "pairs": [["Q1", "Q2"]]}}

    lines = centroid.findings(with_intent(quad_layouts, tmp_path / "off.gds", axis_off))
    assert len(lines) == 1 and "Q2 lies 10.0 nm off the mirror image of Q1 in x" in lines[0]


# several files on one command line

def several_files(quad_layouts, tmp_path):
    bad = with_intent(quad_layouts, tmp_path / "bad.gds", matched_without_group)
    good = [quad_layouts / f"ts_hbt_quad_nx{nx}.gds" for nx in (1, 4)]
    moved = moved_copy(quad_layouts / f"{QUAD}.gds", tmp_path / "moved.gds", "Q1", 2 * kit.GRID_UM, 0)
    return [str(path) for path in (bad, *good, moved)]


def test_broken_first_file_leaves_the_others_checked(quad_layouts, tmp_path, capsys):
    bad, *good, moved = several_files(quad_layouts, tmp_path)
    assert centroid.main([bad, *good, moved]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith(f"error: {bad}: ") and "has no group" in lines[0]
    assert lines[1:3] == [f"{path}: no finding" for path in good]
    assert "centroid of group B lies -5.0 nm from group A in x" in lines[3]


def test_exit_status_of_the_command(quad_layouts, tmp_path):
    bad, *good, moved = several_files(quad_layouts, tmp_path)

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "bout.checks.centroid", *paths], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)

    clean = run(*good)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert run(*good, moved).returncode == 1
    broken = run(bad, *good)
    assert broken.returncode == 1
    assert "Traceback" not in broken.stderr
    assert broken.stdout.count("no finding") == 2


@pytest.mark.parametrize("text", ["[1, 2]", "3", "\"intent\""])
def test_record_that_is_no_object_fails(quad_layouts, tmp_path, text):
    target = tmp_path / "odd.gds"
    shutil.copy(quad_layouts / f"{QUAD}.gds", target)
    target.with_suffix(".json").write_text(text)
    with pytest.raises(CheckError, match="not a JSON object"):
        centroid.findings(target)
    assert centroid.main([str(target)]) == 1
