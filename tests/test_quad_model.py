import importlib.util
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from bout import kit
from bout import spice as ngspice
from bout.analysis import pair, quad_model
from bout.measure import coherent_spectrum, read_wrdata, v_peak_open
from conftest import ROOT

P_TONE_DBM = -20.0
IF_HZ = (110e6, 120e6)
IM3_HZ = (100e6, 130e6)
FARADS = {"5p": 5e-12, "1u": 1e-6}
FUNDAMENTAL_LIMIT_DB = 1.0
PRODUCT_LIMIT_DB = 2.0
PHASE_LIMIT_DEG = 20.0
HALF_POWER_DB = 10 * math.log10(2)


def study():
    spec = importlib.util.spec_from_file_location("quad_im3_sign", ROOT / "studies" / "quad_im3_sign.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def relative_phase(phases, product, near, far):
    return wrapped(phases[product] - (2 * phases[near] - phases[far]))


# the study's one-quad bench

BENCHES = {
    "nx4_25_5p": (4, 25, "5p", 1.5e-3, 0.2, "tt"),
    "nx4_150_1u": (4, 150, "1u", 1.5e-3, 0.2, "tt"),
    "nx4_50_5p_low": (4, 50, "5p", 0.75e-3, 0.1, "tt"),
    "nx1_50_5p": (1, 50, "5p", 1.5e-3, 0.2, "tt"),
    "nx4_25_5p_fast_cold": (4, 25, "5p", 1.5e-3, 0.2, "fast_cold"),
}


def run_bench(deck, folder, nx, r_e_ohm, capacitor, tail_a, v_lo, corner):
    v_tone = v_peak_open(P_TONE_DBM, 100.0)
    text = deck.replace("ts_hbt_quad_nx4", f"ts_hbt_quad_nx{nx}").format(
        re=r_e_ohm, cc=capacitor, itail=tail_a, vlo=v_lo, vtone=v_tone, lo=2.3e9, rf1=2.41e9, rf2=2.42e9)
    ngspice.run(text, folder, netlists=[ROOT / "netlists" / f"ts_hbt_quad_nx{nx}.spice"], corner=corner)
    time, columns = read_wrdata(folder / "quad_if.txt")
    spectrum = coherent_spectrum(time, columns["iif"], IF_HZ + IM3_HZ)
    phases = {frequency: spectrum.phase(frequency) for frequency in IF_HZ + IM3_HZ}
    return {"fundamentals": [spectrum.amplitude(frequency) for frequency in IF_HZ],
            "products": [spectrum.amplitude(frequency) for frequency in IM3_HZ],
            "phase": relative_phase(phases, IM3_HZ[0], IF_HZ[0], IF_HZ[1]),
            "gain_db": 20 * math.log10(spectrum.amplitude(IF_HZ[0]) * 470 / v_tone)}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    deck = study().DECK
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_bench, deck, tmp_path_factory.mktemp(name), *case)
                   for name, case in BENCHES.items()}
        return {name: future.result() for name, future in futures.items()}


def model_row(result):
    return {"fundamentals": [abs(value) for value in result.fundamentals],
            "products": [abs(value) for value in result.products],
            "phase": result.im3_phase_deg, "gain_db": result.gain_db}


def misses(model, bench):
    """Every figure of the model row outside its limit from the bench row."""
    found = []
    for name, limit in (("fundamentals", FUNDAMENTAL_LIMIT_DB), ("products", PRODUCT_LIMIT_DB)):
        for frequency, modelled, simulated in zip(IF_HZ if name == "fundamentals" else IM3_HZ,
                                                  model[name], bench[name]):
            difference = 20 * math.log10(modelled / simulated)
            if abs(difference) > limit:
                found.append(f"{frequency / 1e6:g} MHz {difference:+.2f} dB")
    difference = wrapped(model["phase"] - bench["phase"])
    if abs(difference) > PHASE_LIMIT_DEG:
        found.append(f"IM3 phase {difference:+.1f} deg")
    return found


