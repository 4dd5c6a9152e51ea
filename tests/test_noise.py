import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from bout import kit, spice
from bout.measure import MeasureError, coherent_spectrum, read_wrdata
from bout.measure.noise import (
    BOLTZMANN,
    T0_K,
    band_density,
    contributors,
    nf_dsb_db,
    noise_figure_db,
    shot_density,
    source_amplitude,
    source_output_density,
    source_rolloff_db,
    spread_db,
    sum_against_total,
    thermal_current_density,
    thermal_voltage_density,
)
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("mixer_noise", ROOT / "benches" / "mixer_noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases" / "noise"
BUILD = ROOT / "build" / "tests" / "noise"
ROOM_K = 300.15


# densities

def test_thermal_densities():
    assert thermal_current_density(1000.0, 300.0) == pytest.approx(1.6567788e-23, rel=1e-7)
    assert thermal_voltage_density(50.0, 290.0) == pytest.approx(8.0077642e-19, rel=1e-7)
    assert thermal_voltage_density(1.0, 1.0) == pytest.approx(4 * BOLTZMANN)


def test_shot_density():
    assert shot_density(1e-3) == pytest.approx(3.204353268e-22, rel=1e-9)
    assert shot_density(-1e-3) == shot_density(1e-3)


def test_source_amplitude():
    assert source_amplitude(2e-11, 10e-12) == pytest.approx(1.0)
    assert source_amplitude(4 * BOLTZMANN * 300 / 470, 20e-12) == pytest.approx(9.3876e-7, rel=1e-4)


def test_rolloff():
    assert source_rolloff_db(7e9, 20e-12, interpolated=False) == pytest.approx(-0.2819, abs=1e-3)
    assert source_rolloff_db(7e9, 20e-12, interpolated=True) == pytest.approx(-0.5638, abs=2e-3)
    assert source_rolloff_db(0.0, 20e-12, interpolated=False) == 0.0
    with pytest.raises(MeasureError):
        source_rolloff_db(60e9, 20e-12, interpolated=False)


@pytest.mark.parametrize("call", [
    lambda: thermal_current_density(0.0, 300.0),
    lambda: thermal_current_density(100.0, float("nan")),
    lambda: thermal_voltage_density(-1.0, 300.0),
    lambda: shot_density(None),
    lambda: shot_density("1m"),
    lambda: source_amplitude(-1e-18, 1e-11),
    lambda: source_amplitude(1e-18, 0.0),
    lambda: spread_db(0),
])
def test_densities_refuse_garbled_input(call):
    with pytest.raises(MeasureError):
        call()


# band density

def record(window, step, tones, noise=None):
    time = np.arange(0.0, window + step / 2, step)
    values = sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in tones)
    if noise is not None:
        values = values + noise[:len(time)]
    return time, values


def test_band_density_of_known_bins():
    # bins of 10 MHz: 1 mV at 50 and 60 MHz, 3 mV at 70 MHz, an excluded tone of 1 V at 80 MHz
    time, values = record(100e-9, 10e-12, [(50e6, 1e-3), (60e6, 1e-3), (70e6, 3e-3), (80e6, 1.0)])
    spectrum = coherent_spectrum(time, values, (80e6,))
    density, bins = band_density(spectrum, 50e6, 80e6, exclude=(80e6,))
    assert bins == 3
    assert density == pytest.approx((0.5e-6 + 0.5e-6 + 4.5e-6) / 3 / 10e6, rel=1e-9)


def test_band_density_of_white_noise():
    generator = np.random.default_rng(3)
    step = 20e-12
    samples = generator.normal(0.0, 1.0, 50001)
    time, values = record(1e-6, step, [], samples)
    density, bins = band_density(coherent_spectrum(time, values, ()), 50e6, 150e6)
    assert bins == 101
    assert 10 * math.log10(density / (2 * step)) == pytest.approx(0.0, abs=3 * spread_db(bins))


