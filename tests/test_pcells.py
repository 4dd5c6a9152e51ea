import subprocess

from bout import pcells


def test_each_drawing_gets_its_own_tmpdir(monkeypatch, tmp_path):
    """The kit's PCell library writes fixed file names into TMPDIR, so two drawings must never share one."""
    seen = []

    def fake_run(command, env, cwd, capture_output, text):
        seen.append(env["TMPDIR"])
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(pcells.subprocess, "run", fake_run)
    pcells.run_klayout(tmp_path / "a.py")
    pcells.run_klayout(tmp_path / "b.py")
    assert len(set(seen)) == 2
    assert all(path.startswith(str(pcells.tempfile.gettempdir())) for path in seen)
