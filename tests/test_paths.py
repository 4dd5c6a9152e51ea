import json
import subprocess
import sys

import klayout.db as db
import pytest

from bout.checks import CheckError, paths
from conftest import ROOT

CELL = "ts_path_case"


def build_network(wires=(), resistors=(), npns=(), ports=("A", "B", "SUB"), cell=CELL):
    """A network in the extractor's shape; a node's net is its name up to the first __."""
    network = {"cell": cell, "ports": list(ports), "nodes": {}, "wires": [], "devices": [],
               "capacitors": []}

    def node(name):
        network["nodes"].setdefault(name, {"net": name.split("__")[0], "xy": [0.0, 0.0]})
        return name

    for name in list(ports) + ["SUB"]:
        node(name)
    for number, (a, b, ohm) in enumerate(wires):
        network["wires"].append({"name": f"Rw{number}", "a": node(a), "b": node(b), "ohm": ohm})
    for name, first, second, ohm in resistors:
        network["devices"].append({"name": name, "model": "rppd", "ohm": ohm,
                                   "terminals": {"1": node(first), "2": node(second), "bn": "SUB"}})
    for name, collector, base, emitter in npns:
        network["devices"].append({"name": name, "model": "npn13G2",
                                   "terminals": {"C": node(collector), "B": node(base), "E": node(emitter),
                                                 "bn": "SUB"}})
    network["capacitors"].append({"name": "Cw0", "a": ports[0], "b": "SUB", "farad": 1e-15})
    return network


def path(name, start, end, group="g"):
    return {"name": name, "from": start, "to": end, "group": group}


def two_units(first_ohm, second_ohm):
    """A to B through R1 and A to C through R2, each behind 0.5 ohm of wire."""
    network = build_network(
        wires=[("A", "A__R1_1", 0.5), ("A", "A__R2_1", 0.5)],
        resistors=[("R1", "A__R1_1", "B__R1_2", first_ohm), ("R2", "A__R2_1", "C__R2_2", second_ohm)],
        ports=("A", "B", "C", "SUB"))
    return network, [path("p1", "A", "R1.2"), path("p2", "A", "R2.2")]


def by_name(network, entries):
    return {item["name"]: item for item in paths.measure_paths(network, entries)}


# group spread

@pytest.mark.parametrize("first, second", [(99.5, 100.49), (100.49, 99.5)])
def test_spread_just_under_the_limit_passes(first, second):
    lines, found = paths.path_report(*two_units(first, second))
    assert found == []
    assert any("group g: 2 paths, spread 0.990 %" in line for line in lines), "\n".join(lines)


@pytest.mark.parametrize("first, second, larger, smaller", [
    (100.51, 99.5, "p1", "p2"), (99.5, 100.51, "p2", "p1"),
])
def test_spread_just_over_the_limit_is_one_finding(first, second, larger, smaller):
    _, found = paths.path_report(*two_units(first, second))
    assert len(found) == 1
    assert found[0].startswith(f"{CELL}: group g spreads 1.010 %")
    assert f"{larger} 101.0100 ohm against {smaller} 100.0000 ohm" in found[0]


@pytest.mark.parametrize("first, second", [(99.5, 100.5), (100.5, 99.5)])
def test_spread_of_exactly_one_percent_passes(first, second):
    assert paths.path_report(*two_units(first, second))[1] == []


def test_groups_are_matched_apart():
    network, entries = two_units(99.5, 120.0)
    entries = [path("p1", "A", "R1.2", "left"), path("p2", "A", "R2.2", "right")]
    lines, found = paths.path_report(network, entries)
    assert found == []
    assert f"{CELL}: group left: one path (p1), nothing to match" in lines
    assert f"{CELL}: group right: one path (p2), nothing to match" in lines


# resistance against closed forms

def test_two_units_in_parallel():
    # hand calculation: 100 || 100 = 50 ohm of devices, 0.5 ohm of wire in series = 1 % of that
    network = build_network(
        wires=[("A", "A__stub", 0.5), ("A__stub", "A__RA1_1", 0.0), ("A__stub", "A__RA2_1", 0.0),
               ("B", "B__RA1_2", 0.0), ("B", "B__RA2_2", 0.0)],
        resistors=[("RA1", "A__RA1_1", "B__RA1_2", 100.0), ("RA2", "A__RA2_1", "B__RA2_2", 100.0)])
    result = by_name(network, [path("re", "A", "B")])["re"]
    assert result["total"] == pytest.approx(50.5, rel=1e-12)
    assert result["devices"] == pytest.approx(50.0, rel=1e-12)
    assert result["wiring"] == pytest.approx(0.5, rel=1e-9)
    lines, _ = paths.path_report(network, [path("re", "A", "B")])
    assert "wiring 0.5000 ohm, wiring 1.000 % of the devices" in lines[0]


