import math
import shutil
import subprocess

import numpy as np
import pytest

from bout.measure import (
    MeasureError,
    choke_factor,
    coherent_spectrum,
    dbm_available,
    iip2,
    iip3,
    iip3_two_levels,
    read_wrdata,
    remove_decay,
    v_peak_open,
)
from bout.measure.intercept import IIP3Result

STEP = 10e-12
WINDOW = 200e-9
TONES = (110e6, 120e6)
IM3 = (100e6, 130e6)


def record(components, window=WINDOW, step=STEP):
    """Time points at both ends of the window and a sum of (frequency, amplitude, phase) cosines."""
    time = np.arange(round(window / step) + 1) * step
    values = np.zeros_like(time)
    for frequency, amplitude, phase in components:
        values += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, values


def two_tone_iip3(fundamentals, products, p_in=-20.0, extra=()):
    components = list(zip(TONES + IM3, fundamentals + products, (0.1, 0.7, 1.3, 2.9))) + list(extra)
    spectrum = coherent_spectrum(*record(components), TONES + IM3)
    fundamentals = [spectrum.amplitude(f) for f in TONES]
    products = [spectrum.amplitude(f) for f in IM3]
    return iip3(p_in, fundamentals, products, spectrum.odd_floor(1e9))


def closed_form(fundamental, product, p_in=-20.0):
    return p_in + 20 * math.log10(fundamental / product) / 2


# spectrum

def test_amplitude_of_a_coherent_sinusoid():
    spectrum = coherent_spectrum(*record([(110e6, 0.123456789, 0.3)]), [110e6])
    assert spectrum.bin_hz == pytest.approx(5e6)
    assert spectrum.amplitude(110e6) == pytest.approx(0.123456789, rel=1e-9)
    assert spectrum.phase(110e6) == pytest.approx(math.degrees(0.3), abs=1e-7)


def test_sine_lags_cosine_by_90_degrees():
    time, cosine = record([(50e6, 1.0, 0.0)])
    sine = np.sin(2 * math.pi * 50e6 * time)
    sine_phase = coherent_spectrum(time, sine, [50e6]).phase(50e6)
    cosine_phase = coherent_spectrum(time, cosine, [50e6]).phase(50e6)
    assert sine_phase - cosine_phase == pytest.approx(-90.0, abs=1e-7)


def test_phase_refers_to_time_zero():
    time = record([])[0] + 37e-9
    values = np.cos(2 * math.pi * 110e6 * time + 0.3)
    spectrum = coherent_spectrum(time, values, [110e6])
    assert spectrum.phase(110e6) == pytest.approx(math.degrees(0.3), abs=1e-6)


def test_tone_off_its_bin():
    with pytest.raises(MeasureError, match="111"):
        coherent_spectrum(*record([(110e6, 1.0, 0.0)]), [110e6, 111e6])
    spectrum = coherent_spectrum(*record([(110e6, 1.0, 0.0)]), [110e6])
    with pytest.raises(MeasureError, match="off its bin"):
        spectrum.amplitude(111e6)


def test_window_not_whole():
    with pytest.raises(MeasureError, match="off its bin"):
        coherent_spectrum(*record([(110e6, 1.0, 0.0)], window=199e-9), TONES)


def test_record_without_end_point():
    time, values = record([(110e6, 1.0, 0.0)])
    with pytest.raises(MeasureError, match="off its bin"):
        coherent_spectrum(time[:-1], values[:-1], TONES)


def test_step_not_uniform():
    time, values = record([(110e6, 1.0, 0.0)])
    time[5000] += 1e-3 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        coherent_spectrum(time, values, TONES)


# one inner time point moved by a fraction of the step changes two steps by that fraction
@pytest.mark.parametrize("shift, uniform", [(0.9e-6, True), (1.1e-6, False)])
def test_step_tolerance_edge(shift, uniform):
    time, values = record([(110e6, 1.0, 0.0)])
    time[5000] += shift * STEP
    if uniform:
        assert coherent_spectrum(time, values, TONES).amplitude(110e6) == pytest.approx(1.0, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="not uniform"):
            coherent_spectrum(time, values, TONES)


def test_tone_at_nyquist():
    nyquist = 0.5 / STEP
    time, values = record([(110e6, 1.0, 0.0)])
    for frequency in (nyquist, nyquist + 1 / WINDOW):
        with pytest.raises(MeasureError, match="Nyquist"):
            coherent_spectrum(time, values, [frequency])
    below = nyquist - 1 / WINDOW
    spectrum = coherent_spectrum(*record([(below, 0.5, 0.0)]), [below])
    assert spectrum.amplitude(below) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError, match="Nyquist"):
        spectrum.amplitude(nyquist)


