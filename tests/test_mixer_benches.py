import importlib.util
import math
import sys

import numpy as np
import pytest

from bout import spice
from bout.analysis import quad_model
from bout.measure import MeasureError, v_peak_open
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tone = bench("mixer_tone")
gain = bench("mixer_gain")

STEP = 5e-12


def record(path, window, columns):
    """A wrdata file as ngspice writes it after linearize: both ends of the window, one scale."""
    time = np.arange(0.0, window + STEP / 2, STEP) + 220e-9
    names = list(columns)
    data = np.column_stack([time] + [columns[name](time - 220e-9) for name in names])
    header = "time " + " ".join(names)
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")


def two_tone(folder, fundamental, im3, scale):
    """Tone records of a mixer with a given IF amplitude per tone and an IM3 law, at both levels."""
    for level, factor in (("high", 1.0), ("low", tone.LEVELS["low"])):
        a = fundamental * scale * factor
        product = im3 * (scale * factor) ** 3
        pin = 0.5 * tone.TONE_V * factor

        def vif(t, a=a, product=product):
            return (a * np.cos(2 * math.pi * 110e6 * t) + a * np.cos(2 * math.pi * 120e6 * t)
                    + product * np.cos(2 * math.pi * 100e6 * t) + product * np.cos(2 * math.pi * 130e6 * t))

        def vpin(t, pin=pin):
            return pin * np.cos(2 * math.pi * 2.41e9 * t) + pin * np.cos(2 * math.pi * 2.42e9 * t)

        record(folder / f"tone_{level}.txt", 200e-9, {"vif": vif, "vpin": vpin})


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_tone_iip3_against_a_hand_calculation(tmp_path):
    # IM3 at -80 dBc at -37 dBm per tone is an IIP3 of -37 + 40 = +3 dBm at both levels
    two_tone(tmp_path, 0.05, 0.05 * 1e-4, 1.0)
    result = figures(tone.measure(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(-37.0 + 40.0, abs=0.02)
    assert result["iip3_spread_db"] == pytest.approx(0.0, abs=0.02)
    assert result["iip3_ok"] == 1 and result["iip3_levels_agree"] == 1


def test_tone_ok_just_under_zero_dbm(tmp_path):
    # IM3 at -73.8 dBc puts IIP3 at -0.1 dBm
    two_tone(tmp_path, 0.05, 0.05 * 10 ** (-73.8 / 20), 1.0)
    result = figures(tone.measure(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(-0.1, abs=0.02)
    assert result["iip3_ok"] == 0


@pytest.mark.parametrize("missing", ["tone_high.txt", "tone_low.txt"])
def test_tone_refuses_a_missing_run(tmp_path, missing):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    (tmp_path / missing).unlink()
    with pytest.raises((SystemExit, FileNotFoundError, MeasureError)):
        tone.measure(tmp_path)


def test_tone_refuses_a_record_without_its_column(tmp_path):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    record(tmp_path / "tone_low.txt", 200e-9, {"vif": lambda t: np.cos(2 * math.pi * 110e6 * t)})
    with pytest.raises(SystemExit):
        tone.measure(tmp_path)


def test_tone_refuses_a_window_that_is_not_whole(tmp_path):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    record(tmp_path / "tone_high.txt", 199e-9, {"vif": lambda t: np.cos(2 * math.pi * 110e6 * t),
                                                "vpin": lambda t: np.cos(2 * math.pi * 2.41e9 * t)})
    with pytest.raises(MeasureError):
        tone.measure(tmp_path)


def test_analysis_time_is_summed_and_required():
    log = "Total analysis time (seconds) = 1.5\nx\nTotal analysis time (seconds) = 2.25\n"
    assert tone.analysis_seconds(log) == pytest.approx(3.75)
    with pytest.raises(SystemExit):
        tone.analysis_seconds("no time here")


def gain_records(folder, low, high):
    for name, rf_hz, value in (("2g4", 2.4e9, low), ("5g8", 5.8e9, high)):
        record(folder / f"gain_{name}.txt", 20e-9, {
            "vif": lambda t, value=value: 0.01 * 10 ** (value / 20) * np.cos(2 * math.pi * 100e6 * t),
            "vpin": lambda t, rf_hz=rf_hz: 0.01 * np.cos(2 * math.pi * rf_hz * t)})


@pytest.mark.parametrize("low, high", [(12.0, 10.5), (10.5, 12.0)])
def test_gain_and_flatness_in_both_orders(tmp_path, low, high):
    gain_records(tmp_path, low, high)
    result = figures(gain.measure(tmp_path))
    assert result["cg_2g4_db"] == pytest.approx(low, abs=1e-3)
    assert result["cg_5g8_db"] == pytest.approx(high, abs=1e-3)
    assert result["flatness_db"] == pytest.approx(1.5, abs=1e-3)


def test_gain_refuses_a_missing_run(tmp_path):
    gain_records(tmp_path, 12.0, 11.0)
    (tmp_path / "gain_5g8.txt").unlink()
    with pytest.raises((SystemExit, FileNotFoundError, MeasureError)):
        gain.measure(tmp_path)


def test_tone_level_in_the_deck_matches_the_post_script():
    deck = (ROOT / "benches" / "mixer_tone.sp").read_text()
    assert ".param atone = 12.63m" in deck
    assert tone.TONE_V == pytest.approx(v_peak_open(-37.0, 100.0), rel=1e-3)


def test_supply_current_against_a_hand_sum(tmp_path):
    # tails: a simple mirror of 28 Nx = 1 units on one unit of IREF, corrected for base current;
    # the reference itself; the replica fed from VCC through its 350 ohm
    figures_ = spice.run((ROOT / "benches" / "mixer_dc.sp").read_text(), tmp_path,
                         netlists=[ROOT / "netlists" / "ff_mixer.spice"])
    alpha = quad_model.npn13g2_device(1, collector_a=0.21e-3).alpha
    beta = alpha / (1 - alpha)
    units = 2 * 13 + 2 * 1.0
    tails = 0.21e-3 * units / (1 + (units + 1) / beta)
    replica = (1.2 - figures_["vb_v"]) / 350.0
    hand = tails + 0.21e-3 + replica
    assert figures_["idd_ma"] * 1e-3 == pytest.approx(hand, rel=0.05)
    assert figures_["iref_v"] < 1.0


def test_analysis_time_script_refuses_a_missing_log(tmp_path):
    import subprocess

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "analysis_time.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 4.5\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "analysis_time.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.stdout.strip() == "analysis_s = 4.50"


run = bench("mixer_tone_run")


def test_sample_deck_runs_the_lower_level_alone():
    text = (ROOT / "benches" / "mixer_tone.sp").read_text()
    deck = run.sample_deck(text)
    assert f".param scale = {tone.LEVELS['low']}" in deck
    assert deck.count("tran 2.5p 440n 240n 2.5p") == 1 and "tone_high" not in deck
    assert deck.count("tran 10p 60n 0 10p") == 1 and "alterparam shiftp = $&shift_p" in deck
    assert "wrdata tone_low.txt vif vpin" in deck and ".option reltol=1e-4" in deck
    assert run.corner_deck(text) == text


def test_sample_deck_refuses_a_template_without_its_level_parameter():
    text = (ROOT / "benches" / "mixer_tone.sp").read_text().replace(".param scale = 1\n", "")
    with pytest.raises(SystemExit):
        run.sample_deck(text)


def test_tone_command_refuses_missing_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit):
        run.main()


def test_sample_measure_on_a_synthetic_record(tmp_path):
    two_tone(tmp_path, 0.05, 0.05 * 1e-4, 1.0)
    result = figures(tone.measure_sample(tmp_path))
    # the synthetic IM3 goes as the cube of the level, so both levels give the same +3 dBm
    assert result["iip3_dbm"] == pytest.approx(-37.0 + 40.0, abs=0.05)
    assert result["iip3_ok"] == 1


def test_sample_deck_refuses_a_template_without_its_levels_part():
    text = (ROOT / "benches" / "mixer_tone.sp").read_text().replace("* the two levels\n", "")
    with pytest.raises(SystemExit):
        run.sample_deck(text)
