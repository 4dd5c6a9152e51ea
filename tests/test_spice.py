import re
import subprocess
import sys
import time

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


def test_batch_fails_on_an_error_line(tmp_path):
    (tmp_path / "bad.sp").write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector + 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.batch(tmp_path, "bad.sp")
    assert "nosuchvector" in (tmp_path / "bad.log").read_text()


def test_batch_fails_without_ngspice_or_its_deck(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.batch(tmp_path, "none.sp")
    (tmp_path / "good.sp").write_text("* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.batch(tmp_path, "good.sp")


def test_batch_counts_the_cpu_of_its_run_alone(tmp_path):
    spice.write_spiceinit(tmp_path / ".spiceinit")
    (tmp_path / "busy.sp").write_text("* busy\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
                                      "tran 1p 200n\n.endc\n.end\n")
    started = time.process_time()
    run = spice.batch(tmp_path, "busy.sp")
    assert 0.05 < run.cpu_s < 60
    # the caller's own CPU is not the run's
    assert time.process_time() - started < run.cpu_s


def test_ngspice_cpu_script_reads_its_ngspice_parent(tmp_path):
    (tmp_path / "cpu.sp").write_text("* cpu\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 200n\n"
                                     f"shell {sys.executable} {ROOT / 'benches' / 'ngspice_cpu.py'}\n.endc\n.end\n")
    run = spice.batch(tmp_path, "cpu.sp")
    printed = float(re.search(r"^cpu_s = (\S+)$", run.log, re.MULTILINE).group(1))
    assert 0 < printed <= run.cpu_s + 0.02


def test_ngspice_cpu_script_fails_without_ngspice_above_it():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ngspice_cpu.py")], capture_output=True, text=True)
    assert result.returncode != 0 and "Error" in result.stdout
