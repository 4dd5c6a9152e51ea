import importlib.util
import math

import pytest

from conftest import ROOT


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


share = study("wiring_share")

CELL = """* ff_mixer, extracted by Magic
.subckt ff_mixer VCC GND RFP RFN LOP LON IFP IFN IREF
X1 RFP xap cap_cmim l=57.74u w=57.74u
X2 xap RFP cap_cmim l=57.74u w=57.74u
X3 RFN xan cap_cmim l=57.74u w=57.74u
X4 RFN xan cap_cmim l=57.74u w=57.74u
X5 RFP xbp cap_cmim l=31.62u w=31.62u
X6 RFN xbn cap_cmim l=31.62u w=31.62u
X7 LOP bp cap_cmim l=36.51u w=36.51u
X8 eap xap GND rppd l=1u w=2u b=0
X9 ean xan GND rppd l=1u w=2u b=0
X10 mid_p xbp GND rppd l=1u w=2u b=0
X11 ebp mid_p GND rppd l=1u w=2u b=0
X12 mid_n xbn GND rppd l=1u w=2u b=0
X13 ebn mid_n GND rppd l=1u w=2u b=0
X14 GND GND GND rppd l=1u w=2u b=0
XQA1 IFP bp eap GND npn13g2 nx=4
XQB1 IFN bp ebp GND npn13g2 nx=1
Cw0 GND eap 3.8e-14
Cw1 ean eap 2.6e-14
Cw2 ean ebp 2.4e-14
Cw3 ebn ebp 2.0e-14
Cw4 RFP xap 1.9e-14
Cw5 RFP xbp 2.7e-15
Cw6 RFN ebp 1.3e-16
Cw7 RFP bp 2.2e-16
Cw8 GND xbn 5.0e-15
Cw9 eap xbp 1.0e-16
.ends ff_mixer
"""


def names(lines):
    return sorted(line.split()[0] for line in lines)


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    return {line.split()[0]: line for line in new if line not in old}


def test_a_group_takes_out_every_cw_line_of_its_nets_and_no_other():
    text, removed = share.remove_wiring(CELL, ("eap", "ean"))
    assert names(removed) == ["Cw0", "Cw1", "Cw2", "Cw9"]
    kept = [line for line in CELL.splitlines() if line.split()[0] not in ("Cw0", "Cw1", "Cw2", "Cw9")]
    assert text.splitlines() == kept


def test_a_scaled_group_keeps_its_lines_at_that_share_and_no_other_line_changes():
    # a quarter, so that a swap of the share and its complement shows
    text, before = share.scale_wiring(CELL, ("eap", "ean"), 0.25)
    assert names(before) == ["Cw0", "Cw1", "Cw2", "Cw9"]
    lines = changed(CELL, text)
    assert sorted(lines) == ["Cw0", "Cw1", "Cw2", "Cw9"]
    assert lines["Cw0"] == "Cw0 GND eap 9.5e-15" and lines["Cw9"] == "Cw9 eap xbp 2.5e-17"
    assert len(text.splitlines()) == len(CELL.splitlines())


@pytest.mark.parametrize("factor", [0.0, 1.0, 1.5])
def test_a_scale_outside_zero_to_one_fails(factor):
    with pytest.raises(share.NetlistError, match="between 0 and 1"):
        share.scale_wiring(CELL, ("eap",), factor)


def test_a_scaled_net_with_no_cw_line_fails():
    with pytest.raises(share.NetlistError, match="no Cw line touches"):
        share.scale_wiring(CELL, ("eap", "nokit_net"), 0.5)


def test_group_nets_are_read_without_regard_to_case():
    _, removed = share.remove_wiring(CELL, ("rfp", "RFN"))
    assert names(removed) == ["Cw4", "Cw5", "Cw6", "Cw7"]