def test_band_density_refuses_bad_bands():
    time, values = record(100e-9, 10e-12, [(50e6, 1e-3)])
    spectrum = coherent_spectrum(time, values, ())
    with pytest.raises(MeasureError):
        band_density(spectrum, 55e6, 150e6)
    with pytest.raises(MeasureError):
        band_density(spectrum, 150e6, 50e6)
    with pytest.raises(MeasureError):
        band_density(spectrum, 50e6, 50e6, exclude=(50e6,))
    with pytest.raises(MeasureError):
        band_density(spectrum, 0.0, 50e6)


def test_spread():
    assert spread_db(100) == pytest.approx(10 * math.log10(1.1))


# noise figure

SOURCE = 4 * BOLTZMANN * T0_K * 100.0


def test_noise_figure_of_a_hand_case():
    share = source_output_density(SOURCE, (2.0, 2.0))
    assert share == pytest.approx(8 * 1.6015528e-18, rel=1e-7)
    assert nf_dsb_db(10 * share, SOURCE, 2.0, 2.0) == pytest.approx(10.0)
    assert noise_figure_db(share, share) == 0.0


@pytest.mark.parametrize("figure, meets", [(17.9, True), (18.1, False)])
def test_noise_figure_either_side_of_the_row(figure, meets):
    share = source_output_density(SOURCE, (2.2, 1.9))
    value = nf_dsb_db(share * 10 ** (figure / 10), SOURCE, 2.2, 1.9)
    assert value == pytest.approx(figure)
    assert (value <= bench.NF_OK_DB) == meets


@pytest.mark.parametrize("call", [
    lambda: nf_dsb_db(float("nan"), SOURCE, 2.0, 2.0),
    lambda: nf_dsb_db(1e-15, SOURCE, 0.0, 2.0),
    lambda: nf_dsb_db(1e-15, SOURCE, None, 2.0),
    lambda: nf_dsb_db(1e-20, SOURCE, 2.0, 2.0),
    lambda: source_output_density(SOURCE, ()),
    lambda: noise_figure_db(1e-18, float("inf")),
])
def test_noise_figure_refuses_garbled_input(call):
    with pytest.raises(MeasureError):
        call()


# contributors

def test_contributors_in_both_orders():
    first = contributors({"quad_a": 1e-17, "tails": 3e-17})
    second = contributors({"quad_a": 3e-17, "tails": 1e-17})
    assert [(name, percent) for name, _, percent in first] == [("tails", 75.0), ("quad_a", 25.0)]
    assert [(name, percent) for name, _, percent in second] == [("quad_a", 75.0), ("tails", 25.0)]
    assert [name for name, _, _ in contributors({"b": 1.0, "a": 1.0})] == ["a", "b"]


def test_contributors_against_a_total():
    rows = contributors({"quad_a": 1e-17, "tails": 3e-17}, total=5e-17)
    assert [name for name, _, _ in rows] == ["tails", "quad_a"]
    assert [percent for _, _, percent in rows] == pytest.approx([60.0, 20.0])


@pytest.mark.parametrize("densities", [{}, {"a": float("nan")}, {"a": -1e-18}, {"a": 0.0}, {"a": "x"}])
def test_contributors_refuse_garbled_input(densities):
    with pytest.raises(MeasureError):
        contributors(densities)


@pytest.mark.parametrize("total", [0.0, -1e-17, float("nan"), "x"])
def test_contributors_refuse_a_garbled_total(total):
    with pytest.raises(MeasureError):
        contributors({"a": 1e-17}, total=total)


def test_sum_against_total():
    ratio_db, sigma_db, agrees = sum_against_total([1.0, 1.0], 2.0, 100)
    assert ratio_db == 0.0 and agrees
    assert sigma_db == pytest.approx(10 * math.log10(1 + math.sqrt(0.015)))


