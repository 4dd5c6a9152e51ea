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
