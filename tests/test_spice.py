import subprocess

import pytest

from bout import kit, spice
from conftest import ROOT


def test_spiceinit_holds_one_thread(tmp_path):
    written = spice.write_spiceinit(tmp_path / ".spiceinit").read_text()
    assert written.startswith(kit.spiceinit_file().read_text().rstrip("\n"))
    assert written.splitlines()[-1] == "set num_threads=1"


def test_run_sees_one_thread(tmp_path):
    figures = spice.run("V1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads = $num_threads\n.endc\n.end\n",
                        tmp_path)
    assert figures["threads"] == 1


def test_bench_spiceinit_from_make():
    subprocess.run(["make", "-s", "-B", "benches/.spiceinit"], cwd=ROOT, check=True, capture_output=True)
    assert (ROOT / "benches" / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_spiceinit_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        spice.write_spiceinit(tmp_path / ".spiceinit")


def test_corner_sections_and_temperature():
    assert spice.libraries("slow_hot") == [("cornerHBT.lib", "hbt_wcs"), ("cornerRES.lib", "res_wcs"),
                                           ("cornerCAP.lib", "cap_wcs")]
    assert spice.libraries("hbt_fast_res_slow", mismatch=True)[:2] == [("cornerHBT.lib", "hbt_bcs_mismatch"),
                                                                     ("cornerRES.lib", "res_wcs_mismatch")]
    assert spice.corner_temperature("fast_cold") == -40.0
    with pytest.raises(spice.SpiceError):
        spice.libraries("nokit")
    with pytest.raises(spice.SpiceError):
        spice.corner_temperature("nokit")


def test_seed_repeats_a_mismatch_draw(tmp_path):
    deck = ".param x='agauss(0,1,1)'\nV1 a 0 {x}\nR1 a 0 1k\n.control\nop\necho xa = $&v(a)\n.endc\n.end\n"
    first = spice.run(deck, tmp_path / "first", seed=3)["xa"]
    again = spice.run(deck, tmp_path / "again", seed=3)["xa"]
    other = spice.run(deck, tmp_path / "other", seed=4)["xa"]
    assert first == again and first != other
    assert ".option seed=3" in (tmp_path / "first" / "deck.sp").read_text()
