import math
import re

import numpy as np
import pytest

from bout import kit, spice
from bout.analysis import budget, pair

V_B = 1.0
V_LO = 0.166
IF_PEAK = 0.1

# rppd of about 42 ohm and rsil of about 42 ohm at tt
GEOMETRIES = {"rppd": (10e-6, 1.35e-6), "rsil": (2e-6, 10.77e-6)}


@pytest.fixture(scope="module")
def quad_a(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    return budget.budget_rows(V_B, V_LO, 4, 3e-3, 4, 3e-3, IF_PEAK, ["tt"], folder)[0]


def row_at(figures, v_b=V_B, v_lo_pk=V_LO, if_peak=IF_PEAK):
    return budget.budget_row(figures["corner"], figures["v_be"], figures["v_tail_min"], figures["v_bc_max"],
                             v_b, v_lo_pk, if_peak)


def model_copy(tmp_path, old, new):
    text = budget.resistors_model().read_text()
    assert text.count(old) == 1
    path = tmp_path / "resistors_mod.lib"
    path.write_text(text.replace(old, new))
    return path


# device figures

@pytest.mark.parametrize("temp_c, expected", [(-40.0, 0.89), (27.0, 0.83), (85.0, 0.78)])
def test_v_be_of_the_plan(tmp_path, temp_c, expected):
    assert budget.v_be(4, 1.5e-3, "tt", tmp_path, temp_c=temp_c) == pytest.approx(expected, abs=0.010)


def test_v_be_against_the_saturation_law(tmp_path):
    text = (kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    body = text[text.index(".subckt npn13G2 "):]
    match = re.search(r"^\+\s*is\s*=\s*'([^']+)'", body, re.MULTILINE)
    assert match, "npn13G2 has no is"
    saturation = pair._arithmetic(match.group(1).replace("Nx", "4.0").replace("vbic_is", "1.0"))
    ohmic = pair.npn13g2_ohmic(4)

    def hand(current):
        return ohmic["nf"] * pair.thermal_voltage(27.0) * math.log(current / saturation) + current * ohmic["re"]

    # a factor 2 in current moves the hand figure by n V_T ln 2 = 18 mV, twice this bound
    bound = 0.009
    simulated = budget.v_be(4, 1.5e-3, "tt", tmp_path)
    assert simulated == pytest.approx(hand(1.5e-3), abs=bound)
    assert abs(simulated - hand(3e-3)) > bound and abs(simulated - hand(0.75e-3)) > bound


def test_tail_v_min_against_half_the_step(tmp_path):
    coarse = budget.tail_v_min(4, 3e-3, "tt", tmp_path / "coarse", step_v=1e-3)
    fine = budget.tail_v_min(4, 3e-3, "tt", tmp_path / "fine", step_v=0.5e-3)
    assert 0 < coarse < budget.TAIL_REFERENCE_V
    assert coarse == pytest.approx(fine, abs=0.25e-3)


def test_row_arithmetic(quad_a):
    assert quad_a["lower_bound"] == pytest.approx(quad_a["v_be"] + quad_a["v_tail_min"])
    assert quad_a["tail_v_ce"] == pytest.approx(V_B - quad_a["v_be"])
    assert quad_a["v_bc"] == pytest.approx(V_B + V_LO - (1.2 - IF_PEAK))
    assert quad_a["upper_margin"] == pytest.approx(quad_a["v_bc_max"] - quad_a["v_bc"])
    assert 0.7 < quad_a["v_be"] < 1.0 and 0 < quad_a["v_bc_max"] < 1.2


# bounds, 1 mV either side

@pytest.mark.parametrize("offset, passes", [(-1e-3, False), (1e-3, True)])
def test_lower_bound_edge(quad_a, offset, passes):
    row = row_at(quad_a, v_b=quad_a["lower_bound"] + offset)
    assert row["lower_pass"] is passes
    assert row["lower_margin"] == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_upper_bound_edge(quad_a, offset, passes):
    v_lo = quad_a["v_bc_max"] + 1.2 - IF_PEAK - V_B + offset
    row = row_at(quad_a, v_lo_pk=v_lo)
    assert row["upper_pass"] is passes
    assert row["upper_margin"] == pytest.approx(-offset, abs=1e-9)


# least margin and best pair, both orders

def synthetic(corner, v_tail_min, v_bc_max):
    return budget.budget_row(corner, 0.85, v_tail_min, v_bc_max, V_B, V_LO, IF_PEAK)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_either_order(order):
    rows = [synthetic("tt", 0.10, 0.60), synthetic("slow_hot", 0.12, 0.55)][::order]
    assert budget.least_margin(rows, "lower")["corner"] == "slow_hot"
    assert budget.least_margin(rows, "upper")["corner"] == "slow_hot"
    rows = [synthetic("tt", 0.12, 0.55), synthetic("fast_cold", 0.10, 0.60)][::order]
    assert budget.least_margin(rows, "lower")["corner"] == "tt"
    assert budget.least_margin(rows, "upper")["corner"] == "tt"


def drift_row(material, law, change):
    return {"material": material, "law": law, "change": change, "r_cold": 40.0, "r_hot": 41.0, "tc_ppm": 200.0,
            "cold_c": -40.0, "hot_c": 85.0}


@pytest.mark.parametrize("order", [1, -1])
def test_best_pair_either_order(order):
    rows = [drift_row("rppd", "ptat", 0.03), drift_row("rsil", "constant", -0.02)][::order]
    assert budget.r_e_material(rows)["choice"] == "rsil"
    assert budget.iref_law(rows, 6e-3)["choice"] == "constant"
    rows = [drift_row("rppd", "ptat", -0.02), drift_row("rsil", "constant", 0.03)][::order]
    assert budget.r_e_material(rows)["choice"] == "rppd"
    assert budget.iref_law(rows, 6e-3)["choice"] == "ptat"


@pytest.mark.parametrize("order", [1, -1])
def test_tone_check_takes_the_worst_corner(order):
    rows = [synthetic("tt", 0.10, 0.60), synthetic("slow_hot", 0.10, 0.50)][::order]
    plan = budget.tone_level_dbm(10.0, -120.0, 5.0, rows)
    assert plan["corner"] == "slow_hot"
    assert plan["v_bc_max"] == pytest.approx(0.50)


# tone level

def test_tone_level_hand_calculation():
    rows = [synthetic("tt", 0.10, 0.60)]
    plan = budget.tone_level_dbm(10.0, -120.0, 5.0, rows)
    # IM3 = 2 (P - IIP3) = -90 dBc, 30 dB over the floor, at P = -35 dBm; the top level is 3 dB higher
    assert plan["level_dbm"] == pytest.approx(-35.0)
    assert plan["im3_dbc"] == pytest.approx(-90.0)
    assert plan["top_dbm"] == pytest.approx(-32.0)
    # -32 dBm across 100 ohm is 11.23 mV peak per tone, 19.98 mV at the IF after 5 dB
    assert plan["if_peak_top"] == pytest.approx(math.sqrt(0.2 * 10 ** -3.2) * 10 ** 0.25, rel=1e-9)
    assert plan["if_peak_top"] == pytest.approx(0.01998, abs=1e-5)
    assert plan["passes"]


@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_tone_top_level_edge(offset, passes):
    swing = budget.two_tone_if_peak(-32.0, 5.0)
    v_bc_max = V_B + V_LO - 1.2 + swing - offset
    plan = budget.tone_level_dbm(10.0, -120.0, 5.0, [synthetic("tt", 0.10, v_bc_max)])
    assert plan["passes"] is passes
    assert (plan["allowed_top_dbm"] >= plan["top_dbm"]) is passes


# resistors

def test_resistor_tc_of_the_kit():
    assert budget.resistor_tc("rppd")["tc1"] == pytest.approx(170e-6)
    assert budget.resistor_tc("rsil")["tc1"] == pytest.approx(3100e-6)
    assert budget.resistor_tc("rsil")["tc2"] == pytest.approx(0.3e-6)


def test_resistor_tc_as_expression(tmp_path):
    path = model_copy(tmp_path, "+tc1=170e-6", "+tc1 = '1.7e-4*1'")
    assert budget.resistor_tc("rppd", model=path)["tc1"] == pytest.approx(170e-6)


def test_rsil_follows_its_tc(tmp_path):
    # rsil's contacts carry the body's coefficients, so the whole value follows the body's law
    tc = budget.resistor_tc("rsil")
    w, l = GEOMETRIES["rsil"]
    values = {t: budget.resistor_ohm("rsil", w, l, "tt", tmp_path / f"t{t}", temp_c=t) for t in (-40.0, 85.0)}

    def law(t):
        return 1 + tc["tc1"] * (t - 27.0) + tc["tc2"] * (t - 27.0) ** 2

    assert values[85.0] / values[-40.0] == pytest.approx(law(85.0) / law(-40.0), rel=5e-3)


def test_drift_and_choice(tmp_path):
    drift = budget.gm_re_drift(GEOMETRIES, tmp_path)
    assert len(drift) == 4
    for row in drift:
        expected = 1.0 if row["law"] == "ptat" else (273.15 - 40) / (273.15 + 85)
        assert row["gm_ratio"] == pytest.approx(expected)
        assert row["change"] == pytest.approx(row["gm_ratio"] * row["r_hot"] / row["r_cold"] - 1)
    least = min(drift, key=lambda row: abs(row["change"]))
    material = budget.r_e_material(drift)
    law = budget.iref_law(drift, 6.4e-3)
    assert (material["choice"], law["choice"]) == (least["material"], least["law"])
    assert f"{100 * least['change']:+.2f} %" in material["reason"]
    # a PTAT supply of 6.4 mA at 27 C reaches 7.64 mA at 85 C
    assert law["supply_hot_a"]["ptat"] == pytest.approx(6.4e-3 * 358.15 / 300.15)
    assert law["within_limit"] == {"ptat": False, "constant": True}


# missing or garbled input

@pytest.mark.parametrize("call", [
    lambda folder: budget.v_be(4, 1.5e-3, "nokit", folder),
    lambda folder: budget.tail_v_min(4, 1.5e-3, "nokit", folder),
    lambda folder: budget.v_bc_max(4, 1.5e-3, "nokit", folder),
    lambda folder: budget.resistor_ohm("rppd", 2e-6, 1e-6, "nokit", folder),
    lambda folder: budget.budget_rows(V_B, V_LO, 4, 3e-3, 4, 3e-3, IF_PEAK, ["tt", "nokit"], folder),
])
def test_unknown_corner(tmp_path, call):
    with pytest.raises(spice.SpiceError, match="nokit"):
        call(tmp_path)
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("call", [
    lambda folder: budget.v_be(4, -1.5e-3, "tt", folder),
    lambda folder: budget.tail_v_min(4, 0.0, "tt", folder),
    lambda folder: budget.v_bc_max(0, 1.5e-3, "tt", folder),
    lambda folder: budget.v_be(4, float("nan"), "tt", folder),
    lambda folder: budget.resistor_ohm("rppd", -2e-6, 1e-6, "tt", folder),
    lambda folder: budget.resistor_ohm("rhigh", 2e-6, 1e-6, "tt", folder),
    lambda folder: budget.budget_rows(V_B, V_LO, 4, 3e-3, 4, 3e-3, IF_PEAK, [], folder),
    lambda folder: budget.least_margin([], "lower"),
    lambda folder: budget.least_margin([synthetic("tt", 0.1, 0.6)], "middle"),
    lambda folder: budget.tone_level_dbm(10.0, 5.0, 5.0, [synthetic("tt", 0.1, 0.6)]),
    lambda folder: budget.tone_level_dbm(10.0, -120.0, 5.0, []),
    lambda folder: budget.iref_law([drift_row("rppd", "ptat", 0.0)], -1e-3),
    lambda folder: budget.r_e_material([drift_row("rppd", "ptat", 0.0)], law="bandgap"),
])
def test_bad_argument(tmp_path, call):
    with pytest.raises(ValueError):
        call(tmp_path)


def test_unreachable_current_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        budget.v_be(1, 1.0, "tt", tmp_path)


@pytest.mark.parametrize("old, new", [("+tc1=170e-6", ""), ("+tc1=170e-6", "+tc1=abc*"),
                                      (".subckt rppd 1 2 bn", ".subckt rppdx 1 2 bn")])
def test_model_without_tc(tmp_path, old, new):
    with pytest.raises(kit.KitError):
        budget.resistor_tc("rppd", model=model_copy(tmp_path, old, new))


def test_model_file_missing(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        budget.resistor_tc("rsil", model=tmp_path / "absent.lib")


def fake_run(sweep_text, figures):
    def run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        if sweep_text is not None:
            (folder / "tail.txt").write_text(sweep_text)
        return dict(figures)
    return run


@pytest.mark.parametrize("sweep_text, figures", [
    (None, {"vbe": 0.86}),
    ("v-sweep ic\n0 1e-3\n0.001 1.1e-3\n", {"vbe": 0.86}),
    ("v-sweep ic\n" + "".join(f"{v:.3f} {3e-3 if v > 0.1 else 'nan'}\n" for v in np.arange(0, 0.6005, 0.001)),
     {"vbe": 0.86}),
    ("v-sweep ic\n" + "".join(f"{v:.3f} 3e-3\n" for v in np.arange(0, 0.6005, 0.001)), {}),
])
def test_garbled_sweep(tmp_path, monkeypatch, sweep_text, figures):
    monkeypatch.setattr(spice, "run", fake_run(sweep_text, figures))
    with pytest.raises(spice.SpiceError):
        budget.tail_v_min(4, 3e-3, "tt", tmp_path)


def test_flat_sweep_has_no_edge(tmp_path, monkeypatch):
    flat = "v-sweep ic\n" + "".join(f"{v:.3f} 3e-3\n" for v in np.arange(0, 0.6005, 0.001))
    monkeypatch.setattr(spice, "run", fake_run(flat, {"vbe": 0.86}))
    with pytest.raises(spice.SpiceError, match="inside the band"):
        budget.tail_v_min(4, 3e-3, "tt", tmp_path)