STEADY_1U = ("the bench's 1 uF capacitor keeps its voltage of the operating point without LO through the "
             "220 ns run (time constant about 0.2 ms), so the LO's lift of the emitter mean drives 0.46 mA "
             "of DC (read from a copy of the bench) through R_E on top of the 1.5 mA tail. The model's steady "
             "state carries no DC there, and its IM3 products lie 5.5 dB over the bench's (gain 0.14 dB under)")


@pytest.mark.parametrize("bench, held", [
    pytest.param("nx4_25_5p", False, id="nx4-25ohm-5p"),
    pytest.param("nx4_150_1u", False, id="nx4-150ohm-1u-steady",
                 marks=pytest.mark.xfail(strict=False, reason=STEADY_1U)),
    pytest.param("nx4_150_1u", True, id="nx4-150ohm-1u-held"),
    pytest.param("nx4_50_5p_low", False, id="nx4-50ohm-5p-0.75mA-0.1V"),
    pytest.param("nx1_50_5p", False, id="nx1-50ohm-5p"),
    pytest.param("nx4_25_5p_fast_cold", False, id="nx4-25ohm-5p-fast-cold"),
])
def test_model_against_the_bench(benches, bench, held):
    nx, r_e_ohm, capacitor, tail_a, v_lo, corner = BENCHES[bench]
    quad = quad_model.Quad(nx, tail_a, r_e_ohm, FARADS[capacitor], v_lo)
    result = quad_model.solve([quad], P_TONE_DBM, corner=corner, held=held)
    assert misses(model_row(result), benches[bench]) == []


def bench_row(gain=0.0, product=0.0, phase=0.0):
    return {"fundamentals": [1e-3, 1e-3 * 10 ** (gain / 20)],
            "products": [1e-6 * 10 ** (product / 20), 1e-6], "phase": wrapped(170.0 + phase)}


@pytest.mark.parametrize("offset, found", [
    (dict(gain=0.99), []), (dict(gain=-1.01), ["120 MHz -1.01 dB"]),
    (dict(product=1.99), []), (dict(product=2.01), ["100 MHz +2.01 dB"]),
    (dict(phase=19.9), []), (dict(phase=20.1), ["IM3 phase +20.1 deg"]),
    (dict(phase=-20.1), ["IM3 phase -20.1 deg"]),
])
def test_bench_limits(offset, found):
    # the bench row sits at 170 deg, so +19.9 deg wraps past 180 and must still pass
    assert misses(bench_row(**offset), bench_row()) == found


# convergence

DEGENERATED = quad_model.Quad(4, 1.5e-3, 150, 5e-12, 0.2)


def test_half_the_tone_power_drops_im3_by_9db():
    strong = quad_model.solve([DEGENERATED], -30.0)
    weak = quad_model.solve([DEGENERATED], -30.0 - HALF_POWER_DB)
    assert strong.im3_dbc < -90 and not strong.iip3.bound and not weak.iip3.bound
    for high, low in zip(strong.products, weak.products):
        assert 20 * math.log10(abs(high) / abs(low)) == pytest.approx(3 * HALF_POWER_DB, abs=0.3)
    for high, low in zip(strong.fundamentals, weak.fundamentals):
        assert 20 * math.log10(abs(high) / abs(low)) == pytest.approx(HALF_POWER_DB, abs=0.05)


def test_a_finer_time_step_moves_nothing():
    # the sharpest LO of the study's sweep carries the most harmonics
    quad = quad_model.Quad(4, 1.5e-3, 25, 5e-12, 0.35)
    coarse = quad_model.solve([quad], P_TONE_DBM)
    fine = quad_model.solve([quad], P_TONE_DBM, samples_per_lo=2 * quad_model.SAMPLES_PER_LO)
    assert fine.samples == 2 * coarse.samples
    for first, second in zip(coarse.fundamentals + coarse.products, fine.fundamentals + fine.products):
        assert abs(first - second) <= 1e-4 * abs(second)
    assert coarse.im3_phase_deg == pytest.approx(fine.im3_phase_deg, abs=0.05)


# network and signs