@pytest.mark.parametrize("step, agrees", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_sum_against_total_either_side_of_two_sigma(step, agrees, sign):
    _, sigma_db, _ = sum_against_total([1.0, 3.0], 4.0, 77)
    total = 4.0 / 10 ** (sign * step * 2 * sigma_db / 10)
    ratio_db, _, result = sum_against_total([1.0, 3.0], total, 77)
    assert ratio_db == pytest.approx(sign * step * 2 * sigma_db)
    assert result == agrees


@pytest.mark.parametrize("call", [
    lambda: sum_against_total([], 1.0, 77),
    lambda: sum_against_total([1.0, 0.0], 1.0, 77),
    lambda: sum_against_total([1.0], float("nan"), 77),
    lambda: sum_against_total([1.0], 1.0, 0),
])
def test_sum_against_total_refuses_garbled_input(call):
    with pytest.raises(MeasureError):
        call()


# bench measurement on written records

def write_record(path, columns, window=800e-9, step=20e-12):
    time = np.arange(0.0, window + step / 2, step) + bench.SETTLE_S
    names = list(columns)
    data = np.column_stack([time] + [columns[name](time - bench.SETTLE_S) for name in names])
    np.savetxt(path, data, header="time " + " ".join(names), comments="", fmt="%.12e")


def test_measure_reads_a_synthetic_run(tmp_path):
    gain = 2.0
    generator = np.random.default_rng(5)
    step = 20e-12
    density = 1e-15
    samples = generator.normal(0.0, math.sqrt(density / (2 * step)), 40001)

    def vif(t):
        tones = gain * bench.TONE_V * (np.cos(2 * math.pi * bench.IF_USB_HZ * t)
                                       + np.cos(2 * math.pi * bench.IF_LSB_HZ * t))
        return tones + samples[:len(t)]

    write_record(tmp_path / bench.RECORD, {"vif": vif})
    lines, total = bench.measure(tmp_path)
    figures = dict(line.split(" = ") for line in lines)
    expected = 10 * math.log10(density / source_output_density(SOURCE, (gain, gain)))
    assert float(figures["gain_usb_db"]) == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert float(figures["nf_dsb_db"]) == pytest.approx(expected, abs=3 * float(figures["spread_db"]))
    assert int(figures["band_bins"]) == 77


def test_measure_refuses_missing_or_garbled_records(tmp_path):
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)
    (tmp_path / bench.RECORD).write_text("")
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)
    write_record(tmp_path / bench.RECORD, {"vip": lambda t: np.cos(2 * math.pi * 105e6 * t)})
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)
    (tmp_path / bench.RECORD).write_text("time vif\n0 1\n1e-11 nan\n2e-11 0\n")
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)


def test_analysis_time_takes_the_last_figure_of_each_session():
    first = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 4.25\n"
    second = "Total analysis time (seconds) = 0.5\n"
    assert bench.analysis_seconds(first) == 4.25
    assert bench.analysis_seconds(first, second) == 4.75
    assert bench.analysis_seconds(second, first) == 4.75
    with pytest.raises(bench.NoiseBenchError):
        bench.analysis_seconds(first, "Total elapsed time (seconds) = 3\n")


def signoff_variables(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(ROOT / "netlists" / "ff_mixer.spice"), "SIGNOFF_SEED": ""}


def test_signoff_paths(tmp_path):
    folder, header, netlist = bench.signoff_paths(signoff_variables(tmp_path))
    assert (folder, header.name, netlist.name) == (tmp_path.resolve(), "header.spice", "ff_mixer.spice")


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_SEED": "3"}, "corners only"),
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_NETLIST": "netlists/none.spice"}, "missing"),
    ({"SIGNOFF_DIR": "build/tests/noise/none"}, "missing"),
])
def test_signoff_paths_refuse(tmp_path, change, message):
    with pytest.raises(bench.NoiseBenchError, match=message):
        bench.signoff_paths({**signoff_variables(tmp_path), **change})


