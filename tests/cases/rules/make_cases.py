"""Test layouts for the decks in rules/, one case to a slot, far enough apart to stay independent.

Usage: python3 tests/cases/rules/make_cases.py OUT_DIR
"""

import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bout import kit  # noqa: E402

SLOT_UM = 200.0


@dataclass
class Case:
    name: str
    rule: str
    layer: str
    area: tuple
    expected: float = None

    def holds(self, x, y):
        left, bottom, right, top = self.area
        return left - 0.01 <= x <= right + 0.01 and bottom - 0.01 <= y <= top + 0.01


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU_UM
        self.top = self.layout.create_cell(name)
        self.slot = 0

    def next_origin(self):
        origin = self.slot * SLOT_UM
        self.slot += 1
        return origin

    def box(self, layer_name, left, bottom, right, top):
        for value in (left, bottom, right, top):
            assert kit.on_grid(value), f"{value} is off the {kit.GRID_UM} um grid"
        index = self.layout.layer(*kit.layer(layer_name))
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))


def area_of(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# wide-line spacing

def spacing_case(sheet, name, rule, metal, wide_width, neighbour_width, run, gap, marker,
                 neighbour_wide=False):
    """A wide line with a neighbour to its right, facing it over `run`."""
    x = sheet.next_origin()
    margin = 2.0
    layer_name = f"{metal}.drawing"
    wide = sheet.box(layer_name, x, 0.0, kit.snap(x + wide_width), kit.snap(run + 2 * margin))
    left = kit.snap(wide[2] + gap)
    width = wide_width if neighbour_wide else neighbour_width
    neighbour = sheet.box(layer_name, left, margin, kit.snap(left + width), kit.snap(margin + run))
    drawn_gap = round(neighbour[0] - wide[2], 6)
    return Case(name, rule, metal, area_of(wide, neighbour), drawn_gap if marker else None)


def spacing_cases(sheet):
    cases = []

    def add(*args, **options):
        cases.append(spacing_case(sheet, *args, **options))

    add("m1e_under", "M1.e", "Metal1", 0.5, 0.2, 2.0, 0.215, True)
    add("m1e_at", "M1.e", "Metal1", 0.5, 0.2, 2.0, 0.22, False)
    add("m1e_width_at", "M1.e", "Metal1", 0.30, 0.2, 2.0, 0.215, False)
    add("m1e_width_over", "M1.e", "Metal1", 0.305, 0.2, 2.0, 0.215, True)
    add("m1e_run_at", "M1.e", "Metal1", 0.5, 0.2, 1.0, 0.215, False)
    add("m1e_run_over", "M1.e", "Metal1", 0.5, 0.2, 1.005, 0.215, True)
    add("m1e_both_wide", "M1.e", "Metal1", 0.5, 0.2, 2.0, 0.215, True, neighbour_wide=True)

    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        add(f"mne_under_{metal}", "Mn.e", metal, 0.5, 0.2, 2.0, 0.235, True)
        add(f"mne_at_{metal}", "Mn.e", metal, 0.5, 0.2, 2.0, 0.24, False)
    for metal in ("Metal2", "Metal5"):
        add(f"mne_width_at_{metal}", "Mn.e", metal, 0.39, 0.2, 2.0, 0.235, False)
        add(f"mne_width_over_{metal}", "Mn.e", metal, 0.395, 0.2, 2.0, 0.235, True)
        add(f"mne_run_at_{metal}", "Mn.e", metal, 0.5, 0.2, 1.0, 0.235, False)
        add(f"mne_run_over_{metal}", "Mn.e", metal, 0.5, 0.2, 1.005, 0.235, True)

    # the neighbour is wide for M1.e and Mn.e as well, but stands clear of their 0.22 and 0.24 um
    for rule, metal in (("M1.f", "Metal1"), ("Mn.f", "Metal4")):
        tag = rule.replace(".", "").lower()
        add(f"{tag}_under", rule, metal, 12.0, 2.0, 12.0, 0.595, True)
        add(f"{tag}_at", rule, metal, 12.0, 2.0, 12.0, 0.6, False)
        add(f"{tag}_width_at", rule, metal, 10.0, 2.0, 12.0, 0.595, False)
        add(f"{tag}_width_over", rule, metal, 10.005, 2.0, 12.0, 0.595, True)
        add(f"{tag}_run_at", rule, metal, 12.0, 2.0, 10.0, 0.595, False)
        add(f"{tag}_run_over", rule, metal, 12.0, 2.0, 10.005, 0.595, True)

    add("tm2br_under", "TM2.bR", "TopMetal2", 6.0, 2.0, 55.0, 4.995, True)
    add("tm2br_at", "TM2.bR", "TopMetal2", 6.0, 2.0, 55.0, 5.0, False)
    add("tm2br_width_at", "TM2.bR", "TopMetal2", 5.0, 2.0, 55.0, 4.995, False)
    add("tm2br_width_over", "TM2.bR", "TopMetal2", 5.005, 2.0, 55.0, 4.995, True)
    add("tm2br_run_at", "TM2.bR", "TopMetal2", 6.0, 2.0, 50.0, 4.995, False)
    add("tm2br_run_over", "TM2.bR", "TopMetal2", 6.0, 2.0, 50.005, 4.995, True)
    return cases


# latch-up

TIE_UM = 0.78


def tie(sheet, x, y):
    """A contacted substrate tie drawn as the ptap1 PCell draws it, its Activ at (x, y)."""
    activ = sheet.box("Activ.drawing", x, y, x + TIE_UM, y + TIE_UM)
    sheet.box("pSD.drawing", x - 0.03, y - 0.03, x + TIE_UM + 0.03, y + TIE_UM + 0.03)
    sheet.box("Cont.drawing", x + 0.31, y + 0.31, x + 0.47, y + 0.47)
    sheet.box("Metal1.drawing", x + 0.24, y + 0.24, x + 0.54, y + 0.54)
    sheet.box("Substrate.drawing", *activ)
    return activ


def device_ring(sheet, x, y):
    """The uncontacted P+ ring of an npn13G2 around its TRANS area, with a collector strip inside."""
    outer = (x, y, x + 6.3, y + 6.71)
    hole = (x + 0.5, y + 0.5, x + 5.8, y + 6.21)
    ring = db.Region(db.DBox(*outer).to_itype(sheet.layout.dbu)) - \
        db.Region(db.DBox(*hole).to_itype(sheet.layout.dbu))
    sheet.top.shapes(sheet.layout.layer(*kit.layer("Activ.drawing"))).insert(ring)
    implant = db.Region(db.DBox(x - 0.2, y - 0.2, x + 6.5, y + 6.91).to_itype(sheet.layout.dbu)) - \
        db.Region(db.DBox(x + 0.7, y + 0.7, x + 5.6, y + 6.01).to_itype(sheet.layout.dbu))
    sheet.top.shapes(sheet.layout.layer(*kit.layer("pSD.drawing"))).insert(implant)
    sheet.box("TRANS.drawing", x + 0.7, y + 0.7, x + 5.6, y + 6.01)
    sheet.box("Activ.drawing", x + 2.225, y + 4.11, x + 4.075, y + 4.41)
    return outer


def latchup_cases(sheet):
    cases = []

    def nplus(left, bottom, right, top):
        return sheet.box("Activ.drawing", left, bottom, right, top)

    # far edge straight across from the tie
    for name, reach, marker in (("lu_inside", 19.9, False), ("lu_past", 20.1, True)):
        x = sheet.next_origin()
        own = tie(sheet, x, 0.0)
        shape = nplus(x + 10.0, 0.0, kit.snap(own[2] + reach), TIE_UM)
        cases.append(Case(name, "LU.b", "N+Activ", shape, round(shape[2] - own[2], 6) if marker else None))

    # the uncontacted P+ ring of an npn13G2 is no tie: N+ 19.9 um from the ring but farther
    # from the one contacted tie is a marker measured to that tie
    x = sheet.next_origin()
    own = tie(sheet, x, 0.0)
    ring = device_ring(sheet, x + 5.0, 0.0)
    shape = nplus(x + 21.0, 1.0, kit.snap(ring[2] + 19.9), 2.0)
    cases.append(Case("lu_ring_is_no_tie", "LU.b", "N+Activ", area_of(own, ring, shape),
                      math.hypot(shape[2] - own[2], shape[3] - own[3])))

    # far corner on a diagonal
    for name, dx, dy, marker in (("lu_corner_inside", 14.07, 14.07, False),
                                 ("lu_corner_past", 14.215, 14.21, True)):
        x = sheet.next_origin()
        own = tie(sheet, x, 0.0)
        shape = nplus(x + 8.0, 8.0, kit.snap(own[2] + dx), kit.snap(own[3] + dy))
        distance = math.hypot(shape[2] - own[2], shape[3] - own[3])
        cases.append(Case(name, "LU.b", "N+Activ", shape, distance if marker else None))

    # one strip between two ties, farthest halfway along
    x = sheet.next_origin()
    left_tie = tie(sheet, x, 0.0)
    right_tie = tie(sheet, x + 41.0, 0.0)
    shape = nplus(x + 2.0, 0.0, x + 40.0, TIE_UM)
    cases.append(Case("lu_between", "LU.b", "N+Activ", shape, (right_tie[0] - left_tie[2]) / 2))

    # near the tie at one end, past the limit at the other
    x = sheet.next_origin()
    own = tie(sheet, x, 0.0)
    shape = nplus(x + 5.0, 0.0, x + 25.78, TIE_UM)
    cases.append(Case("lu_partly", "LU.b", "N+Activ", shape, round(shape[2] - own[2], 6)))

    # P+ Activ without a contact is no tie
    x = sheet.next_origin()
    own = tie(sheet, x, 0.0)
    shape = nplus(x + 5.0, 0.0, x + 25.78, TIE_UM)
    sheet.box("Activ.drawing", x + 24.0, 2.0, x + 25.0, 3.0)
    sheet.box("pSD.drawing", x + 23.97, 1.97, x + 25.03, 3.03)
    cases.append(Case("lu_uncontacted", "LU.b", "N+Activ", shape, round(shape[2] - own[2], 6)))

    # N+ Activ inside NWell and Activ under nSD:block are outside the rule
    x = sheet.next_origin()
    tie(sheet, x, 0.0)
    shape = nplus(x + 28.0, 0.0, x + 30.0, TIE_UM)
    sheet.box("NWell.drawing", x + 27.0, -1.0, x + 31.0, TIE_UM + 1.0)
    cases.append(Case("lu_in_nwell", "LU.b", "N+Activ", shape))

    x = sheet.next_origin()
    tie(sheet, x, 0.0)
    shape = nplus(x + 28.0, 0.0, x + 30.0, TIE_UM)
    sheet.box("nSD.block", x + 27.8, -0.2, x + 30.2, TIE_UM + 0.2)
    cases.append(Case("lu_nsd_block", "LU.b", "N+Activ", shape))
    return cases


def no_tie_cases(sheet):
    """N+ Activ in a layout without any contacted tie, each area marked at its centre."""
    cases = []

    # two areas of unequal size, the larger beside a P+ island without a contact
    for name, width, height, island in (("lu_no_tie_small", 2.0, 0.78, False),
                                        ("lu_no_tie_large", 30.0, 6.0, True)):
        x = sheet.next_origin()
        shape = sheet.box("Activ.drawing", x, 0.0, x + width, height)
        if island:
            sheet.box("Activ.drawing", x + 32.0, 0.0, x + 32.78, 0.78)
            sheet.box("pSD.drawing", x + 31.97, -0.03, x + 32.81, 0.81)
        cases.append(Case(name, "LU.b", "N+Activ", shape, math.inf))

    # N+ Activ inside NWell stays outside the rule even without a tie
    x = sheet.next_origin()
    shape = sheet.box("Activ.drawing", x, 0.0, x + 2.0, 0.78)
    sheet.box("NWell.drawing", x - 1.0, -1.0, x + 3.0, 1.78)
    cases.append(Case("lu_no_tie_in_nwell", "LU.b", "N+Activ", shape))
    return cases


# files

def draw(out_dir):
    """Write the test layouts into out_dir and return their cases by file name."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    files = {}
    for name, make in (("lu_b", latchup_cases), ("wide_spacing", spacing_cases)):
        sheet = Sheet(name)
        cases = make(sheet)
        sheet.write(out / f"{name}.gds")
        files[f"{name}.gds"] = cases

        clean = [case for case in cases if case.expected is None]
        copy_slots(sheet, clean, out / f"{name}_clean.gds")
        files[f"{name}_clean.gds"] = clean

    sheet = Sheet("lu_b_no_tie")
    files["lu_b_no_tie.gds"] = no_tie_cases(sheet)
    sheet.write(out / "lu_b_no_tie.gds")

    write_broken(out)
    write_partial(out)
    return files


def copy_slots(sheet, cases, path):
    """Write only the slots of the given cases."""
    layout = db.Layout()
    layout.dbu = sheet.layout.dbu
    top = layout.create_cell(sheet.top.name + "_clean")
    for case in cases:
        origin = math.floor(case.area[0] / SLOT_UM) * SLOT_UM
        slot = db.DBox(origin - 10.0, -SLOT_UM, origin + SLOT_UM - 10.0, SLOT_UM).to_itype(layout.dbu)
        for index in sheet.layout.layer_indexes():
            target = top.shapes(layout.layer(sheet.layout.get_info(index)))
            for shape in sheet.top.shapes(index).each_overlapping(slot):
                target.insert(shape)
    layout.write(str(path))


def write_broken(out):
    """A layout of random bytes, a GDS cut short, and a GDS that holds no cell."""
    noise = random.Random(7)
    (out / "garbled.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    whole = (out / "wide_spacing.gds").read_bytes()
    (out / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    empty = db.Layout()
    empty.write(str(out / "no_cell.gds"))


def write_partial(out):
    """Layouts holding only some input layers, or none of them."""

    # only layers that neither deck reads, two of them with the layer number of an input
    sheet = Sheet("no_input")
    sheet.box("GatPoly.drawing", 0.0, 0.0, 2.0, 0.5)
    sheet.box("Activ.mask", 0.0, 1.0, 2.0, 1.5)
    sheet.box("Metal1.pin", 0.0, 2.0, 2.0, 2.5)
    sheet.box("TopMetal2.pin", 0.0, 3.0, 10.0, 13.0)
    sheet.write(out / "no_input.gds")

    # a contacted tie with its Activ left out, and a wide Metal2 line in the clear
    sheet = Sheet("lu_b_no_activ")
    sheet.box("pSD.drawing", -0.03, -0.03, TIE_UM + 0.03, TIE_UM + 0.03)
    sheet.box("Cont.drawing", 0.31, 0.31, 0.47, 0.47)
    sheet.box("Metal1.drawing", 0.24, 0.24, 0.54, 0.54)
    sheet.box("NWell.drawing", 5.0, 0.0, 8.0, 3.0)
    sheet.box("Metal2.drawing", 10.0, 0.0, 22.0, 12.0)
    sheet.write(out / "lu_b_no_activ.gds")

    # a tie whose Metal1 is drawn only as a pin, and TopMetal2 only as a pin
    sheet = Sheet("wide_spacing_no_metal")
    sheet.box("Activ.drawing", 0.0, 0.0, TIE_UM, TIE_UM)
    sheet.box("pSD.drawing", -0.03, -0.03, TIE_UM + 0.03, TIE_UM + 0.03)
    sheet.box("Cont.drawing", 0.31, 0.31, 0.47, 0.47)
    sheet.box("Metal1.pin", 0.24, 0.24, 0.54, 0.54)
    sheet.box("TopMetal2.pin", 5.0, 0.0, 15.0, 10.0)
    sheet.write(out / "wide_spacing_no_metal.gds")

    # two rows of ties beside a poly resistor with no N+ Activ, and two narrow Metal2 lines
    # closer than the wide-line spacing
    sheet = Sheet("lu_b_no_nplus")
    for step in range(6):
        tie(sheet, step * 4.0, 0.0)
        tie(sheet, step * 4.0, 12.0)
    sheet.box("GatPoly.drawing", 2.0, 5.0, 18.0, 7.0)
    sheet.box("Metal2.drawing", 0.0, 20.0, 0.38, 40.0)
    sheet.box("Metal2.drawing", 0.6, 20.0, 0.98, 40.0)
    sheet.write(out / "lu_b_no_nplus.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUT_DIR")
    for file_name, file_cases in draw(sys.argv[1]).items():
        print(f"{file_name}: {len(file_cases)} cases")