def test_two_quads_on_an_ideal_source_give_exactly_6db_more():
    one = quad_model.solve([DEGENERATED], P_TONE_DBM, source_ohm=0.0)
    two = quad_model.solve([DEGENERATED, DEGENERATED], P_TONE_DBM, source_ohm=0.0)
    for single, double in zip(one.fundamentals + one.products, two.fundamentals + two.products):
        assert double == pytest.approx(2 * single, rel=1e-9)
    assert 20 * math.log10(abs(two.products[0] / one.products[0])) == pytest.approx(6.0206, abs=1e-6)


def test_crossed_quad_flips_its_own_contribution():
    first = quad_model.Quad(4, 1.5e-3, 25, 5e-12, 0.2)
    second = quad_model.Quad(4, 0.75e-3, 50, 5e-12, 0.2)
    straight = quad_model.solve([first, second], P_TONE_DBM)
    crossed = quad_model.solve([first, replace(second, sign=-1)], P_TONE_DBM)
    for tone in range(2):
        assert crossed.quad_fundamentals[0][tone] == straight.quad_fundamentals[0][tone]
        assert crossed.quad_fundamentals[1][tone] == -straight.quad_fundamentals[1][tone]
        assert crossed.quad_products[1][tone] == -straight.quad_products[1][tone]
        assert crossed.fundamentals[tone] == pytest.approx(
            straight.quad_fundamentals[0][tone] - straight.quad_fundamentals[1][tone], rel=1e-12)


def test_input_impedance_and_pin_gain():
    v_t = pair.thermal_voltage(27.0)
    for capacitor in (5e-12, 1e-6):
        result = quad_model.solve([replace(DEGENERATED, coupling_f=capacitor)], P_TONE_DBM)
        reactance = -1 / (2 * math.pi * 2.41e9 * capacitor)
        # R_E, n V_T / I and one device's re (hand calculation), within 5 ohm
        assert result.z_in_ohm.real == pytest.approx(150 + 1.018 * v_t / 1.5e-3 + 7.13, abs=5.0)
        assert result.z_in_ohm.imag == pytest.approx(reactance, abs=0.5)
        divider = abs(result.z_in_ohm + 50) / abs(result.z_in_ohm)
        assert result.pin_gain_db - result.gain_db == pytest.approx(20 * math.log10(divider), abs=0.05)
        # a matched pin (50 ohm a side) would carry half the open-circuit voltage
        assert result.iip3_pin_dbm - result.iip3_dbm == pytest.approx(20 * math.log10(2 / divider), abs=0.05)


def test_held_capacitor_raises_the_emitter_current():
    quad = replace(DEGENERATED, coupling_f=1e-6)
    steady = quad_model.solve([quad], P_TONE_DBM)
    held = quad_model.solve([quad], P_TONE_DBM, held=True)
    assert held.gain_db > steady.gain_db + 0.05
    assert held.im3_dbc < steady.im3_dbc - 3.0


def test_fault_cases():
    first = quad_model.Quad(4, 1.5e-3, 25, 5e-12, 0.2)
    second = quad_model.Quad(4, 0.75e-3, 50, 5e-12, 0.2, sign=-1)
    cases = quad_model.fault_cases([first, second], P_TONE_DBM)
    assert sorted(cases) == ["nominal", "r_e_doubled_0", "r_e_doubled_1", "tails_swapped"]
    assert cases["r_e_doubled_0"].quads[0].r_e_ohm == 50 and cases["r_e_doubled_0"].quads[1].r_e_ohm == 50
    assert cases["r_e_doubled_1"].quads[1].r_e_ohm == 100
    assert [quad.tail_a for quad in cases["tails_swapped"].quads] == [0.75e-3, 1.5e-3]
    assert cases["r_e_doubled_0"].iip3_dbm != cases["nominal"].iip3_dbm
    assert cases["tails_swapped"].iip3_dbm != cases["nominal"].iip3_dbm
    assert sorted(quad_model.fault_cases([first], P_TONE_DBM)) == ["nominal", "r_e_doubled_0"]


# intercepts

def made_result(fundamentals, products, pin_v=(0.05, 0.05), floor=1e-15):
    return quad_model.Result(P_TONE_DBM, v_peak_open(P_TONE_DBM, 100.0), IF_HZ, IM3_HZ, tuple(fundamentals),
                             tuple(products), (), (), tuple(pin_v), 50.0, floor, 16384, 1, ())