def test_the_couplings_group_takes_out_only_lines_between_two_emitter_nodes():
    text, removed = share.remove_wiring(CELL, ("eap", "ean", "ebp", "ebn"), between=True)
    assert names(removed) == ["Cw1", "Cw2", "Cw3"]
    for kept in ("Cw0 GND eap", "Cw6 RFN ebp", "Cw9 eap xbp"):
        assert kept in text


def test_every_takes_out_all_cw_lines_and_nothing_else():
    text, removed = share.remove_wiring(CELL, every=True)
    assert len(removed) == 10
    assert "Cw" not in text
    assert len(text.splitlines()) == len(CELL.splitlines()) - 10


def test_a_net_with_no_cw_line_fails():
    with pytest.raises(share.NetlistError, match="vb"):
        share.remove_wiring(CELL, ("bp", "vb"))


def test_a_netlist_without_cw_lines_fails():
    plain = "".join(line + "\n" for line in CELL.splitlines() if not line.startswith("Cw"))
    with pytest.raises(share.NetlistError, match="no Cw"):
        share.remove_wiring(plain, ("eap",))
    with pytest.raises(share.NetlistError, match="no Cw"):
        share.remove_wiring(plain, every=True)


def test_couplings_that_join_none_of_the_group_fail():
    with pytest.raises(share.NetlistError, match="joins two"):
        share.remove_wiring(CELL, ("xap", "xbn"), between=True)


def test_the_path_of_quad_b_runs_through_the_inner_node_of_r_eb():
    sides = share.path_nets(CELL, "b")
    assert sides == {"p": {"xbp", "mid_p", "ebp"}, "n": {"xbn", "mid_n", "ebn"}}


def test_cutting_quad_b_grounds_its_coupling_capacitors_and_its_pin_couplings_only():
    text, moved = share.cut(CELL, "b", {"p": complex(480, -50), "n": complex(400, 30)})
    assert sorted(moved) == ["Cw5", "Cw6", "X5", "X6"]
    lines = changed(CELL, text)
    assert lines["X5"] == "X5 GND xbp cap_cmim l=31.62u w=31.62u"
    assert lines["X6"] == "X6 GND xbn cap_cmim l=31.62u w=31.62u"
    assert lines["Cw5"] == "Cw5 GND xbp 2.7e-15"
    assert lines["Cw6"] == "Cw6 GND ebp 1.3e-16"
    for kept in ("X1 RFP xap", "X2 xap RFP", "X3 RFN xan", "Cw4 RFP xap", "Cw7 RFP bp", "Cw9 eap xbp"):
        assert kept in text


def test_the_cut_puts_each_sides_impedance_at_its_pin():
    text, _ = share.cut(CELL, "b", {"p": complex(480, -50), "n": complex(400, 30)})
    omega = 2 * math.pi * 2.41e9
    loads = {line.split()[0]: line.split() for line in text.splitlines() if "cut_" in line}
    assert loads["Rcut_p"][1:3] == ["RFP", "cut_p"] and float(loads["Rcut_p"][3]) == 480
    assert loads["Ccut_p"][1:3] == ["cut_p", "GND"]
    assert float(loads["Ccut_p"][3]) == pytest.approx(1 / (omega * 50), rel=1e-5)
    assert loads["Rcut_n"][1:3] == ["RFN", "cut_n"] and float(loads["Rcut_n"][3]) == 400
    assert float(loads["Lcut_n"][3]) == pytest.approx(30 / omega, rel=1e-5)
    assert text.index("Lcut_n") < text.index(".ends")


def test_cutting_quad_a_moves_both_orders_of_its_capacitors():
    text, moved = share.cut(CELL, "a", {"p": complex(55, -10), "n": complex(55, -11)})
    assert sorted(moved) == ["Cw4", "X1", "X2", "X3", "X4"]
    lines = changed(CELL, text)
    assert lines["X2"] == "X2 xap GND cap_cmim l=57.74u w=57.74u"
    assert "X5 RFP xbp" in text and "Cw5 RFP xbp" in text


