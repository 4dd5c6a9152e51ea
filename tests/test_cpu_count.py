import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cpu_count", ROOT / "studies" / "cpu_count.py")
cpu_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_count)


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_are_summed_by_kind(tmp_path):
    write(tmp_path, "spec/tone/tt/command.log", "iip3_dbm = 12.9\ncpu_s = 100.5\n")
    write(tmp_path, "spec/tone/slow_hot/command.log", "cpu_s = 120\n")
    write(tmp_path, "spec/tone/tt_sample_3/command.log", "cpu_s = 55\n")
    write(tmp_path, "faults/bias_ratio_swapped/spec/tone/tt/command.log", "cpu_s = 50\n")
    write(tmp_path, "spec/gain/tt/run.log", " Reference value :  1e-9\ncpu_s = 40\n")
    write(tmp_path, "spec/gain/tt/post.log", "cg_2g4_db = 12\n")
    totals = cpu_count.count(tmp_path)
    assert totals["tone, corners"] == (2, pytest.approx(220.5))
    assert totals["tone, mismatch samples"] == (1, pytest.approx(55.0))
    assert totals["tone, under the IIP3 faults"] == (1, pytest.approx(50.0))
    assert totals["gain, match and dc, corners"] == (1, pytest.approx(40.0))
    # 365.5 s in all
    assert cpu_count.table(totals).endswith("   * - all ngspice runs\n     - 5\n     -\n     - 6.1")


@pytest.mark.parametrize("text", ["iip3_dbm = 12.9\n", "cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n"])
def test_a_log_without_one_readable_figure_fails(tmp_path, text):
    write(tmp_path, "spec/tone/tt/command.log", text)
    with pytest.raises(SystemExit):
        cpu_count.count(tmp_path)


def test_an_unknown_bench_and_an_empty_run_fail(tmp_path):
    with pytest.raises(SystemExit):
        cpu_count.count(tmp_path)
    write(tmp_path, "spec/other/tt/run.log", "cpu_s = 1\n")
    with pytest.raises(ValueError):
        cpu_count.count(tmp_path)
