import json
import subprocess
import sys

import pytest

from bout.checks import CheckError, symmetry
from conftest import CASES, ROOT

MIXER_NETLIST = CASES / "symmetry" / "ff_mixer_f3eb6c2.spice"
MIXER_INTENT = CASES / "symmetry" / "intent_f3eb6c2.json"
FEMTO = 1e-15


def section(**changes):
    base = {
        "pairs": {"one": ["AP", "AN"], "two": ["bp", "bn"]},
        "total": {"relative": 0.03, "absolute_f": 1e-15},
        "coupling": {"relative": 0.05, "absolute_f": 0.5e-15},
        "differential": {"limit_f": 2e-15, "between": [["one", "two"]]},
        "misses": [],
    }
    return {**base, **changes}


def wires(ground=(), couplings=()):
    """Cw lines in fF: AP and AN carry 100 fF each, bp and bn 10 fF, all balanced unless changed."""
    grounds = {"AP": 98, "AN": 98, "bp": 8, "bn": 8, **dict(ground)}
    links = {("AP", "bp"): 1, ("AN", "bn"): 1, ("AP", "bn"): 1, ("AN", "bp"): 1, **dict(couplings)}
    return [("GND", net, value) for net, value in grounds.items()] + [(a, b, value) for (a, b), value in links.items()]


def netlist_text(capacitors):
    lines = [f"Cw{index} {a} {b} {value}f" for index, (a, b, value) in enumerate(capacitors)]
    return "\n".join(["* a small extracted netlist", ".subckt blk AP AN bp bn GND",
                      "XQ1 AN bp AP GND npn13g2 nx=1", "Rfloat0 net_1 GND 1e12", *lines, ".ends blk", ""])


def write_case(tmp_path, capacitors=None, part=None, text=None, record=None):
    netlist, intent = tmp_path / "blk.spice", tmp_path / "blk.json"
    netlist.write_text(text if text is not None else netlist_text(wires() if capacitors is None else capacitors))
    if record is None:
        record = {"cell": "blk", "intent": {"parasitic_symmetry": section() if part is None else part}}
    intent.write_text(json.dumps(record))
    return netlist, intent


def over(netlist, intent):
    """(rule, pairs) of every judgement over its limit."""
    _, capacitors = symmetry.read_netlist(netlist)
    _, part = symmetry.read_intent(intent)
    return {(result["rule"], result["pairs"]) for result in symmetry.measure(capacitors, part) if result["over"]}