@pytest.mark.parametrize("fundamentals", [(1e-3, 5e-4), (5e-4, 1e-3)])
@pytest.mark.parametrize("products", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_intercept_takes_the_weaker_fundamental_and_the_stronger_product(fundamentals, products):
    # (20 log 5e-4 - 20 log 2e-7) / 2 = 33.98 dB over the tone power
    expected = P_TONE_DBM + 10 * math.log10(5e-4 / 2e-7)
    assert quad_model.intercept_dbm(P_TONE_DBM, fundamentals, products) == pytest.approx(expected)
    assert made_result(fundamentals, products).iip3_dbm == pytest.approx(expected)


@pytest.mark.parametrize("pin_v", [(0.05, 0.04), (0.04, 0.05)])
def test_pin_intercept_takes_the_weaker_pin_tone(pin_v):
    expected = pair.vpk_to_dbm(0.08) + 10 * math.log10(5e-4 / 2e-7)
    assert made_result((1e-3, 5e-4), (1e-7, 2e-7), pin_v).iip3_pin_dbm == pytest.approx(expected)


@pytest.mark.parametrize("above_floor_db, bound", [(19.9, True), (20.1, False)])
def test_product_near_the_solver_floor_is_a_bound(above_floor_db, bound):
    floor = 2e-7 / 10 ** (above_floor_db / 20)
    assert made_result((1e-3, 5e-4), (1e-7, 2e-7), floor=floor).iip3.bound == bound


@pytest.mark.parametrize("fundamentals, products", [
    ((1e-3,), (1e-7, 2e-7)), ((1e-3, 0.0), (1e-7, 2e-7)), ((1e-3, 5e-4), (0.0, 0.0))])
def test_intercept_refuses_missing_tones(fundamentals, products):
    with pytest.raises(ValueError):
        quad_model.intercept_dbm(P_TONE_DBM, fundamentals, products)


# device

def test_device_current_meets_its_own_equation():
    device = quad_model.npn13g2_device(1, collector_a=0.75e-3)
    v_be = np.linspace(0.7, 1.1, 41)
    current, slope = device.collector(v_be)
    nvt = device.thermal_ideal()
    rebuilt = (nvt * np.log(current * (1 + current / device.knee_a) / device.saturation_a)
               + device.ohmic_ohm * current / device.alpha)
    assert np.max(np.abs(rebuilt - v_be)) < 1e-12
    step = 1e-6
    numeric = (device.collector(v_be + step)[0] - device.collector(v_be - step)[0]) / (2 * step)
    assert np.allclose(slope, numeric, rtol=1e-6)
    without_knee = quad_model.npn13g2_device(1, collector_a=0.75e-3, knee=False)
    assert np.all(without_knee.collector(v_be)[0] > current)
    ideal = replace(device, ohmic_ohm=0.0, knee_a=math.inf)
    assert ideal.collector(0.8)[0] == pytest.approx(device.saturation_a * math.exp(0.8 / nvt), rel=1e-12)


def test_device_follows_the_corner_and_the_temperature():
    typical = quad_model.npn13g2_device(4)
    assert typical.temp_c == 27.0 and typical.ideality == pytest.approx(1.018)
    assert 0.99 < typical.alpha < 1.0 and typical.knee_a == pytest.approx(0.009)
    # 7.13 ohm of re and 28.93 ohm of base over beta + 1, which lies between 500 and 2000
    assert typical.ohmic_ohm == pytest.approx(7.13 + 28.93 / 1000, abs=0.03)
    assert quad_model.npn13g2_device(4, "slow_hot", temp_c=27.0).ohmic_ohm == pytest.approx(
        7.13 * 1.27 + 28.93 * 1.12 / 1000, abs=0.05)
    assert quad_model.npn13g2_device(4, "fast_cold", temp_c=27.0).ohmic_ohm == pytest.approx(
        7.13 * 0.73 + 28.93 * 0.88 / 1000, abs=0.05)
    hot = quad_model.npn13g2_device(4, "slow_hot")
    ratio = (85 + 273.15) / (27 + 273.15)
    assert hot.temp_c == 85.0
    assert hot.ideality == pytest.approx(1.018 * (1 + 58 * 0.00015))
    assert hot.ohmic_ohm == pytest.approx(7.13 * 1.27 * ratio ** -0.42 + 28.93 * 1.12 * ratio ** 0.9 / 1000, abs=0.05)


def test_corner_multipliers_from_the_kit():
    assert pair.hbt_corner("hbt_wcs")["vbic_re"] == 1.27
    assert pair.hbt_corner("hbt_bcs")["vbic_rbx"] == 0.88
    values = pair.npn13g2_parameters(4, ("re", "rbx", "is"), "hbt_wcs")
    assert values["re"] == pytest.approx(7.13 * 1.27)
    assert values["rbx"] == pytest.approx(6.93 * 1.12)
    assert values["is"] == pytest.approx(4.81e-17 * 0.74)
    assert pair.npn13g2_ohmic(4) == pytest.approx({"re": 7.13, "rb": 28.93, "nf": 1.018})


def test_corner_library_faults(tmp_path):
    with pytest.raises(kit.KitError, match="no section"):
        pair.hbt_corner("hbt_nokit")
    with pytest.raises(kit.KitError, match="missing"):
        pair.hbt_corner("hbt_typ", tmp_path / "absent.lib")
    partial = tmp_path / "corner.lib"
    partial.write_text(".LIB hbt_typ\n.param vbic_is = 1.0\n.ENDL hbt_typ\n")
    with pytest.raises(kit.KitError, match="no value for vbic_re"):
        pair.npn13g2_parameters(4, ("re",), "hbt_typ", library=partial)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".LIB hbt_typ\n.param vbic_re = one\n.ENDL hbt_typ\n")
    with pytest.raises(kit.KitError, match="unparsed"):
        pair.hbt_corner("hbt_typ", garbled)