def test_two_units_in_parallel_each_behind_its_own_wire():
    # hand calculation: (100 + 0.2 + 0.3) || (100 + 0.2 + 0.3) = 50.25 ohm
    network = build_network(
        wires=[("A", "A__RA1_1", 0.2), ("A", "A__RA2_1", 0.2), ("B", "B__RA1_2", 0.3), ("B", "B__RA2_2", 0.3)],
        resistors=[("RA1", "A__RA1_1", "B__RA1_2", 100.0), ("RA2", "A__RA2_1", "B__RA2_2", 100.0)])
    result = by_name(network, [path("re", "A", "B")])["re"]
    assert result["total"] == pytest.approx(50.25, rel=1e-12)
    assert result["devices"] == pytest.approx(50.0, rel=1e-12)


def test_two_units_in_series():
    # hand calculation: 100 + 0.25 + 200 + 0.75 = 301 ohm, 1 ohm of it wire
    network = build_network(
        wires=[("A", "A__R1_1", 0.25), ("M__R1_2", "M__R2_1", 0.0), ("B__R2_2", "B", 0.75)],
        resistors=[("R1", "A__R1_1", "M__R1_2", 100.0), ("R2", "M__R2_1", "B__R2_2", 200.0)])
    result = by_name(network, [path("re", "A", "B")])["re"]
    assert result["total"] == pytest.approx(301.0, rel=1e-12)
    assert result["devices"] == pytest.approx(300.0, rel=1e-12)
    assert result["wiring"] == pytest.approx(1.0, rel=1e-9)


def test_bridge_against_its_closed_form():
    # hand calculation of a balanced bridge with unequal arms: 10 + 20 on both sides, 7 ohm across
    # the middle (which carries nothing) gives 30 || 30 = 15 ohm
    network = build_network(
        wires=[("A", "X", 10.0), ("X", "B", 20.0), ("A", "Y", 10.0), ("Y", "B", 20.0), ("X", "Y", 7.0)],
        ports=("A", "B", "X", "Y", "SUB"))
    assert by_name(network, [path("bridge", "A", "B")])["bridge"]["total"] == pytest.approx(15.0, rel=1e-12)


def test_transistor_carries_no_current():
    network = build_network(
        wires=[("A", "A__R1_1", 0.5)],
        resistors=[("R1", "A__R1_1", "B", 100.0)],
        npns=[("Q1", "A", "C", "B")], ports=("A", "B", "C", "SUB"))
    result = by_name(network, [path("re", "A", "Q1.E")])["re"]
    assert result["total"] == pytest.approx(100.5, rel=1e-12)


def test_path_without_device_reports_its_wiring():
    network = build_network(wires=[("B1", "B1__x", 1.0), ("B1__x", "B1__Q1_B", 2.0)],
                            npns=[("Q1", "C1", "B1__Q1_B", "E1")], ports=("B1", "C1", "E1", "SUB"))
    lines, found = paths.path_report(network, [path("base", "B1", "Q1.B", "base")])
    assert found == []
    assert lines[0] == (f"{CELL}: path base B1 to Q1.B: total 3.0000 ohm, devices 0.0000 ohm, "
                        f"wiring 3.0000 ohm, no device, wiring only")


# ends

@pytest.mark.parametrize("end, message", [
    ("NOWHERE", "NOWHERE is not a node of the network"),
    ("R9.2", "names device R9, which the network lacks"),
    ("R1.E", "names terminal E, which R1 \\(rppd\\) lacks"),
])
def test_end_off_the_network_fails(end, message):
    network, _ = two_units(100.0, 100.0)
    with pytest.raises(CheckError, match=message):
        paths.path_report(network, [path("p1", "A", end)])


def test_ends_without_connection_fail():
    network, _ = two_units(100.0, 100.0)
    network["nodes"]["D"] = {"net": "D", "xy": [1.0, 1.0]}
    with pytest.raises(CheckError, match="path p1: no connection from A"):
        paths.path_report(network, [path("p1", "A", "D")])


def test_ends_joined_only_through_a_transistor_fail():
    network = build_network(npns=[("Q1", "A", "C", "B")], ports=("A", "B", "C", "SUB"))
    with pytest.raises(CheckError, match="no connection"):
        paths.path_report(network, [path("ce", "Q1.C", "Q1.E")])


