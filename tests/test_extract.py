import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from bout import kit, pcells
from bout.analysis.route import line_capacitances, metal_geometry
from bout.extract import rc
from conftest import ROOT, draw_structure

CELLS = {"Metal1": "ts_wire_m1_l100", "Metal3": "ts_wire_m3_l300"}
SIZES = {"Metal1": (100.0, 1.0), "Metal3": (300.0, 2.0)}


def load_bench():
    spec = importlib.util.spec_from_file_location("netlist_rc", ROOT / "benches" / "netlist_rc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist_rc = load_bench()


# hand calculation from the ITF lines of sg13g2_typ.itf (thickness in um, er)
EPSILON_0 = 8.854e-18  # F/um

# Metal1 sits on dummyOx 0.64/4.1, nitride 0.04/6.5, fox 0.4/3.95 and Trench 0.4/8.85, in series
METAL1_HEIGHT = 0.64 + 0.04 + 0.4 + 0.4
METAL1_ELECTRICAL_THICKNESS = 0.64 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
METAL1_EPS = EPSILON_0 * METAL1_HEIGHT / METAL1_ELECTRICAL_THICKNESS
METAL1_EDGE = METAL1_EPS * 1.40 * (0.42 / METAL1_HEIGHT) ** 0.222

# Metal2 adds ox1 0.92, Metal3 ox2 1.03
METAL2_HEIGHT = METAL1_HEIGHT + 0.92
METAL2_EPS = EPSILON_0 * METAL2_HEIGHT / (METAL1_ELECTRICAL_THICKNESS + 0.92 / 4.1)
METAL2_EDGE = METAL2_EPS * 1.40 * (0.49 / METAL2_HEIGHT) ** 0.222
METAL3_HEIGHT = METAL2_HEIGHT + 1.03
METAL3_EPS = EPSILON_0 * METAL3_HEIGHT / (METAL1_ELECTRICAL_THICKNESS + 0.92 / 4.1 + 1.03 / 4.1)
METAL3_EDGE = METAL3_EPS * 1.40 * (0.49 / METAL3_HEIGHT) ** 0.222

# the wire runs on past the label by half the pin and past the pad centre by half the pad (0.26 um tall)
PAD_HALF = 0.13
# pin and pad of the Metal3 wire stand as Metal1 and Metal2 boxes under it, 2 x 2 um and 1.96 x 0.26 um
STACK_AREA = 2 * 2 + 1.96 * 0.26
STACK_EDGE = 2 * (2 + 2) + 2 * (1.96 + 0.26)


def hand_ohm(metal, length):
    if metal == "Metal1":
        return 0.110 * length / 1.0
    # 4 x 4 Via1 and Via2 under the pin, a row of 4 Via1 and 4 Via2 on the pad, 9 ohm each
    return 0.088 * length / 2.0 + 2 * 9 / 16 + 2 * 9 / 4


def hand_farad(metal, length):
    """Plate and Sakurai-Tamaru fringe of the IN net to the substrate."""
    width = SIZES[metal][1]
    run = length + PAD_HALF + width / 2
    if metal == "Metal1":
        return METAL1_EPS * run / METAL1_HEIGHT + METAL1_EDGE * (2 * run + 2 * width)
    wire = METAL3_EPS * (width * run - STACK_AREA) / METAL3_HEIGHT + METAL3_EDGE * (2 * run + 2 * width)
    stacks = METAL1_EPS * STACK_AREA / METAL1_HEIGHT + (METAL1_EDGE + METAL2_EDGE) * STACK_EDGE
    return wire + stacks


def length_for(figure, metal, factor):
    """Wire length whose hand calculation gives factor times the committed wire's, to 0.1 um."""
    nominal = SIZES[metal][0]
    slope = figure(metal, nominal + 1) - figure(metal, nominal)
    return round(nominal + (factor - 1) * figure(metal, nominal) / slope, 1)


def within(value, reference, bound):
    return abs(value - reference) <= bound * abs(reference)


def test_hand_calculations_match_the_rows():
    assert hand_ohm("Metal1", 100) == pytest.approx(11.00, abs=1e-9)
    assert hand_ohm("Metal3", 300) == pytest.approx(18.825, abs=1e-9)
    assert hand_farad("Metal1", 100) * 1e15 == pytest.approx(12.02, abs=0.01)
    assert hand_farad("Metal3", 300) * 1e15 == pytest.approx(29.27, abs=0.02)


# layouts

R_FACTORS = {"long": 1.02, "short": 0.98}
C_FACTORS = {"long": 1.11, "short": 0.89}

VARIANT_SCRIPT = """\
import sys

sys.path.insert(0, {root!r})

from bout.testcells import wire_structure

for out, name, metal, length, width in {variants!r}:
    wire_structure(name, metal, length=length, width=width, out=out)
"""


def variants():
    """(figure, metal, direction, length): wires whose hand R or C lies past the bound of the committed one."""
    found = []
    for figure, factors in (("ohm", R_FACTORS), ("farad", C_FACTORS)):
        function = hand_ohm if figure == "ohm" else hand_farad
        for metal in CELLS:
            for direction, factor in factors.items():
                found.append((figure, metal, direction, length_for(function, metal, factor)))
    return found


@pytest.fixture(scope="module")
def wire_layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("wire")
    for cell in CELLS.values():
        draw_structure(f"{cell}.py", out)
    return out


@pytest.fixture(scope="module")
def variant_layouts(tmp_path_factory):
    """Every variant in one klayout run, each in a folder of its own under the committed cell name."""
    base = tmp_path_factory.mktemp("variant")
    rows, paths = [], {}
    for figure, metal, direction, length in variants():
        out = base / f"{figure}_{metal}_{direction}"
        rows.append((str(out), CELLS[metal], metal, length, SIZES[metal][1]))
        paths[figure, metal, direction] = out / f"{CELLS[metal]}.gds"
    script = base / "draw_variants.py"
    script.write_text(VARIANT_SCRIPT.format(root=str(ROOT), variants=rows))
    os.environ["BOUT_GDS"] = str(base)
    try:
        pcells.run_klayout(script, cwd=ROOT)
    finally:
        del os.environ["BOUT_GDS"]
    return paths


@pytest.fixture(scope="module")
def stack():
    return kit.read_itf()


def extract(gds, stack, out):
    cell = gds.stem
    return rc.extract(gds, ROOT / "netlists" / f"{cell}.spice", stack, out)


def figures(spice):
    resistors, capacitors, terminals = netlist_rc.read_netlist(spice)
    return (netlist_rc.resistance(resistors, terminals, "IN", "RT.1"),
            netlist_rc.capacitance(capacitors, "IN"))


@pytest.fixture(scope="module")
def extracted(wire_layouts, stack, tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted")
    return {metal: extract(wire_layouts / f"{cell}.gds", stack, out) for metal, cell in CELLS.items()}


# wires against the hand calculation

@pytest.mark.parametrize("metal", CELLS)
def test_wire_resistance(extracted, metal):
    ohm, _ = figures(extracted[metal])
    assert within(ohm, hand_ohm(metal, SIZES[metal][0]), 0.01), f"{ohm:.4g} ohm"


@pytest.mark.parametrize("metal", CELLS)
def test_wire_capacitance(extracted, metal):
    _, farad = figures(extracted[metal])
    assert within(farad, hand_farad(metal, SIZES[metal][0]), 0.10), f"{farad * 1e15:.4g} fF"


def test_json_agrees_with_spice(extracted):
    for spice in extracted.values():
        network = json.loads(spice.with_suffix(".json").read_text())
        resistors, capacitors, _ = netlist_rc.read_netlist(spice)
        assert [(wire["a"], wire["b"]) for wire in network["wires"]] == [(a, b) for a, b, _ in resistors]
        assert [wire["ohm"] for wire in network["wires"]] == pytest.approx([ohm for _, _, ohm in resistors],
                                                                           rel=1e-5)
        assert [item["farad"] for item in network["capacitors"]] == \
            pytest.approx([farad for _, _, farad in capacitors], rel=1e-5)


@pytest.mark.parametrize("figure, bound", [("ohm", 0.01), ("farad", 0.10)])
@pytest.mark.parametrize("metal", CELLS)
def test_wire_past_each_bound(variant_layouts, extracted, stack, tmp_path, figure, bound, metal):
    """Wires a little longer and shorter fail the comparison with the committed wire's hand calculation."""
    function, index = (hand_ohm, 0) if figure == "ohm" else (hand_farad, 1)
    nominal = function(metal, SIZES[metal][0])
    assert within(figures(extracted[metal])[index], nominal, bound)
    for direction, sign in (("long", 1), ("short", -1)):
        spice = extract(variant_layouts[figure, metal, direction], stack, tmp_path / direction)
        value = figures(spice)[index]
        assert not within(value, nominal, bound), f"{direction}: {value:.4g} passes"
        assert sign * (value - nominal) > 0
        # the variant stays within the bound of its own hand calculation
        length = next(item[3] for item in variants() if item[:3] == (figure, metal, direction))
        assert within(value, function(metal, length), bound)


# against Magic

MAGIC_CONFIG = """\
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "{layout}"
schematic = "netlists/{{cell}}.spice"
"""


def magic_capacitance(spice, net):
    """Capacitance from net to every other net of Magic's netlist, in F."""
    total, found = 0.0, False
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        assert len(words) == 4, f"unread line {line!r}"
        if net in words[1:3] and words[1] != words[2]:
            total += float(words[3])
            found = True
    assert found, f"no capacitor on {net} in {spice}"
    return total


@pytest.mark.parametrize("metal", CELLS)
def test_wire_capacitance_against_magic(wire_layouts, extracted, tmp_path, metal):
    assert shutil.which("signoff"), "signoff is not on the PATH"
    cell = CELLS[metal]
    config = ROOT / "build" / "magic" / f"test_extract_{cell}_{os.getpid()}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(MAGIC_CONFIG.format(cell=cell, layout=wire_layouts / "{cell}.gds"))
    # written to tmp_path, not build/extracted, which the project's own signoff run fills
    try:
        result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell, "--to", str(tmp_path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=300)
    finally:
        config.unlink()
    assert result.returncode == 0, result.stdout + result.stderr
    magic = magic_capacitance(tmp_path / f"{cell}.spice", "IN")
    _, own = figures(extracted[metal])
    assert within(own, magic, 0.10), f"own {own * 1e15:.4g} fF, Magic {magic * 1e15:.4g} fF"


# refusals

def wire_copy(wire_layouts, tmp_path, change=None):
    """A copy of the Metal1 wire under its cell name, with change(layout, top) applied."""
    folder = tmp_path / "gds"
    folder.mkdir(exist_ok=True)
    target = folder / f"{CELLS['Metal1']}.gds"
    layout = db.Layout()
    layout.read(str(wire_layouts / target.name))
    if change is not None:
        change(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def schematic_copy(tmp_path, old=None, new=None):
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    text = (ROOT / "netlists" / f"{CELLS['Metal1']}.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (folder / f"{CELLS['Metal1']}.spice").write_text(text)
    return folder


def itf_copy(tmp_path, text):
    path = tmp_path / "stack.itf"
    path.write_text(text)
    return path


def add_box(layer, box_um):
    def change(layout, top):
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(*box_um).to_itype(layout.dbu))
    return change


def without_lines(*names):
    lines = kit.itf_file().read_text().splitlines()
    kept = [line for line in lines if not any(re.match(rf"^\s*\w+\s+{name}\s", line) for name in names)]
    assert len(kept) == len(lines) - len(names)
    return "\n".join(kept) + "\n"


def case_itf_missing(wire_layouts, tmp_path):
    return wire_copy(wire_layouts, tmp_path), schematic_copy(tmp_path), tmp_path / "absent.itf"


def case_itf_empty(wire_layouts, tmp_path):
    return wire_copy(wire_layouts, tmp_path), schematic_copy(tmp_path), itf_copy(tmp_path, "")


def case_itf_garbled(wire_layouts, tmp_path):
    text = kit.itf_file().read_text()
    garbled = text.replace("RPSQ=0.110", "RPSQ=0.1l0", 1)
    assert garbled != text
    return wire_copy(wire_layouts, tmp_path), schematic_copy(tmp_path), itf_copy(tmp_path, garbled)


def case_conductor_not_in_itf(wire_layouts, tmp_path):
    gds = wire_copy(wire_layouts, tmp_path, add_box(kit.layer("TopMetal2.drawing"), (-5, 20, 5, 30)))
    return gds, schematic_copy(tmp_path), itf_copy(tmp_path, without_lines("TopMetal2", "TopVia2"))


def case_layer_not_in_map(wire_layouts, tmp_path):
    assert (250, 0) not in kit.read_layer_map().values()
    return wire_copy(wire_layouts, tmp_path, add_box((250, 0), (-5, 20, 5, 30))), schematic_copy(tmp_path), None


def case_floating_metal(wire_layouts, tmp_path):
    gds = wire_copy(wire_layouts, tmp_path, add_box(kit.layer("Metal1.drawing"), (3, 50, 4, 60)))
    return gds, schematic_copy(tmp_path), None


def case_device_not_named(wire_layouts, tmp_path):
    return wire_copy(wire_layouts, tmp_path), schematic_copy(tmp_path, "XRT ", "XRB "), None


def case_no_subckt(wire_layouts, tmp_path):
    return (wire_copy(wire_layouts, tmp_path),
            schematic_copy(tmp_path, f".subckt {CELLS['Metal1']} ", ".subckt ts_wire_other "), None)


def case_unknown_model(wire_layouts, tmp_path):
    return wire_copy(wire_layouts, tmp_path), schematic_copy(tmp_path, " rsil ", " rhigh "), None


def case_gds_missing(wire_layouts, tmp_path):
    return tmp_path / "gds" / f"{CELLS['Metal1']}.gds", schematic_copy(tmp_path), None


def case_schematic_missing(wire_layouts, tmp_path):
    return wire_copy(wire_layouts, tmp_path), tmp_path / "netlists", None


REFUSALS = [
    (case_itf_missing, kit.KitError, "ITF file missing"),
    (case_itf_empty, kit.KitError, "no TECHNOLOGY or no layers"),
    (case_itf_garbled, kit.KitError, "RPSQ='0.1l0' is not a number"),
    (case_conductor_not_in_itf, rc.ExtractError, r"TopMetal2\.drawing \(134/0\) is not in the ITF stack"),
    (case_layer_not_in_map, rc.ExtractError, "layer 250/0 is not in the kit's layer map"),
    (case_floating_metal, rc.ExtractError, "a net of the layout has no port"),
    (case_device_not_named, rc.ExtractError, "devices the schematic does not name: RT"),
    (case_no_subckt, rc.ExtractError, f"no .subckt {CELLS['Metal1']}"),
    (case_unknown_model, rc.ExtractError, "device XRT is of no model the extractor knows"),
    (case_gds_missing, rc.ExtractError, "layout missing"),
    (case_schematic_missing, rc.ExtractError, "schematic missing"),
]


@pytest.mark.parametrize("build, error, message", REFUSALS, ids=[case.__name__[5:] for case, _, _ in REFUSALS])
def test_refusal(wire_layouts, tmp_path, capsys, build, error, message):
    gds, schematics, itf = build(wire_layouts, tmp_path)
    out = tmp_path / "out"
    with pytest.raises(error, match=message):
        stack = kit.read_itf(itf) if itf else kit.read_itf()
        rc.extract(gds, schematics / f"{gds.stem}.spice", stack, out)

    arguments = [str(gds), "--schematics", str(schematics), "--out", str(out)]
    if itf:
        arguments += ["--itf", str(itf)]
    capsys.readouterr()
    assert rc.main(arguments) == 1
    assert re.search(message, capsys.readouterr().out)
    assert not (out / f"{gds.stem}.spice").exists()


# coupling of two nets

def second_line(name):
    """A labelled Metal1 line 60 um long, 2 um beside the wire."""
    def change(layout, top):
        top.shapes(layout.layer(*kit.layer("Metal1.drawing"))).insert(db.DBox(3, 20, 4, 80).to_itype(layout.dbu))
        label = db.DText(name, db.DTrans(db.DVector(3.5, 50)))
        top.shapes(layout.layer(*kit.layer("Metal1.pin"))).insert(label.to_itype(layout.dbu))
    return change


@pytest.mark.parametrize("name", ["AGG", "ZAP"])
def test_coupling_either_name_order(wire_layouts, stack, tmp_path, name):
    """The second net sorts before IN or after it; the coupling and IN's total are the same either way."""
    cell = CELLS["Metal1"]
    couplings = {}
    for other in ("AGG", "ZAP") if name == "AGG" else ("ZAP", "AGG"):
        folder = tmp_path / other
        folder.mkdir()
        gds = wire_copy(wire_layouts, folder, second_line(other))
        schematics = schematic_copy(folder, f".subckt {cell} IN GND", f".subckt {cell} IN GND {other}")
        spice = rc.extract(gds, schematics / f"{cell}.spice", stack, folder / "out")
        _, capacitors, _ = netlist_rc.read_netlist(spice)
        couplings[other] = (netlist_rc.capacitance(capacitors, "IN", other),
                            netlist_rc.capacitance(capacitors, other, "IN"),
                            netlist_rc.capacitance(capacitors, "IN"))
    first, second = couplings.values()
    assert first[0] > 0
    assert first[0] == pytest.approx(first[1], rel=1e-12)
    assert first == pytest.approx(second, rel=1e-9)


def two_lines(near, far):
    """Labelled Metal1 lines 60 um long, near 2 um right of the wire and far 3.5 um left of it."""
    def change(layout, top):
        for name, (left, right) in ((near, (3.0, 4.0)), (far, (-4.5, -3.5))):
            top.shapes(layout.layer(*kit.layer("Metal1.drawing"))).insert(
                db.DBox(left, 20, right, 80).to_itype(layout.dbu))
            label = db.DText(name, db.DTrans(db.DVector((left + right) / 2, 50)))
            top.shapes(layout.layer(*kit.layer("Metal1.pin"))).insert(label.to_itype(layout.dbu))
    return change


def test_the_larger_coupling_goes_to_the_nearer_line_whichever_net_it_is(wire_layouts, stack, tmp_path):
    """The geometry swapped under fixed names: the nearer line's coupling is the larger either way."""
    cell = CELLS["Metal1"]
    found = {}
    for near, far in (("AGG", "ZAP"), ("ZAP", "AGG")):
        folder = tmp_path / near
        folder.mkdir()
        gds = wire_copy(wire_layouts, folder, two_lines(near, far))
        schematics = schematic_copy(folder, f".subckt {cell} IN GND", f".subckt {cell} IN GND AGG ZAP")
        spice = rc.extract(gds, schematics / f"{cell}.spice", stack, folder / "out")
        _, capacitors, _ = netlist_rc.read_netlist(spice)
        found[near] = (netlist_rc.capacitance(capacitors, "IN", near), netlist_rc.capacitance(capacitors, "IN", far))
    for near_coupling, far_coupling in found.values():
        assert near_coupling > 1.2 * far_coupling > 0
    assert found["AGG"] == pytest.approx(found["ZAP"], rel=1e-9)


def test_route_coupling_both_ways(route_layouts, stack, tmp_path):
    spice = extract(route_layouts / "ts_bare_route_m3_l50.gds", stack, tmp_path)
    _, capacitors, _ = netlist_rc.read_netlist(spice)

    def coupling(first, second):
        return netlist_rc.capacitance(capacitors, first, second)

    assert coupling("AGG", "RFN") > 0
    assert coupling("AGG", "RFN") == pytest.approx(coupling("RFN", "AGG"), rel=1e-12)
    assert coupling("RFP", "RFN") == pytest.approx(coupling("RFN", "RFP"), rel=1e-12)
    # the aggressor runs beside RFN, so RFP sees less of it
    assert coupling("AGG", "RFP") == pytest.approx(coupling("RFP", "AGG"), rel=1e-12)
    assert coupling("AGG", "RFP") < coupling("AGG", "RFN")


# coupling past a line between

# mutual capacitance (fF/um) of the outer pair of three Metal3 lines 1 um wide over the substrate,
# by the gaps (um) on either side of the middle line, from studies/line_coupling_fd.py
# (doc/studies/line_coupling_fd.rst), at 5 um as in ts_bare_route_m3_l50 and at 3 um
PAST_LINE_SOLVED = {(3.0, 1.0): 0.0057, (1.0, 3.0): 0.0057, (1.0, 1.0): 0.0079}
# the round wires of the model fall 23 % and 29 % short of the solve there
PAST_LINE_BOUND = 0.35
LINE_LENGTH = 60.0


def metal3_lines(lines):
    """Labelled Metal3 lines {name: (left, right)} 60 um long, from x = 20 um, clear of the wire's guard ring."""
    def change(layout, top):
        for name, (left, right) in lines.items():
            top.shapes(layout.layer(*kit.layer("Metal3.drawing"))).insert(
                db.DBox(20 + left, 20, 20 + right, 20 + LINE_LENGTH).to_itype(layout.dbu))
            label = db.DText(name, db.DTrans(db.DVector(20 + (left + right) / 2, 50)))
            top.shapes(layout.layer(*kit.layer("Metal3.pin"))).insert(label.to_itype(layout.dbu))
    return change


def line_couplings(wire_layouts, stack, folder, lines):
    """Extracted mutual capacitance (fF/um) of every two of the lines."""
    cell = CELLS["Metal1"]
    folder.mkdir()
    gds = wire_copy(wire_layouts, folder, metal3_lines(lines))
    schematics = schematic_copy(folder, f".subckt {cell} IN GND", f".subckt {cell} IN GND {' '.join(lines)}")
    spice = rc.extract(gds, schematics / f"{cell}.spice", stack, folder / "out")
    _, capacitors, _ = netlist_rc.read_netlist(spice)
    return {(first, second): netlist_rc.capacitance(capacitors, first, second) / LINE_LENGTH * 1e15
            for first in lines for second in lines if first < second}


def three_lines(first_gap, second_gap):
    return {"A": (0.0, 1.0), "B": (1.0 + first_gap, 2.0 + first_gap),
            "C": (2.0 + first_gap + second_gap, 3.0 + first_gap + second_gap)}


def images(stack, lines):
    """Maxwell matrix (fF/um) of 1 um Metal3 lines by the method of images."""
    return line_capacitances(stack, "Metal3", 1.0, [(left + right) / 2 for left, right in lines.values()]) * 1e15


def two_line_rule(stack, space):
    """The larger of the sidewall plate and the two-wire coupling (fF/um) of two 1 um Metal3 lines."""
    geometry = metal_geometry(stack, "Metal3")
    plate = geometry["epsilon"] * geometry["thickness"] / space * 1e15
    return max(plate, -images(stack, {"a": (0.0, 1.0), "b": (1.0 + space, 2.0 + space)})[0, 1])


@pytest.mark.parametrize("gaps", PAST_LINE_SOLVED)
def test_coupling_past_one_line_against_the_field_solve(wire_layouts, stack, tmp_path, gaps):
    lines = three_lines(*gaps)
    found = line_couplings(wire_layouts, stack, tmp_path / "lines", lines)
    # the netlist keeps six digits
    assert found["A", "C"] == pytest.approx(-images(stack, lines)[0, 2], rel=1e-5, abs=0)
    assert within(found["A", "C"], PAST_LINE_SOLVED[gaps], PAST_LINE_BOUND), f"{found['A', 'C']:.4f} fF/um"
    # the middle line's own neighbours keep the two-line rule
    assert found["A", "B"] == pytest.approx(two_line_rule(stack, gaps[0]), rel=1e-5, abs=0)
    assert found["B", "C"] == pytest.approx(two_line_rule(stack, gaps[1]), rel=1e-5, abs=0)


def test_outer_lines_without_the_middle_one_keep_the_two_line_rule(wire_layouts, stack, tmp_path):
    lines = three_lines(3.0, 1.0)
    del lines["B"]
    found = line_couplings(wire_layouts, stack, tmp_path / "lines", lines)
    assert found["A", "C"] == pytest.approx(two_line_rule(stack, 5.0), rel=1e-5, abs=0)
    assert found["A", "C"] > 2 * PAST_LINE_SOLVED[3.0, 1.0]


def test_two_lines_between_block_the_coupling(wire_layouts, stack, tmp_path):
    lines = {"A": (0.0, 1.0), "B": (2.0, 2.5), "C": (5.0, 6.0), "D": (3.5, 4.0)}
    found = line_couplings(wire_layouts, stack, tmp_path / "lines", lines)
    assert found["A", "C"] == 0
    # past one line each
    assert found["A", "D"] > 0 and found["B", "C"] > 0


# written netlist against the schematic

def subckt(path, cell):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    start = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", cell])
    end = next(index for index, words in enumerate(lines) if index > start and words[0] == ".ends")
    return lines[start][2:], [words for words in lines[start + 1:end] if words[0].upper().startswith("X")]


@pytest.mark.parametrize("cell", [*CELLS.values(), "ts_bare_route_m3_l50"])
def test_ports_and_devices_follow_the_schematic(wire_layouts, route_layouts, stack, tmp_path, cell):
    folder = route_layouts if cell.startswith("ts_bare") else wire_layouts
    spice = extract(folder / f"{cell}.gds", stack, tmp_path)
    ports, devices = subckt(spice, cell)
    schematic_ports, schematic_devices = subckt(ROOT / "netlists" / f"{cell}.spice", cell)
    assert ports == schematic_ports
    assert [words[0] for words in devices] == [words[0] for words in schematic_devices]
    for written, drawn in zip(devices, schematic_devices):
        model = next(word for word in drawn if word in rc.TERMINALS)
        count = len(rc.TERMINALS[model])
        assert written[1 + count:] == drawn[1 + count:]
        assert [netlist_rc.net_of(node) for node in written[1:1 + count]] == drawn[1:1 + count]


@pytest.fixture(scope="module")
def mixer(tmp_path_factory):
    out = tmp_path_factory.mktemp("mixer")
    draw_structure("ff_mixer.py", out)
    return out / "ff_mixer.gds"


def test_the_mixer_extracts_under_its_schematic_names(mixer, stack, tmp_path):
    """The layout's hierarchical names map onto the schematic's; every terminal lands on its net."""
    spice = extract(mixer, stack, tmp_path)
    ports, devices = subckt(spice, "ff_mixer")
    schematic_ports, schematic_devices = subckt(ROOT / "netlists" / "ff_mixer.spice", "ff_mixer")
    assert ports == schematic_ports
    assert [words[0] for words in devices] == [words[0] for words in schematic_devices]
    for written, drawn in zip(devices, schematic_devices):
        model = next(word for word in drawn if word in rc.TERMINALS)
        count = len(rc.TERMINALS[model])
        assert [netlist_rc.net_of(node) for node in written[1:1 + count]] == drawn[1:1 + count], drawn[0]
    # a C_A block's plates face each other over 4 x 3474 um2; what is left between RFP and XAP is
    # the wiring's, a few fF, not the hundreds of fF that the plates would give as wiring
    _, capacitors, _ = netlist_rc.read_netlist(spice)
    assert 0 < netlist_rc.capacitance(capacitors, "RFP", "XAP") < 30e-15
    assert netlist_rc.capacitance(capacitors, "RFP", "XAP") == pytest.approx(
        netlist_rc.capacitance(capacitors, "RFN", "XAN"), rel=0.05)


def test_the_mixer_reduced_keeps_its_paths_and_its_capacitance(mixer, stack, tmp_path):
    """The reduced network's paths within 1 % of the full one's (R_E, tails and all others of the
    intent), far fewer nodes and resistors, and each pair of nets' capacitance kept."""
    from bout.checks import paths

    full = json.loads(rc.extract(mixer, ROOT / "netlists" / "ff_mixer.spice", stack,
                                 tmp_path / "full").with_suffix(".json").read_text())
    reduced = json.loads(rc.extract(mixer, ROOT / "netlists" / "ff_mixer.spice", stack, tmp_path / "reduced",
                                    reduce=True).with_suffix(".json").read_text())
    intent = json.loads(mixer.with_suffix(".json").read_text())["intent"]["paths"]
    assert {path["group"] for path in intent} >= {"r_ea", "r_eb", "tail_a_outer", "tail_a_inner", "tail_b"}
    before = {item["name"]: item for item in paths.measure_paths(full, intent)}
    after = {item["name"]: item for item in paths.measure_paths(reduced, intent)}
    for name, item in before.items():
        assert after[name]["total"] == pytest.approx(item["total"], rel=0.01), name
        assert after[name]["devices"] == pytest.approx(item["devices"], rel=0.01), name
    assert len(reduced["wires"]) < len(full["wires"]) / 4
    assert len(reduced["nodes"]) < len(full["nodes"]) / 4

    def by_nets(network):
        totals = {}
        for item in network["capacitors"]:
            pair = tuple(sorted(network["nodes"][item[end]]["net"] for end in "ab"))
            totals[pair] = totals.get(pair, 0.0) + item["farad"]
        return totals

    totals, kept = by_nets(full), by_nets(reduced)
    assert set(kept) == set(totals)
    for pair, farad in totals.items():
        assert kept[pair] == pytest.approx(farad, rel=1e-9), pair


def with_names(wire_layouts, tmp_path, names):
    gds = wire_copy(wire_layouts, tmp_path)
    record = {"cell": gds.stem, "ports": [], "intent": {"schematic_names": names}}
    gds.with_suffix(".json").write_text(json.dumps(record))
    return gds


@pytest.mark.parametrize("names, message", [({"RT": "RX", "RB": "RX"}, "two devices one name"),
                                            (["RT"], "not a map of device names"),
                                            ({"RT": "RX"}, "devices the schematic does not name: RX")])
def test_a_schematic_name_map_that_cannot_serve_fails(wire_layouts, stack, tmp_path, names, message):
    gds = with_names(wire_layouts, tmp_path, names)
    with pytest.raises(rc.ExtractError, match=message):
        rc.extract(gds, schematic_copy(tmp_path) / f"{gds.stem}.spice", stack, tmp_path / "out")


def test_rerun_writes_the_same_netlist(wire_layouts, tmp_path):
    """Two runs under different string hashing write byte-equal netlists and networks."""
    gds = wire_layouts / "ts_wire_m3_l300.gds"
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-m", "bout.extract.rc", str(gds), "--out", str(tmp_path / seed)],
                       cwd=ROOT, env=environment, check=True, capture_output=True)
    for suffix in (".spice", ".json"):
        first, second = (tmp_path / seed / f"ts_wire_m3_l300{suffix}" for seed in ("1", "2"))
        assert first.read_bytes() == second.read_bytes()