# garbled input

@pytest.mark.parametrize("arguments", [
    dict(tail_a=-1.5e-3), dict(tail_a=0.0), dict(coupling_f=0.0), dict(r_e_ohm=-1.0), dict(v_lo=0.0),
    dict(sign=0), dict(nx=0), dict(nx=1.5), dict(tail_a=math.nan),
], ids=["negative tail", "zero tail", "zero capacitance", "negative R_E", "no LO", "sign 0", "Nx 0",
        "Nx 1.5", "tail nan"])
def test_garbled_quad_is_refused(arguments):
    with pytest.raises(ValueError):
        replace(DEGENERATED, **arguments)


@pytest.mark.parametrize("arguments", [
    dict(corner="nokit"), dict(source_ohm=-50.0), dict(rf_hz=(2.2e9, 2.42e9)), dict(rf_hz=(2.42e9, 2.41e9)),
    dict(rf_hz=(2.41e9,)), dict(lo_hz=0.0), dict(samples_per_lo=4), dict(temp_c=-300.0),
], ids=["corner nokit", "negative source", "RF under LO", "tones reversed", "one tone", "no LO",
        "too few samples", "below absolute zero"])
def test_garbled_solve_is_refused(arguments):
    with pytest.raises(ValueError):
        quad_model.solve([DEGENERATED], P_TONE_DBM, **arguments)


def test_other_refusals():
    with pytest.raises(ValueError):
        quad_model.solve([], P_TONE_DBM)
    with pytest.raises(ValueError, match="held"):
        quad_model.solve([replace(DEGENERATED, r_e_ohm=0.0)], P_TONE_DBM, held=True)
    with pytest.raises(ValueError, match="unknown corner"):
        quad_model.npn13g2_device(4, corner="nokit")
    with pytest.raises(ValueError):
        quad_model.Device(4.81e-17, 1.018, 7.13, 1.2)
    with pytest.raises(kit.KitError, match="missing"):
        quad_model.npn13g2_device(4, model=ROOT / "tests" / "absent.lib")
    with pytest.raises(ValueError):
        quad_model.solve([DEGENERATED], math.nan)