# files

def write_case(root, network, entries, cell=CELL):
    """An empty GDS with its record in root/gds and the network in root/extract; returns the GDS."""
    (root / "gds").mkdir(exist_ok=True)
    (root / "extract").mkdir(exist_ok=True)
    layout = db.Layout()
    layout.create_cell(cell)
    gds = root / "gds" / f"{cell}.gds"
    layout.write(str(gds))
    record = {"cell": cell, "ports": [], "intent": {"primitive": "test"}}
    if entries is not None:
        record["intent"]["paths"] = entries
    gds.with_suffix(".json").write_text(json.dumps(record))
    if network is not None:
        text = network if isinstance(network, str) else json.dumps(network)
        (root / "extract" / f"{cell}.json").write_text(text)
    return gds


def test_good_case_prints_its_paths_and_passes(tmp_path, capsys):
    gds = write_case(tmp_path, *two_units(99.5, 100.49))
    assert paths.main([str(gds)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 4 and out[-1] == f"{gds}: no finding"
    assert sum(line.startswith(f"{CELL}: path ") for line in out) == 2


def test_finding_makes_main_fail(tmp_path, capsys):
    gds = write_case(tmp_path, *two_units(99.5, 100.51))
    assert paths.main([str(gds)]) == 1
    assert "group g spreads 1.010 %" in capsys.readouterr().out


def test_network_folder_option(tmp_path, capsys):
    gds = write_case(tmp_path, *two_units(100.0, 100.0))
    moved = tmp_path / "elsewhere"
    (tmp_path / "extract").rename(moved)
    assert paths.main([str(gds)]) == 1
    assert paths.main([str(gds), "--network-dir", str(moved)]) == 0


def unknown_wire_end():
    network, _ = two_units(100.0, 100.0)
    network["wires"][0]["b"] = "A__nowhere"
    return network


def resistor_without_ohm():
    network, _ = two_units(100.0, 100.0)
    del network["devices"][1]["ohm"]
    return network


BROKEN_NETWORKS = {
    "missing": (None, "network missing"),
    "empty": ("", "network unreadable"),
    "garbled": ('{"cell": "ts_path_case", "nodes": {', "network unreadable"),
    "unknown_wire_end": (unknown_wire_end(), "wire Rw0 end b is A__nowhere, which is not a node"),
    "resistor_without_ohm": (resistor_without_ohm(), "device R2 \\(rppd\\) has no ohm"),
    "other_cell": (build_network(cell="ts_other"), "the network is of cell ts_other"),
}


@pytest.mark.parametrize("name", list(BROKEN_NETWORKS))
def test_broken_network_fails(tmp_path, capsys, name):
    network, message = BROKEN_NETWORKS[name]
    gds = write_case(tmp_path, network, two_units(100.0, 100.0)[1])
    with pytest.raises(CheckError, match=message):
        paths.findings(gds)
    assert paths.main([str(gds)]) == 1
    assert capsys.readouterr().out.startswith("error: ")


def test_bad_first_file_does_not_stop_the_next(tmp_path, capsys):
    for folder in ("bad", "good"):
        (tmp_path / folder).mkdir()
    bad = write_case(tmp_path / "bad", "{", two_units(100.0, 100.0)[1])
    good = write_case(tmp_path / "good", *two_units(100.0, 100.0))
    assert paths.main([str(bad), str(good)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("error: ") and str(bad) in out[0]
    assert out[-1] == f"{good}: no finding"


@pytest.mark.parametrize("entries", [None, []], ids=["no_paths_key", "empty_paths"])
def test_intent_without_paths_fails(tmp_path, entries):
    gds = write_case(tmp_path, two_units(100.0, 100.0)[0], entries)
    with pytest.raises(CheckError, match="paths"):
        paths.findings(gds)
    assert paths.main([str(gds)]) == 1


def test_runs_as_a_module(tmp_path):
    gds = write_case(tmp_path, *two_units(99.5, 100.51))
    run = subprocess.run([sys.executable, "-m", "bout.checks.paths", str(gds)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1, run.stderr
    assert "group g spreads 1.010 %" in run.stdout


@pytest.mark.parametrize("entries, message", [
    ([path("p1", "A", "R1.2"), path("p1", "A", "R2.2")], "names path p1 twice"),
    ([{"name": "p1", "from": "A", "to": "R1.2"}], "path 0 has no group"),
    ("p1", "not a list"),
], ids=["twice", "no_group", "not_a_list"])
def test_malformed_paths_fail(entries, message):
    with pytest.raises(CheckError, match=message):
        paths.path_report(two_units(100.0, 100.0)[0], entries)


# a mixer-shaped case: each RF pin through its coupling capacitor's plate, four parallel R_EA units
# and a wire to its quad's emitter pair

def mixer_shaped(n_wire_ohm):
    network = build_network(
        wires=[("RFP", "RFP__CA1_1", 2.0), ("RFN", "RFN__CA5_1", 2.0),
               ("XAP", "XAP__RA1_1", 1.0), ("XAN", "XAN__RA5_1", 1.0),
               ("EAP__RA1_2", "EAP", 10.0), ("EAN__RA5_2", "EAN", n_wire_ohm)],
        resistors=[(f"RA{index}", "XAP__RA1_1", "EAP__RA1_2", 164.6) for index in range(1, 5)]
        + [(f"RA{index}", "XAN__RA5_1", "EAN__RA5_2", 164.6) for index in range(5, 9)],
        npns=[("QA1", "IFP", "BP", "EAP"), ("QA3", "IFP", "BN", "EAN")],
        ports=("RFP", "RFN", "XAP", "XAN", "SUB"))
    for name, plus, minus in (("CA1", "RFP__CA1_1", "XAP"), ("CA5", "RFN__CA5_1", "XAN")):
        network["devices"].append({"name": name, "model": "cap_cmim", "terminals": {"1": plus, "2": minus}})
    entries = [path("r_ea_1", "CA1.2", "QA1.E", "r_ea"), path("r_ea_2", "CA5.2", "QA3.E", "r_ea"),
               path("rf_1", "RFP", "CA1.1", "rf"), path("rf_2", "RFN", "CA5.1", "rf")]
    return network, entries


# P's path is 1 + 164.6 / 4 + 10 = 52.15 ohm; N's wire is set for a spread of 0.99 % and 1.01 %
@pytest.mark.parametrize("spread, found_lines", [(0.0099, 0), (0.0101, 1)])
def test_mixer_shaped_paths_on_either_side_of_the_limit(spread, found_lines):
    p_total = 1.0 + 164.6 / 4 + 10.0
    network, entries = mixer_shaped(10.0 + spread * p_total)
    results = {item["name"]: item for item in paths.measure_paths(network, entries)}
    assert results["r_ea_1"]["total"] == pytest.approx(p_total, rel=1e-9)
    assert results["r_ea_1"]["devices"] == pytest.approx(164.6 / 4, rel=1e-9)
    _, found = paths.path_report(network, entries)
    assert len(found) == found_lines
    if found_lines:
        assert "group r_ea spreads 1.010 %" in found[0]


def test_a_path_does_not_pass_through_a_capacitor():
    network, _ = mixer_shaped(10.0)
    with pytest.raises(CheckError, match="no connection"):
        paths.path_report(network, [path("through", "RFP", "QA1.E")])


# listed misses

def miss(group="r_ea", spread=0.05, reason="the quad's row"):
    return {"group": group, "spread": spread, "reason": reason}


def test_listed_miss_within_its_figure_is_printed_not_found():
    network, entries = mixer_shaped(12.0)
    lines, found = paths.path_report(network, entries, [miss(spread=0.0384)])
    assert found == []
    assert any(line.startswith(f"{CELL}: listed miss: group r_ea spreads 3.835 %") and
               line.endswith("; the quad's row") for line in lines)


def test_listed_miss_that_grows_past_its_figure_is_found():
    network, entries = mixer_shaped(12.0)
    _, found = paths.path_report(network, entries, [miss(spread=0.0380)])
    assert len(found) == 1 and "more than the listed miss's 3.800 %" in found[0]


def test_listed_miss_whose_group_keeps_the_limit_is_found():
    network, entries = mixer_shaped(10.0)
    _, found = paths.path_report(network, entries, [miss()])
    assert len(found) == 1 and "take it off the list" in found[0]


@pytest.mark.parametrize("misses, message", [
    ([miss(group="nokit")], "names group nokit"),
    ([miss(), miss()], "a second time"),
    ([miss(spread=0.01)], "which the limit allows"),
    ([miss(reason="")], "reason of path_misses"),
    ({"r_ea": 0.05}, "not a list"),
    ([{"group": "r_ea", "spread": 0.05}], "reason"),
])
def test_malformed_misses_fail(misses, message):
    network, entries = mixer_shaped(12.0)
    with pytest.raises(CheckError, match=message):
        paths.path_report(network, entries, misses)
