import importlib.util
import json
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
TONE_STEP = 50e-12


def record(path, window, columns):
    """A wrdata file as ngspice writes it after linearize: both ends of the window, one scale."""
    time = np.arange(0.0, window + STEP / 2, STEP) + 220e-9
    names = list(columns)
    data = np.column_stack([time] + [columns[name](time - 220e-9) for name in names])
    header = "time " + " ".join(names)
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")


def tone_record(path, vif, start=None, span=None, decay=(0.0, 22e-9)):
    """A tone level's record from the bench's start through its window and tail, with a decay added."""
    start = tone.START_S if start is None else start
    span = tone.WINDOW_S + tone.TAIL_S if span is None else span
    time = start + np.arange(round(span / TONE_STEP) + 1) * TONE_STEP
    values = vif(time) + decay[0] * np.exp(-(time - start) / decay[1])
    pin = np.cos(2 * math.pi * 2.41e9 * time)
    np.savetxt(path, np.column_stack([time, values, pin]), header="time vif vpin", comments="", fmt="%.15e")


def two_tone(folder, fundamental, im3, scale, floor=0.0, decay=(0.0, 22e-9)):
    """Tone records of a mixer with a given IF amplitude per tone and an IM3 law, at both levels.

    floor puts one tone of that amplitude on the 80 MHz bin, where only products of seventh order fall.
    """
    for level, factor in (("high", 1.0), ("low", tone.LEVELS["low"])):
        a = fundamental * scale * factor
        product = im3 * (scale * factor) ** 3

        def vif(t, a=a, product=product):
            return (a * np.cos(2 * math.pi * 110e6 * t) + a * np.cos(2 * math.pi * 120e6 * t + 0.4)
                    + product * np.cos(2 * math.pi * 100e6 * t + 1.1) + product * np.cos(2 * math.pi * 130e6 * t)
                    + floor * np.cos(2 * math.pi * 80e6 * t + 0.7))

        tone_record(folder / f"tone_{level}.txt", vif, decay=decay)


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_tone_iip3_against_a_hand_calculation(tmp_path):
    # IM3 at -80 dBc at -37 dBm per tone is an IIP3 of -37 + 40 = +3 dBm at both levels
    two_tone(tmp_path, 0.05, 0.05 * 1e-4, 1.0)
    result = figures(tone.measure(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(-37.0 + 40.0, abs=0.02)
    assert result["iip3_spread_db"] == pytest.approx(0.0, abs=0.02)
    assert result["iip3_ok"] == 1 and result["iip3_levels_agree"] == 1 and result["iip3_bound"] == 0


def test_tone_takes_the_chokes_decay_out(tmp_path):
    # a decay of 0.2 mV, 30 dB over the IM3 at the window's start, is fitted and taken out
    two_tone(tmp_path, 0.05, 0.05 * 1e-4, 1.0, decay=(2e-4, 23e-9))
    result = figures(tone.measure(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(3.0, abs=0.02) and result["iip3_bound"] == 0
    assert result["decay_low_tau_ns"] == pytest.approx(23.0, rel=1e-3)


def test_tone_ok_just_under_zero_dbm(tmp_path):
    # IM3 at -73.8 dBc puts IIP3 at -0.1 dBm
    two_tone(tmp_path, 0.05, 0.05 * 10 ** (-73.8 / 20), 1.0)
    result = figures(tone.measure(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(-0.1, abs=0.02)
    assert result["iip3_ok"] == 0


@pytest.mark.parametrize("margin, bound", [(19.5, 1), (20.5, 0)])
def test_tone_bound_just_past_the_floor_margin(tmp_path, margin, bound):
    # the floor bin at the lower level lies margin dB under its IM3 (-86.0 dBc there)
    im3_low = 0.05 * 1e-4 * tone.LEVELS["low"] ** 3
    floor = im3_low / 10 ** (margin / 20)
    two_tone(tmp_path, 0.05, 0.05 * 1e-4, 1.0, floor=floor)
    result = figures(tone.measure_sample(tmp_path))
    assert result["iip3_bound"] == bound
    # the bound lies half the missing margin under the true +3 dBm
    assert result["iip3_dbm"] == pytest.approx(3.0 - (20.0 - margin) / 2 if bound else 3.0, abs=0.02)


@pytest.mark.parametrize("missing", ["tone_high.txt", "tone_low.txt"])
def test_tone_refuses_a_missing_run(tmp_path, missing):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    (tmp_path / missing).unlink()
    with pytest.raises((SystemExit, FileNotFoundError, MeasureError)):
        tone.measure(tmp_path)


def test_tone_refuses_a_record_without_its_column(tmp_path):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    np.savetxt(tmp_path / "tone_low.txt", np.column_stack([np.arange(3) * 1e-9 + tone.START_S, np.zeros(3)]),
               header="time vpin", comments="")
    with pytest.raises(SystemExit):
        tone.measure(tmp_path)


@pytest.mark.parametrize("start, span", [(None, 200e-9), (None, 105e-9), (220e-9, None)])
def test_tone_refuses_a_record_of_another_window(tmp_path, start, span):
    two_tone(tmp_path, 0.05, 5e-6, 1.0)
    tone_record(tmp_path / "tone_high.txt", lambda t: np.cos(2 * math.pi * 110e6 * t), start=start, span=span)
    with pytest.raises((MeasureError, SystemExit)):
        tone.measure(tmp_path)


TONE_CASES = ROOT / "tests" / "cases" / "tone"


def case_record(path, case):
    """A case of studies/tone_window.py as a record: its 10 MHz phasors over the bench's window and tail,
    with its decay added back."""
    time = tone.START_S + np.arange(round((tone.WINDOW_S + tone.TAIL_S) / TONE_STEP) + 1) * TONE_STEP
    offset = time - tone.START_S
    values = np.zeros_like(time)
    for index, (real, imaginary) in enumerate(case["phasors"]):
        values += (complex(real, imaginary) * np.exp(2j * math.pi * index * case["bin_hz"] * offset)).real
    values += case["decay_v"] * np.exp(-offset / case["decay_tau_s"])
    pin = np.cos(2 * math.pi * 2.41e9 * time)
    np.savetxt(path, np.column_stack([time, values, pin]), header="time vif vpin", comments="", fmt="%.15e")


# runs of the extracted mixer: tt at -45 dBm with the bench's former reltol of 1e-4, whose IM3 is mostly
# solver error; a mismatch sample read from 60 ns, before it settles; tt at -40 dBm as the bench runs it
@pytest.mark.parametrize("name, bound", [("reltol", True), ("unsettled", True), ("settled", False)])
def test_floor_on_runs_of_the_extracted_mixer(tmp_path, name, bound):
    case = json.loads((TONE_CASES / f"{name}.json").read_text())
    case_record(tmp_path / "tone_low.txt", case)
    result = tone.level(tmp_path / "tone_low.txt", case["scale"])
    assert result.third.bound is bound
    assert result.third.im3_dbc == pytest.approx(case["im3_dbc"], abs=0.05)
    assert result.third.floor_dbc == pytest.approx(case["floor_dbc"], abs=0.05)
    assert result.tau_s == pytest.approx(case["decay_tau_s"], rel=1e-3)


def test_tone_window_in_the_deck_matches_the_measurement():
    deck = (ROOT / "benches" / "mixer_tone.sp").read_text()
    end = (tone.START_S + tone.WINDOW_S + tone.TAIL_S) * 1e9
    assert deck.count(f"tran 2.5p {end:g}n {tone.START_S * 1e9:g}n 2.5p") == 2
    assert ".option reltol=1e-5 klu" in deck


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


run = bench("mixer_tone_run")


def test_sample_deck_runs_the_lower_level_alone():
    text = (ROOT / "benches" / "mixer_tone.sp").read_text()
    deck = run.level_deck(text, ["low"])
    assert deck.count("tran 2.5p 240n 130n 2.5p") == 1 and "tone_high" not in deck
    assert "alterparam scale = 0.70795" in deck and "wrdata tone_low.txt vif vpin" in deck
    assert deck.count("tran 10p 60n 0 10p") == 1 and "alterparam shiftp = $&shift_p" in deck
    assert deck.rstrip().endswith(".endc\n.end")
    both = run.level_deck(text, ["high", "low"])
    assert both.count("tran 2.5p 240n 130n 2.5p") == 2 and both.index("tone_high") < both.index("tone_low")


@pytest.mark.parametrize("change", [lambda text: text.replace("* level high\n", ""),
                                    lambda text: text.replace("* level low\n", "* level lower\n"),
                                    lambda text: text.replace(".endc", ".end")])
def test_level_deck_refuses_a_garbled_template(change):
    text = change((ROOT / "benches" / "mixer_tone.sp").read_text())
    with pytest.raises(SystemExit):
        run.level_deck(text, ["low"])


def test_level_deck_refuses_an_unknown_or_no_level():
    text = (ROOT / "benches" / "mixer_tone.sp").read_text()
    for levels in (["middle"], []):
        with pytest.raises(SystemExit):
            run.level_deck(text, levels)


def test_levels_at_a_corner_a_sample_and_under_a_fault(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "LEVELS_FILE", tmp_path / "tone_levels")
    assert run.chosen_levels(sample=False) == ["high", "low"]
    assert run.chosen_levels(sample=True) == ["low"]
    (tmp_path / "tone_levels").write_text("low\n")
    assert run.chosen_levels(sample=False) == ["low"]
    for garbled in ("", "high\n", "low low\n"):
        (tmp_path / "tone_levels").write_text(garbled)
        with pytest.raises(SystemExit):
            run.chosen_levels(sample=False)


def test_fault_build_asks_for_the_lower_level(tmp_path, monkeypatch):
    import subprocess

    # written into tmp_path, because the mixer's signoff run reads the project's file beside pytest
    subprocess.run(["make", "-s", "-C", str(ROOT), "tone-one-level", f"TONE_LEVELS={tmp_path / 'tone_levels'}"],
                   check=True, capture_output=True)
    monkeypatch.setattr(run, "LEVELS_FILE", tmp_path / "tone_levels")
    assert run.chosen_levels(sample=False) == ["low"]
    assert run.LEVELS_FILE.read_text() == "low\n"
    assert "make tone-one-level" in (ROOT / "signoff" / "mixer.toml").read_text()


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