def test_a_cut_needs_no_cw_lines():
    plain = "".join(line + "\n" for line in CELL.splitlines() if not line.startswith("Cw"))
    _, moved = share.cut(plain, "b", {"p": complex(480, -50), "n": complex(480, -50)})
    assert sorted(moved) == ["X5", "X6"]


def test_a_quad_without_a_coupling_capacitor_on_a_side_fails():
    lopsided = CELL.replace("X6 RFN xbn cap_cmim", "X6 IFN xbn cap_cmim")
    with pytest.raises(share.NetlistError, match="side n"):
        share.cut(lopsided, "b", {"p": complex(480, -50), "n": complex(480, -50)})


def test_a_path_without_a_resistor_to_its_emitter_fails():
    with pytest.raises(share.NetlistError, match="ebn"):
        share.path_nets(CELL.replace("X13 ebn mid_n", "X13 IFN mid_n"), "b")


def test_a_load_without_a_positive_real_part_fails():
    with pytest.raises(share.NetlistError, match="positive"):
        share.cut(CELL, "b", {"p": complex(-5, -50), "n": complex(480, -50)})


def test_the_probe_sits_between_each_pin_and_the_path():
    text = share.probed(CELL, "a")
    assert "X1 probe_p xap" in text and "X3 probe_n xan" in text and "Cw4 probe_p xap" in text
    assert "Vprobe_p RFP probe_p 0" in text and "Vprobe_n RFN probe_n 0" in text


@pytest.mark.parametrize("alone_a, alone_b, depth, quad", [(13.0, 6.0, 10.0, "A"), (6.0, 13.0, 10.0, "B")])
def test_the_depth_is_taken_against_the_better_quad_in_either_order(alone_a, alone_b, depth, quad):
    assert share.cancellation(23.0, alone_a, alone_b) == (pytest.approx(depth), quad)


def store(figures, bounds=()):
    runs = []
    for row, value in figures.items():
        level = {"name": "high", "dbm": -37.0, "iip3": value, "bound": row in bounds}
        runs.append({"row": row, "corner": "tt", "iip3": value, "bound": row in bounds, "levels": [level]})
    return {"tag": "t", "corners": ["tt"], "runs": runs}


@pytest.mark.parametrize("extracted_a, extracted_b, schematic_a, schematic_b", [(11.0, 4.0, 5.0, 12.0),
                                                                                (4.0, 11.0, 12.0, 5.0)])
def test_the_stored_depths_take_the_better_quad_in_either_order(extracted_a, extracted_b, schematic_a, schematic_b):
    found = share.depths(store({"as_extracted": 13.0, "extracted_a_alone": extracted_a,
                                "extracted_b_alone": extracted_b, "schematic": 22.0,
                                "schematic_a_alone": schematic_a, "schematic_b_alone": schematic_b}), "tt")
    for figure in ("high", "bench"):
        assert found["extracted"][figure] == (pytest.approx(2.0), "A" if extracted_a > extracted_b else "B", "")
        assert found["schematic"][figure] == (pytest.approx(10.0), "A" if schematic_a > schematic_b else "B", "")


@pytest.mark.parametrize("bounds, reading", [(("schematic",), "at least"), (("schematic_b_alone",), "at most"),
                                             (("schematic_a_alone",), ""),
                                             (("schematic", "schematic_b_alone"), "bounds only")])
def test_a_bound_says_which_way_the_depth_may_lie(bounds, reading):
    found = share.depths(store({"as_extracted": 13.0, "extracted_a_alone": 11.0, "extracted_b_alone": 4.0,
                                "schematic": 22.0, "schematic_a_alone": 5.0, "schematic_b_alone": 12.0},
                               bounds), "tt")
    assert found["schematic"]["high"][2] == reading
    assert found["extracted"]["high"][2] == ""