def test_odd_floor_reads_odd_bins_only():
    components = [(110e6, 1.0, 0.0), (155e6, 1e-4, 0.0), (175e6, 1e-3, 0.0)]
    spectrum = coherent_spectrum(*record(components), TONES)
    assert spectrum.odd_floor(160e6) == pytest.approx(1e-4, rel=1e-6)
    assert spectrum.odd_floor(1e9) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("amplitudes", [(1e-5, 3e-5), (3e-5, 1e-5)])
def test_largest_takes_the_greater_bin_in_both_orders(amplitudes):
    spectrum = coherent_spectrum(*record([(60e6, amplitudes[0], 0.2), (170e6, amplitudes[1], 1.1)]), [60e6])
    assert spectrum.largest([60e6, 170e6]) == pytest.approx(3e-5, rel=1e-9)


def test_largest_refuses_no_bin_and_an_off_bin_frequency():
    spectrum = coherent_spectrum(*record([(60e6, 1e-5, 0.0)]), [60e6])
    with pytest.raises(MeasureError):
        spectrum.largest([])
    with pytest.raises(MeasureError):
        spectrum.largest([60e6, 61e6])


# decay

CHOKE_TAU = 10e-6 / 470
DECAY_WINDOW = 100e-9
DECAY_TAIL = 10e-9
DECAY_STEP = 50e-12


def decaying(components, decays, step=DECAY_STEP, start=130e-9):
    """A steady state of cosines over the window and tail, with decays (amplitude, tau) from start."""
    time = start + np.arange(round((DECAY_WINDOW + DECAY_TAIL) / step) + 1) * step
    values = np.zeros_like(time)
    for frequency, amplitude, phase in components:
        values += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    for amplitude, tau in decays:
        values += amplitude * np.exp(-(time - start) / tau)
    return time, values


STEADY = [(110e6, 0.02, 0.3), (120e6, 0.02, 1.7), (100e6, 2e-7, 0.5), (130e6, 2e-7, 2.2)]


@pytest.mark.parametrize("tau", [15e-9, 30e-9])
def test_decay_is_found_and_taken_out(tau):
    time, values = decaying(STEADY, [(2e-4, tau)])
    window_time, corrected, decay = remove_decay(time, values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)
    assert decay.fitted and decay.tau_s == pytest.approx(tau, rel=1e-6)
    assert decay.amplitude == pytest.approx(2e-4, rel=1e-6)
    assert len(window_time) == round(DECAY_WINDOW / DECAY_STEP) + 1
    spectrum = coherent_spectrum(window_time, corrected, [100e6])
    assert spectrum.amplitude(100e6) == pytest.approx(2e-7, rel=1e-4)
    # left in, the same decay sits 20 dB over this IM3
    assert coherent_spectrum(window_time, values[:len(window_time)], [100e6]).amplitude(100e6) > 2e-6


def test_decay_of_the_other_sign_and_none():
    time, values = decaying(STEADY, [(-5e-5, 22e-9)])
    assert remove_decay(time, values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)[2].amplitude == pytest.approx(-5e-5, rel=1e-6)
    time, values = decaying(STEADY, [])
    _, corrected, decay = remove_decay(time, values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)
    assert abs(decay.amplitude) < 1e-12
    assert np.max(np.abs(corrected - values[:len(corrected)])) < 1e-12


def test_decay_that_grows_takes_the_chokes_time_constant():
    time, values = decaying(STEADY, [(1e-6, -40e-9)])
    decay = remove_decay(time, values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)[2]
    assert not decay.fitted and decay.tau_s == CHOKE_TAU


def test_a_second_decay_is_left_in_and_shows_in_the_floor_bins():
    time, values = decaying(STEADY, [(2e-4, 22e-9), (3e-4, 3e-9)])
    window_time, corrected, _ = remove_decay(time, values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)
    spectrum = coherent_spectrum(window_time, corrected, [100e6])
    assert spectrum.largest([50e6, 60e6, 70e6, 80e6, 90e6]) > 1e-7


@pytest.mark.parametrize("window, tail", [(99e-9, DECAY_TAIL), (DECAY_WINDOW, 20e-9), (DECAY_WINDOW, 5e-9)])
def test_decay_refuses_a_record_of_another_span(window, tail):
    time, values = decaying(STEADY, [])
    with pytest.raises(MeasureError):
        remove_decay(time, values, window, tail, CHOKE_TAU)