def test_bench_exits_non_zero_without_its_inputs(tmp_path):
    environment = {**os.environ, **signoff_variables(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "mixer_noise.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "none.spice is missing" in result.stderr


def test_deck_sets_its_seed_ahead_of_the_header():
    lines = bench.deck("header.spice", "cell.spice", []).splitlines()
    assert lines[1:3] == [f".option seed={bench.SEED}", ".include header.spice"]


# netlist and model

def test_kit_resistances_scale_with_nx():
    factors = bench.corner_factors("hbt_typ")
    four = bench.hbt_resistances(4, ROOM_K, factors)
    assert four == pytest.approx({"rbx": 6.93, "rbi": 22.0, "re": 7.13})
    one = bench.hbt_resistances(1, ROOM_K, factors)
    assert one["re"] == pytest.approx(28.52)
    assert one["rbx"] == pytest.approx(6.93 * 4**0.95)
    hot = bench.hbt_resistances(4, 358.15, bench.corner_factors("hbt_wcs"))
    assert hot["re"] == pytest.approx(7.13 * 1.27 * (358.15 / ROOM_K) ** -0.42)


def test_instrument_handles_extracted_elements(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt cell A B\n"
        "XQ1 A B E 0 npn13G2 Nx=4\n"
        "XR1 E 0 0 rppd w=2e-6 l=1e-6 m=1 b=0\n"
        "Rw1 A A__1 12.5\n"
        "Cw1 A__1 0 1.5f\n"
        "+\n"
        ".ends\n")
    points = {"xq1": {"ic": 1e-3, "ib": 1e-6, "gx": 0.05}, "xr1": {"r_dc": 164.2}}
    sources = bench.Sources(0.0)
    text = bench.instrument(netlist, points, ROOM_K, bench.corner_factors("hbt_typ"), sources, cell="cell")
    assert "XQ1 nz_c_XQ1 nz_b_XQ1 nz_e_XQ1 0 npn13G2 Nx=4" in text
    assert "BNZRw1 A A__1" in text and "Cw1 A__1 0 1.5e-15" in text
    assert not any(line.startswith("BNZCw1") for line in text.splitlines())
    assert text.count("trrandom") == 6


def test_instrument_leaves_groups_outside_the_run_noiseless(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\nXQ1 A B E 0 npn13G2 Nx=4\nXR1 E 0 0 rppd w=2e-6 l=1e-6\n"
                       "Rw1 A B 12.5\n.ends\n")
    points = {"xq1": {"ic": 1e-3, "ib": 1e-6, "gx": 0.05}, "xr1": {"r_dc": 164.2}}

    def grouping(name):
        return "device" if name.lower() == "xq1" else "resistors"

    factors = bench.corner_factors("hbt_typ")
    device = bench.instrument(netlist, points, ROOM_K, factors, bench.Sources(0.0, {"device"}), "cell", grouping)
    assert device.count("trrandom") == 4 and "BNZXR1" not in device and "BNZRw1" not in device
    resistors = bench.instrument(netlist, points, ROOM_K, factors, bench.Sources(0.0, {"resistors"}), "cell",
                                 grouping)
    assert resistors.count("trrandom") == 2 and "XQ1 A B E 0 npn13G2 Nx=4" in resistors
    assert "VNZCXQ1" not in resistors
    empty = bench.instrument(netlist, points, ROOM_K, factors, bench.Sources(0.0, set()), "cell", grouping)
    assert "trrandom" not in empty


@pytest.mark.parametrize("line, message", [
    ("XM1 A B 0 0 sg13_lv_nmos w=1u l=0.13u", "no device"),
    ("XQ1 A B E 0 npn13G2", "sets no nx"),
    ("XQ1 A B E npn13G2 Nx=4", "terminals"),
    ("XQ1 A B E 0 npn13G2 Nx=12", "1 to 10"),
    ("XR1 A B 0 rppd w=2e-6", "sets no l"),
    ("L1 A B 1n", "no kind"),
    ("R1 A B abc", "not a number"),
    ("R1 A B 0", "value"),
])
def test_instrument_refuses_unread_instances(tmp_path, line, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell A B\n{line}\n.ends\n")
    with pytest.raises(bench.NoiseBenchError, match=message):
        bench.read_cell(netlist, "cell")


def test_noise_run_refuses_a_group_without_elements(tmp_path):
    netlist = ROOT / "netlists" / "ff_mixer.spice"
    _, elements = bench.read_cell(netlist)
    points = {element["name"].lower(): {"ic": 1e-3, "ib": 1e-5, "gx": 0.05, "r_dc": 100.0} for element in elements}
    setup = {"temperature_k": ROOM_K, "factors": bench.corner_factors("hbt_typ"), "points": points}
    with pytest.raises(bench.NoiseBenchError, match="other"):
        bench.noise_run(tmp_path, tmp_path / "header.spice", netlist, setup, active={"other", "tails"})
    assert not (tmp_path / "noise.sp").exists()


def test_instrument_refuses_a_missing_operating_point(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\nXQ1 A B 0 0 npn13G2 Nx=4\n.ends\n")
    with pytest.raises(bench.NoiseBenchError, match="operating point"):
        bench.instrument(netlist, {"xq1": {"ic": 1e-3, "ib": 1e-6}}, ROOM_K, bench.corner_factors("hbt_typ"),
                         bench.Sources(0.0), cell="cell")


# ngspice

def test_trrandom_density_and_seed():
    """A gaussian trrandom source of rms 1 has the one-sided density 2 step, and a seed repeats it."""
    deck = ("V1 a 0 dc 0 trrandom(2 10p 0 1 0)\nR1 a 0 1\n.option seed=3\n.control\nset wr_singlescale\n"
            "set wr_vecnames\nset numdgt=12\ntran 10p 1u 0 10p\nlinearize\nwrdata out.txt v(a)\n.endc\n")
    records = []
    for run in ("first", "second"):
        spice.run(deck, BUILD / f"trrandom_{run}")
        records.append(read_wrdata(BUILD / f"trrandom_{run}" / "out.txt"))
    assert np.array_equal(records[0][1]["v(a)"], records[1][1]["v(a)"])
    time, columns = records[0]
    spectrum = coherent_spectrum(time, columns["v(a)"], ())
    density, bins = band_density(spectrum, 50e6, 2e9)
    assert 10 * math.log10(density / 2e-11) == pytest.approx(0.0, abs=3 * spread_db(bins))


def test_first_seed_wins():
    """ngspice keeps the first of two .option seed lines, which the bench's deck relies on."""
    body = ("V1 a 0 dc 0 trrandom(2 10p 0 1 0)\nR1 a 0 1\n.control\nset wr_singlescale\nset numdgt=12\n"
            "set wr_vecnames\ntran 10p 1n 0 10p\nlinearize\nwrdata out.txt v(a)\n.endc\n")
    records = {}
    for name, seeds in (("3", (3,)), ("7", (7,)), ("3_7", (3, 7)), ("7_3", (7, 3))):
        deck = "".join(f".option seed={seed}\n" for seed in seeds) + body
        spice.run(deck, BUILD / f"seed_{name}")
        records[name] = read_wrdata(BUILD / f"seed_{name}" / "out.txt")[1]["v(a)"]
    assert not np.array_equal(records["3"], records["7"])
    assert np.array_equal(records["3_7"], records["3"])
    assert np.array_equal(records["7_3"], records["7"])


def short_bench_run(folder, header_seed):
    """The bench's deck over a 200 ns window from a header that sets its own seed."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f".lib {kit.kit_dir() / 'libs.tech' / 'ngspice' / 'models' / library} {section}"
             for library, section in spice.libraries("tt")]
    header.write_text("\n".join(lines + [f".option seed={header_seed}", ".temp 27", ".param vdd=1.2"]) + "\n")
    netlist = ROOT / "netlists" / "ff_mixer.spice"
    setup, _ = bench.prepare(folder, header, netlist)
    bench.noise_run(folder, header, netlist, setup, settle_s=bench.LEAD_S, window_s=200e-9)
    lines, _ = bench.measure(folder, settle_s=bench.LEAD_S, window_s=200e-9)
    return dict(line.split(" = ") for line in lines)


def test_two_runs_give_the_same_figure():
    """Two headers with different seeds: the bench's seed holds the draw, so the figures agree to the digit."""
    first = short_bench_run(BUILD / "bench_seed_1", 1)
    second = short_bench_run(BUILD / "bench_seed_5", 5)
    print(first)
    assert int(first["band_bins"]) == 17
    assert first == second


ONE_POINT = "Vcc vcc 0 1.5\nVb bias 0 0.965 ac 1\nX1 vcc bias out one_point\n"
DEVICE_TERMS = ("ic", "ib", "rb", "rbi", "re")


def one_point_noise():
    """.noise of the one-point circuit over the band, and its operating point."""
    netlist = CASES / "one_point.spice"
    terms = "\n".join(f"let {term} = mean(onoise_q.x1.xq1.qnpn13g2_{term}^2)\nprint {term}"
                      for term in DEVICE_TERMS + ("rbp",))
    deck = (ONE_POINT + ".control\nop\n" + "\n".join(bench.point_requests(netlist, "x1", cell="one_point"))
            + "\nnoise v(out) Vb lin 11 50meg 150meg 1\nsetplot noise1\n"
            + "let total = mean(onoise_spectrum^2)\nprint total\n" + terms + "\n.endc\n")
    figures = spice.run(deck, BUILD / "noise", netlists=[netlist])
    points = bench.read_points((BUILD / "noise" / "ngspice.out").read_text(), "x1")
    return figures, points


def one_point_transient(points, folder, grouping, active, window):
    netlist = CASES / "one_point.spice"
    sources = bench.Sources(10e-9, active)
    text = bench.instrument(netlist, points, ROOM_K, bench.corner_factors("hbt_typ"), sources,
                            cell="one_point", grouping=grouping)
    (BUILD / folder).mkdir(parents=True, exist_ok=True)
    (BUILD / folder / "cell.spice").write_text(text)
    step = bench.STEP_S
    deck = (ONE_POINT + f".option seed={bench.SEED}\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"set numdgt=12\ntran {step:g} {20e-9 + window:.6e} 20e-9 {step:g}\nlinearize\n"
            "wrdata out.txt v(out)\n.endc\n")
    spice.run(deck, BUILD / folder, netlists=[BUILD / folder / "cell.spice"])
    time, columns = read_wrdata(BUILD / folder / "out.txt")
    return band_density(coherent_spectrum(time, columns["v(out)"], ()), 50e6, 150e6)


def test_one_point_against_noise_analysis():
    """Quad A's device at 2.7 mA: the transient's density lies within 1.5 dB of .noise.

    The VBIC flicker noise lies 40 dB under the total at 50 MHz, so the band holds white noise alone.
    """
    figures, points = one_point_noise()
    assert points["xq1"]["ic"] == pytest.approx(2.7e-3, rel=0.05)
    device = sum(figures[term] for term in DEVICE_TERMS)

    def grouping(name):
        return "device" if name.lower() == "xq1" else "resistors"

    density, bins = one_point_transient(points, "total", grouping, None, 2e-6)
    alone, _ = one_point_transient(points, "device", grouping, {"device"}, 1e-6)
    total_db = 10 * math.log10(density / figures["total"])
    device_db = 10 * math.log10(alone / device)
    print(f"total {total_db:+.2f} dB over {bins} bins, device {device_db:+.2f} dB, "
          f"rbp {100 * figures['rbp'] / figures['total']:.1f} % of .noise")
    assert abs(total_db) < 1.5
    assert abs(device_db) < 1.5