def test_balanced_case_passes(tmp_path, capsys):
    assert symmetry.main([str(path) for path in write_case(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "no finding" in out and "error" not in out


# totals

@pytest.mark.parametrize("net", ["AP", "AN"])
@pytest.mark.parametrize("extra, fails", [(3.09, False), (3.10, True)])
def test_total_relative_limit(tmp_path, net, extra, fails):
    # 3 % of the larger: 3.09 of 103.09 fF is inside, 3.10 of 103.10 fF is past
    found = over(*write_case(tmp_path, wires(ground={net: 98 + extra})))
    assert found == ({("total", ("one",))} if fails else set())


@pytest.mark.parametrize("net", ["bp", "bn"])
@pytest.mark.parametrize("extra, fails", [(0.99, False), (1.01, True)])
def test_total_absolute_floor(tmp_path, net, extra, fails):
    # 3 % of 11 fF is 0.33 fF, so the 1 fF floor decides
    found = over(*write_case(tmp_path, wires(ground={net: 8 + extra})))
    assert found == ({("total", ("two",))} if fails else set())


def test_total_counts_every_line_of_the_net(tmp_path):
    capacitors = wires() + [("AP", "bp", 0.25), ("AP", "bp", 0.25), ("AN", "GND", 0.5)]
    _, lines = symmetry.read_netlist(write_case(tmp_path, capacitors)[0])
    totals, couplings = symmetry.wiring(lines)
    assert totals["ap"] == pytest.approx(100.5 * FEMTO, rel=1e-12)
    assert totals["an"] == pytest.approx(100.5 * FEMTO, rel=1e-12)
    assert couplings[frozenset(("ap", "bp"))] == pytest.approx(1.5 * FEMTO, rel=1e-12)


# couplings

@pytest.mark.parametrize("larger", [("AP", "bp"), ("AN", "bn")])
@pytest.mark.parametrize("extra, fails", [(0.49, False), (0.51, True)])
def test_same_sense_coupling_absolute_floor(tmp_path, larger, extra, fails):
    found = over(*write_case(tmp_path, wires(couplings={larger: 1 + extra})))
    assert found == ({("coupling_same", ("one", "two"))} if fails else set())


@pytest.mark.parametrize("larger", [("AN", "bp"), ("AP", "bn")])
@pytest.mark.parametrize("extra, fails", [(1.05, False), (1.06, True)])
def test_crossed_coupling_relative_limit(tmp_path, larger, extra, fails):
    # 5 % of the larger: 1.05 of 21.05 fF is inside, 1.06 of 21.06 fF is past
    links = {("AP", "bp"): 20, ("AN", "bn"): 20, ("AP", "bn"): 20, ("AN", "bp"): 20}
    found = over(*write_case(tmp_path, wires(couplings={**links, larger: 20 + extra})))
    assert found == ({("coupling_crossed", ("one", "two"))} if fails else set())


# differential

@pytest.mark.parametrize("same, crossed, fails", [
    (1.99, 1, False), (2.01, 1, True), (1, 1.99, False), (1, 2.01, True),
])
def test_differential_limit(tmp_path, same, crossed, fails):
    # balanced couplings of a and b give D = 2 (a - b) against 2 fF
    links = {("AP", "bp"): same, ("AN", "bn"): same, ("AP", "bn"): crossed, ("AN", "bp"): crossed}
    found = over(*write_case(tmp_path, wires(couplings=links)))
    assert found == ({("differential", ("one", "two"))} if fails else set())


# the mixer as drawn at f3eb6c2

def mixer_results():
    _, capacitors = symmetry.read_netlist(MIXER_NETLIST)
    _, part = symmetry.read_intent(MIXER_INTENT)
    return {(result["rule"], result["pairs"]): result for result in symmetry.measure(capacitors, part)}


def test_mixer_fails_on_totals_couplings_and_the_quads_differential(capsys):
    assert symmetry.main([str(MIXER_NETLIST), str(MIXER_INTENT)]) == 1
    results = mixer_results()
    assert {key for key, result in results.items() if result["over"]} == {
        ("total", ("c_a",)), ("total", ("e_a",)), ("total", ("e_b",)), ("total", ("bases",)),
        ("coupling_same", ("c_a", "c_b")), ("coupling_crossed", ("c_a", "c_b")),
        ("coupling_same", ("c_a", "e_a")), ("coupling_crossed", ("e_a", "e_b")),
        ("coupling_same", ("e_a", "bases")), ("coupling_crossed", ("e_a", "bases")),
        ("coupling_same", ("e_b", "bases")), ("differential", ("e_a", "e_b")),
    }
    e_a, e_b = results[("total", ("e_a",))], results[("total", ("e_b",))]
    assert (e_a["p"], e_a["n"]) == pytest.approx((91.2 * FEMTO, 105.4 * FEMTO), abs=0.05 * FEMTO)
    assert (e_b["p"], e_b["n"]) == pytest.approx((70.9 * FEMTO, 59.2 * FEMTO), abs=0.05 * FEMTO)
    crossed = results[("coupling_crossed", ("e_a", "e_b"))]
    assert (crossed["first"], crossed["second"]) == pytest.approx((1.9 * FEMTO, 23.7 * FEMTO), abs=0.05 * FEMTO)
    out = capsys.readouterr().out
    assert "ff_mixer: crossed coupling of e_a and e_b: eap-ebn 1.90 fF against ean-ebp 23.70 fF" in out
    assert out.count("error") == 0


def test_mixer_figures_by_hand():
    results = mixer_results()

    # LOP: Cw4 to GND, Cw67 to LON, Cw70 to bn, Cw71 to bp; LON: Cw3, Cw67, Cw68 to bn, Cw69 to bp
    lo = results[("total", ("lo",))]
    assert lo["p"] == pytest.approx((33.2197 + 5.62826 + 0.07281 + 3.19553) * FEMTO, rel=1e-9)
    assert lo["n"] == pytest.approx((33.0533 + 5.62826 + 3.39037 + 0.112) * FEMTO, rel=1e-9)

    # eap-ebp Cw132 + ean-ebn Cw116 - eap-ebn Cw131 - ean-ebp Cw117
    quads = results[("differential", ("e_a", "e_b"))]
    assert quads["signed"] == pytest.approx((3.90832 + 4.36318 - 1.89694 - 23.7042) * FEMTO, rel=1e-9)
    assert quads["figure"] == pytest.approx(-quads["signed"], rel=1e-12)


# listed misses

def total_miss(figure_ff):
    return {"rule": "total", "pairs": ["one"], "figure_f": figure_ff * FEMTO, "reason": "the feed reaches AN only"}


@pytest.mark.parametrize("figure_ff, status", [(5.0, 0), (4.0, 1)])
def test_listed_miss_excuses_a_finding_no_larger(tmp_path, capsys, figure_ff, status):
    # AN carries 104.5 fF against 100 fF: 4.5 fF apart
    case = write_case(tmp_path, wires(ground={"AN": 102.5}), section(misses=[total_miss(figure_ff)]))
    assert symmetry.main([str(path) for path in case]) == status
    out = capsys.readouterr().out
    if status == 0:
        assert "blk: listed miss: total of one: AP 100.00 fF against AN 104.50 fF" in out
        assert "the feed reaches AN only" in out and "no finding" in out
    else:
        assert "4.50 fF apart, 3.13 fF allowed, more than the listed miss's 4.00 fF" in out


def test_unlisted_finding_fails_beside_a_listed_one(tmp_path, capsys):
    capacitors = wires(ground={"AN": 102.5, "bn": 10})
    case = write_case(tmp_path, capacitors, section(misses=[total_miss(5.0)]))
    assert symmetry.main([str(path) for path in case]) == 1
    out = capsys.readouterr().out
    assert "blk: listed miss: total of one" in out
    assert "blk: total of two: bp 10.00 fF against bn 12.00 fF" in out


def test_listed_miss_without_a_finding_fails(tmp_path, capsys):
    case = write_case(tmp_path, part=section(misses=[total_miss(5.0)]))
    assert symmetry.main([str(path) for path in case]) == 1
    assert "listed miss total of one matches no finding" in capsys.readouterr().out


# inputs that can't be checked

def garbled(line):
    return netlist_text(wires()).replace(".ends", f"{line}\n.ends")


def without(key):
    return {name: value for name, value in section().items() if name != key}


@pytest.mark.parametrize("case, match", [
    ({"text": garbled("Cw99 AP GND")}, r"blk.spice:\d+: not a capacitor"),
    ({"text": garbled("Cw99 AP GND 1f m=1")}, "not a capacitor"),
    ({"text": garbled("Cw99 AP GND lots")}, "not a capacitor"),
    ({"text": garbled("Cw99 AP GND -1f")}, "not a capacitor"),
    ({"text": ".subckt blk AP AN\nXQ1 AN AP GND GND npn13g2 nx=1\n.ends blk\n"}, "no wiring capacitor"),
    ({"text": netlist_text(wires()).replace(".subckt blk", ".subckt other")}, "of cell other"),
    ({"part": section(pairs={"one": ["AP", "AN"], "two": ["cp", "cn"]})},
     "no wiring capacitor touches net cp of pair two, cn of pair two"),
    ({"record": {"cell": "blk", "intent": {"paths": []}}}, "the intent has no parasitic_symmetry"),
    ({"part": without("misses")}, "parasitic_symmetry has no misses"),
    ({"part": section(pairs={"one": ["AP", "AN"], "two": ["bp", "AP"]})}, "net AP is in pair one and in pair two"),
    ({"part": section(differential={"limit_f": 2e-15, "between": [["one", "three"]]})}, "not 2 distinct pair"),
    ({"part": section(misses=[{**total_miss(1), "rule": "totals"}])}, "rule 'totals'"),
    ({"part": section(misses=[{**total_miss(1), "reason": ""}])}, "gives no reason"),
])
def test_unusable_input_fails(tmp_path, capsys, case, match):
    netlist, intent = write_case(tmp_path, **case)
    with pytest.raises(CheckError, match=match):
        symmetry.findings(netlist, intent, echo=lambda line: None)
    assert symmetry.main([str(netlist), str(intent)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("error: ")


def test_missing_and_unreadable_files_fail(tmp_path):
    netlist, intent = write_case(tmp_path)
    with pytest.raises(CheckError, match="netlist missing"):
        symmetry.findings(tmp_path / "none.spice", intent)
    with pytest.raises(CheckError, match="intent missing"):
        symmetry.findings(netlist, tmp_path / "none.json")
    intent.write_text("{")
    with pytest.raises(CheckError, match="intent unreadable"):
        symmetry.findings(netlist, intent)


def test_nets_match_whatever_their_case(tmp_path):
    part = section(pairs={"one": ["ap", "An"], "two": ["BP", "bn"]})
    assert over(*write_case(tmp_path, wires(ground={"AN": 102}), part)) == {("total", ("one",))}


def test_command_exit_status(tmp_path):
    def run(*paths):
        return subprocess.run([sys.executable, "-m", "bout.checks.symmetry", *map(str, paths)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)

    assert run(*write_case(tmp_path)).returncode == 0
    broken = run(tmp_path / "none.spice", MIXER_INTENT)
    assert broken.returncode == 1 and "Traceback" not in broken.stderr
    assert broken.stdout.startswith("error: netlist missing")