def test_decay_refuses_garbled_input():
    time, values = decaying(STEADY, [])
    with pytest.raises(MeasureError):
        remove_decay(time, values[:-1], DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)
    with pytest.raises(MeasureError):
        remove_decay(time, values, float("nan"), DECAY_TAIL, CHOKE_TAU)
    with pytest.raises(MeasureError):
        remove_decay(time[::-1], values, DECAY_WINDOW, DECAY_TAIL, CHOKE_TAU)


# iip3

def test_iip3_equal_tones():
    result = two_tone_iip3((0.1, 0.1), (2e-4, 2e-4))
    assert not result.bound
    assert result.value_dbm == pytest.approx(closed_form(0.1, 2e-4), abs=0.01)
    assert result.im3_dbc == pytest.approx(20 * math.log10(2e-3), abs=0.01)


@pytest.mark.parametrize("products", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_iip3_takes_the_stronger_product(products):
    assert two_tone_iip3((0.1, 0.1), products).value_dbm == pytest.approx(closed_form(0.1, 3e-4), abs=0.01)


@pytest.mark.parametrize("fundamentals", [(0.1, 0.07), (0.07, 0.1)])
def test_iip3_takes_the_weaker_fundamental(fundamentals):
    result = two_tone_iip3(fundamentals, (2e-4, 2e-4))
    assert result.value_dbm == pytest.approx(closed_form(0.07, 2e-4), abs=0.01)


@pytest.mark.parametrize("margin, bound", [(19.5, True), (20.5, False)])
def test_iip3_near_the_floor(margin, bound):
    floor = 2e-4 / 10 ** (margin / 20)
    result = two_tone_iip3((0.1, 0.1), (2e-4, 2e-4), extra=[(155e6, floor, 0.0)])
    assert result.bound is bound
    assert result.floor_dbc == pytest.approx(20 * math.log10(floor / 0.1), abs=1e-6)
    if bound:
        expected = -20.0 + (20 * math.log10(0.1) - 20 * math.log10(floor) - 20.0) / 2
        assert result.value_dbm == pytest.approx(expected, abs=1e-6)
    else:
        assert result.value_dbm == pytest.approx(closed_form(0.1, 2e-4), abs=0.01)


@pytest.mark.parametrize(
    "fundamentals, products, floor",
    [
        ((0.1, 0.0), (1e-4, 1e-4), 1e-9),
        ((0.1, 0.1), (1e-4, -1e-4), 1e-9),
        ((0.1, 0.1), (1e-4, 1e-4), 0.0),
        ((0.1,), (1e-4, 1e-4), 1e-9),
    ],
)
def test_iip3_rejects_bad_amplitudes(fundamentals, products, floor):
    with pytest.raises(MeasureError):
        iip3(-20.0, fundamentals, products, floor)


# two levels

def measured(value):
    return IIP3Result(value, False, -50.0, -120.0)


@pytest.mark.parametrize("spread, agrees", [(0.9, True), (1.1, False)])
def test_two_levels_spread(spread, agrees):
    for high, low in ((measured(3.0), measured(3.0 - spread)), (measured(3.0 - spread), measured(3.0))):
        result = iip3_two_levels(high, low)
        assert result.value_dbm == pytest.approx(3.0 - spread)
        assert result.spread_db == pytest.approx(spread)
        assert result.agrees is agrees


def test_two_levels_false_null():
    high = iip3(-20.0, (1.0, 1.0), (10 ** (-54 / 20),) * 2, 1e-9)
    low = iip3(-23.0, (1.0, 1.0), (10 ** (-50 / 20),) * 2, 1e-9)
    assert high.value_dbm == pytest.approx(7.0) and low.value_dbm == pytest.approx(2.0)
    result = iip3_two_levels(high, low)
    assert result.value_dbm == pytest.approx(2.0)
    assert not result.agrees


@pytest.mark.parametrize("values", [(10.0, 7.0), (7.0, 10.0)])
def test_two_levels_both_bounds(values):
    high, low = (IIP3Result(value, True, -60.0, -85.0) for value in values)
    result = iip3_two_levels(high, low)
    assert result.value_dbm == 7.0 and result.bound
    assert result.spread_db == 0.0 and result.agrees


def test_two_levels_with_a_bound():
    bound = IIP3Result(10.0, True, -60.0, -85.0)
    assert iip3_two_levels(bound, measured(9.5)).agrees
    assert not iip3_two_levels(measured(8.5), bound).agrees
    above = iip3_two_levels(measured(12.0), bound)
    assert above.value_dbm == 10.0 and above.bound and above.agrees


# iip2

def test_choke_factor():
    hand = math.sqrt(1 + (470 / (2 * math.pi * 1e7 * 1e-5)) ** 2)
    assert choke_factor(10e6, 470.0, 10e-6) == pytest.approx(1.25, rel=0.01)
    assert choke_factor(10e6, 470.0, 10e-6) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("fundamentals", [(0.1, 0.12), (0.12, 0.1)])
def test_iip2_choke_correction(fundamentals):
    plain = iip2(-20.0, fundamentals, 1e-4)
    corrected = iip2(-20.0, fundamentals, 1e-4, im2_hz=10e6, load_ohm=470.0, choke_h=10e-6)
    assert plain == pytest.approx(-20.0 + 60.0)
    assert plain - corrected == pytest.approx(1.94, abs=0.02)


def test_iip2_into_470_ohm():
    fundamental = 0.1
    true_im2 = fundamental * 10 ** (-(38.5 + 20.0) / 20)
    shunted = true_im2 / choke_factor(10e6, 470.0, 10e-6)
    assert iip2(-20.0, (fundamental, fundamental), shunted) == pytest.approx(40.4, abs=0.05)
    corrected = iip2(-20.0, (fundamental, fundamental), shunted, im2_hz=10e6, load_ohm=470.0, choke_h=10e-6)
    assert corrected == pytest.approx(38.5, abs=1e-9)


def test_iip2_correction_needs_all_inputs():
    with pytest.raises(MeasureError):
        iip2(-20.0, (0.1, 0.1), 1e-4, load_ohm=470.0)
    with pytest.raises(MeasureError):
        iip2(-20.0, (0.1, 0.1), 1e-4, load_ohm=470.0, choke_h=10e-6)


# power

def test_available_power():
    assert dbm_available(math.sqrt(8 * 50 * 1e-3), 50.0) == pytest.approx(0.0, abs=1e-12)
    assert dbm_available(v_peak_open(-23.0, 50.0), 50.0) == pytest.approx(-23.0, abs=1e-12)
    with pytest.raises(MeasureError):
        dbm_available(0.0, 50.0)


# wrdata

@pytest.mark.parametrize(
    "text, match",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" 0.0  1.0\n 1.0e-9  2.0\n", "no header"),
        (" time  v(a)\n 0.0  1.0\n 1.0e-9  2.O\n", "not a number"),
        (" time  v(a)  v(b)\n 0.0  1.0  1.0\n 1.0e-9  2.0\n", "fields"),
        (" time  v(a)\n 0.0  1.0\n", "at least 2"),
        (" time  v(a)\n 0.0  1.0\n 0.0  2.0\n", "increasing"),
        (" time  v(a)  time  v(b)\n 0.0  1.0  0.0  1.0\n 1.0e-9  2.0  1.0e-9  2.0\n", "repeated"),
        (" time  v(a)\n 0.0  1.0\n 1.0e-9  nan\n", "not finite"),
        (" time  v(a)\n 0.0  inf\n 1.0e-9  2.0\n", "not finite"),
        (" time  v(a)\n 0.0  1.0\n 1.0e-9  -Infinity\n", "not finite"),
        (" time  v(a)\n 0.0  1.0\n NaN  2.0\n 2.0e-9  3.0\n", "not finite"),
    ],
)
def test_wrdata_rejects(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_wrdata_reads_names_and_values(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(outp)  v(outn)\n 0.0  1.0  -1.0\n 1.0e-9  2.0  -2.0\n")
    time, vectors = read_wrdata(path)
    assert list(vectors) == ["v(outp)", "v(outn)"]
    assert time.tolist() == [0.0, 1e-9]
    assert vectors["v(outn)"].tolist() == [-1.0, -2.0]


def test_wrdata_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "probe.cir"
    deck.write_text(
        "* wrdata probe\n"
        "va a 0 dc 0.25\n"
        "vb b 0 sin(0 1 10meg)\n"
        "ra a 0 1k\n"
        "rb b 0 1k\n"
        ".control\n"
        "tran 1n 200n\n"
        "linearize\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata wave.txt v(a) v(b)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    time, vectors = read_wrdata(tmp_path / "wave.txt")
    assert list(vectors) == ["v(a)", "v(b)"]
    assert len(time) == 201 and time[-1] == pytest.approx(200e-9)
    assert np.all(vectors["v(a)"] == 0.25)
    spectrum = coherent_spectrum(time, vectors["v(b)"], [10e6])
    assert spectrum.amplitude(10e6) == pytest.approx(1.0, rel=1e-3)
    assert spectrum.phase(10e6) == pytest.approx(-90.0, abs=0.1)
