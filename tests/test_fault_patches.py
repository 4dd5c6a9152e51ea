"""The planted faults of signoff/*.toml apply to the product as it stands, with no fuzz.

signoff's faults check applies each patch with patch -p1, which takes a hunk whose context lines no
longer match with fuzz; a patch that only applies that way can land where it was not meant to, so
each is held here to its full context. A hunk found at an offset, the lines above it having grown,
is taken.
"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))
FAULTS = [(config.name, fault["name"], fault["patch"]) for config in CONFIGS
          for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault]


def applies_exactly(patch, root):
    """patch -p1 --dry-run with no fuzz."""
    if shutil.which("patch") is None:
        raise RuntimeError("patch is not installed")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=root,
                          capture_output=True, text=True)
    return done.returncode == 0, done.stdout + done.stderr


def test_every_config_names_faults():
    assert {config for config, _, _ in FAULTS} == {"mixer.toml", "primitives.toml"}


@pytest.mark.parametrize("config,name,patch", FAULTS, ids=[f"{c}:{n}" for c, n, _ in FAULTS])
def test_fault_patch_applies_exactly(config, name, patch):
    path = ROOT / patch
    assert path.read_text().startswith("deliberate test bug"), f"{patch} does not open by saying what it is"
    exact, output = applies_exactly(path, ROOT)
    assert exact, output


def test_a_patch_whose_context_moved_is_refused(tmp_path):
    # the rppd fault with its hunk's context line changed, as the patch read before resistor_array
    # gained its band width lines
    patch = (ROOT / "signoff/faults/rppd_contact_spacing.patch").read_text()
    context = "     band, gap = draw.dbu(BAND_WIDTH), draw.dbu(BAND_GAP)\n"
    assert context in patch
    moved = tmp_path / "moved.patch"
    moved.write_text(patch.replace(context, "     order = groups + [\"dummy\"]\n"))
    exact, _ = applies_exactly(moved, ROOT)
    assert not exact


def test_a_garbled_patch_is_refused(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("deliberate test bug: not a patch\n@@ nothing here @@\n")
    exact, _ = applies_exactly(garbled, ROOT)
    assert not exact
