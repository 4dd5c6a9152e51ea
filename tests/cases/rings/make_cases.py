"""Test layouts for bout/checks/rings.py, one GDS and intent per case, with the findings each must give.

Usage: python3 tests/cases/rings/make_cases.py OUT_DIR
"""

import json
import random
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bout import draw, kit  # noqa: E402
from bout.checks.rings import CONT_GAP_UM  # noqa: E402
from bout.primitives import named_instance  # noqa: E402
from bout.primitives.guard_ring import guard_ring  # noqa: E402

# ring around a 4 um square device, 1 um clear of it and 0.6 um wide
DEVICE = db.Box(0, 0, 4000, 4000)
CLEARANCE = 1.0
WIDTH = 0.6
INNER = DEVICE.enlarged(draw.dbu(CLEARANCE), draw.dbu(CLEARANCE))
OUTER = INNER.enlarged(draw.dbu(WIDTH), draw.dbu(WIDTH))
SLIT = 5
CONT_LIMIT = draw.dbu(CONT_GAP_UM)

# shielded routes: 1 um signal, 1 um space, 1 um shield, planes 3 um either side of the centreline
SIGNAL = 1000
SPACE = 1000
SHIELD = 1000
SHIELD_OFFSET = SIGNAL // 2 + SPACE + SHIELD // 2
PLANE = 6000
VIA_PITCH = 2000


def um(value):
    return f"{value * kit.DBU_UM:.3f}"


def at(x, y):
    return f"at ({x * kit.DBU_UM:.4f}, {y * kit.DBU_UM:.4f}) um"


class Case:
    """One layout with its top cell, written with its intent beside it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU_UM
        self.top = self.layout.create_cell(name)
        self.intent = {}
        self.expected = []

    def index(self, name, purpose="drawing"):
        return draw.layer_index(self.layout, name, purpose)

    def label(self, metal, net, x, y):
        self.top.shapes(self.index(metal, "pin")).insert(db.Text(net, db.Trans(x, y)))

    def write(self, out):
        self.layout.write(str(out / f"{self.name}.gds"))
        record = {"cell": self.name, "ports": [], "intent": self.intent}
        (out / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")


# rings

def device(case, name, box):
    cell = case.layout.create_cell(f"device_{name}")
    cell.shapes(case.index("TRANS")).insert(box.moved(-box.left, -box.bottom))
    named_instance(case.layout, case.top, cell, box.left, box.bottom, name)
    return cell


def ring_case(name, net="GND", label="GND", devices=(("D1", DEVICE),), guarded=None):
    case = Case(name)
    for device_name, box in devices:
        device(case, device_name, box)
    ring = guard_ring(case.layout, DEVICE, width=WIDTH, clearance=CLEARANCE, net=net)
    case.top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    case.ring = ring.cell
    if label:
        case.label("Metal1", label, OUTER.center().x, OUTER.bottom + 300)
    names = [device_name for device_name, _ in devices] if guarded is None else guarded
    case.intent = {"guard_ring": names, "tie_net": "GND",
                   "rings": [{"net": net, "inner_um": ring.intent["inner_um"], "outer_um": ring.intent["outer_um"]}],
                   "shields": []}
    return case


def contacts(case):
    return sorted((shape.box for shape in case.ring.shapes(case.index("Cont")).each()),
                  key=lambda box: (box.bottom, box.left))


def cut(cell, index, area):
    region = db.Region(cell.shapes(index)) - (area if isinstance(area, db.Region) else db.Region(area))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def left_slit(case):
    """A slit one grid step high across the left side, between two of its contacts, centred on the side."""
    side = [box for box in contacts(case) if box.right <= INNER.left and INNER.bottom < box.bottom < INNER.top]
    middle = INNER.center().y
    below = max(box.top for box in side if box.top <= middle)
    above = min(box.bottom for box in side if box.bottom >= below)
    y = (below + above) // 2 // SLIT * SLIT
    return db.Box(OUTER.left - 100, y, INNER.left + 100, y + SLIT)


def gap_line(layer, slit):
    return f"has a gap in {layer} of {um(INNER.left - OUTER.left)} x {um(SLIT)} um " \
           f"{at((OUTER.left + INNER.left) / 2, slit.bottom + SLIT / 2)}"


def open_line(name, layers, box=DEVICE):
    return f"{name} is not enclosed by a closed ring on GND (open on {layers}) " \
           f"{at((box.left + box.right) / 2, (box.bottom + box.top) / 2)}"


def box_text(box):
    return "(" + ", ".join(f"{value * kit.DBU_UM:.4f}" for value in (box.left, box.bottom, box.right, box.top)) + ") um"


def own_line(name, inner, box):
    return f"{name} is not enclosed by a closed ring on GND (open on Activ, pSD, Metal1 of the ring that " \
           f"names it, inner box {box_text(inner)}) {at((box.left + box.right) / 2, (box.bottom + box.top) / 2)}"


# a second ring of the same size to the right of the first
SHIFT = OUTER.width() + 2000


def two_ring_case(name, first=DEVICE, second=DEVICE.moved(SHIFT, 0)):
    """Rings around DEVICE and around DEVICE shifted, naming D1 and D2 in that order; D1 at first, D2 at second."""
    case = Case(name)
    device(case, "D1", first)
    device(case, "D2", second)
    ring = guard_ring(case.layout, DEVICE, width=WIDTH, clearance=CLEARANCE, net="GND")
    case.intent = {"guard_ring": ["D1", "D2"], "tie_net": "GND", "rings": [], "shields": []}
    for shift, names in ((0, ["D1"]), (SHIFT, ["D2"])):
        case.top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(shift, 0)))
        case.label("Metal1", "GND", OUTER.center().x + shift, OUTER.bottom + 300)
        case.intent["rings"].append({"net": "GND", "inner_um": list(draw.box_um(INNER.moved(shift, 0))),
                                     "outer_um": list(draw.box_um(OUTER.moved(shift, 0))), "encloses": names})
    return case


def transistor(case, box, name=None, emitter=False):
    """A stand-in for an npn13G2: a cell of that name, or with emitter an unnamed cell that draws EmWind."""
    cell = case.layout.create_cell("hbt" if emitter else "npn13G2")
    local = box.moved(-box.left, -box.bottom)
    cell.shapes(case.index("EmWind" if emitter else "TRANS")).insert(local)
    if name:
        named_instance(case.layout, case.top, cell, box.left, box.bottom, name)
    else:
        case.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(box.left, box.bottom)))


def bottom_row(case):
    """Contacts of the bottom side between the corner squares, left to right."""
    return sorted((box for box in contacts(case) if box.top <= INNER.bottom
                   and INNER.left < box.left and box.right < INNER.right), key=lambda box: box.left)


def contact_gap_case(name, stretch=None):
    """Three contacts taken out of the bottom row; with stretch, one put back to leave that much clear."""
    case = ring_case(name)
    row = bottom_row(case)
    first = len(row) // 2 - 1
    taken = row[first:first + 3]
    index = case.index("Cont")
    kept = [box for box in contacts(case) if box not in taken]
    case.ring.shapes(index).clear()
    for box in kept:
        case.ring.shapes(index).insert(box)
    left, right = row[first - 1].right, row[first + 3].left
    if stretch is None:
        case.expected = [f"has no contact along {um(right - left)} um of its bottom side "
                         f"{at((left + right) / 2, OUTER.bottom + 300)}"]
        return case
    size = taken[0].width()
    put = db.Box(left + stretch, taken[0].bottom, left + stretch + size, taken[0].top)
    case.ring.shapes(index).insert(put)
    assert right - put.right <= CONT_LIMIT
    if stretch > CONT_LIMIT:
        case.expected = [f"has no contact along {um(stretch)} um of its bottom side "
                         f"{at(left + stretch / 2, OUTER.bottom + 300)}"]
    return case


def widened(case, grow):
    """The ring's band grown outward by grow (dbu) in Activ, pSD and Metal1, and in the intent."""
    outer = OUTER.enlarged(grow, grow)
    for layer in ("Activ", "pSD", "Metal1"):
        case.top.shapes(case.index(layer)).insert(db.Region(outer) - db.Region(OUTER))
    case.intent["rings"][0]["outer_um"] = list(draw.box_um(outer))
    return case


def ring_cases():
    cases = [ring_case("ring_closed")]

    for layer in ("Metal1", "Activ", "pSD"):
        case = ring_case(f"ring_gap_{layer.lower()}")
        slit = left_slit(case)
        cut(case.ring, case.index(layer), slit)
        case.expected = [gap_line(layer, slit), open_line("D1", layer)]
        cases.append(case)

    cases.append(contact_gap_case("ring_contacts_missing"))
    cases.append(contact_gap_case("ring_contacts_at_limit", CONT_LIMIT))
    cases.append(contact_gap_case("ring_contacts_past_limit", CONT_LIMIT + SLIT))

    # the band widened outward with no contact added, by the two widths that a probe of the former
    # check, which measured along the outer edge, found at all four corners; then the same with
    # three contacts taken out of the bottom row
    for name, grow in (("ring_widened_0p825", 825), ("ring_widened_0p89", 890)):
        cases.append(widened(ring_case(name), grow))
    case = widened(contact_gap_case("ring_widened_contacts_missing"), 825)
    case.expected = [case.expected[0].split(" (")[0]]
    cases.append(case)

    # device box at the inner edge and one grid step past it, on the left and on the top side
    for side, edge, past in (("left", db.Box(INNER.left, 0, 4000, 4000), db.Box(INNER.left - SLIT, 0, 4000, 4000)),
                             ("top", db.Box(0, 0, 4000, INNER.top), db.Box(0, 0, 4000, INNER.top + SLIT))):
        cases.append(ring_case(f"device_at_{side}_edge", devices=(("D1", edge),)))
        case = ring_case(f"device_past_{side}_edge", devices=(("D1", past),))
        case.expected = [open_line("D1", "Activ", past)]
        cases.append(case)

    # one device in the ring and one outside it, listed both ways round
    outside = DEVICE.moved(OUTER.right + 2000, 0)
    for name, order in (("two_devices_ringed_first", ["D1", "D2"]), ("two_devices_ringed_last", ["D2", "D1"])):
        case = ring_case(name, devices=(("D1", DEVICE), ("D2", outside)), guarded=order)
        case.expected = [open_line("D2", "Activ, pSD, Metal1", outside)]
        cases.append(case)

    # the ring is labelled VDD; GND is a pad of its own outside
    case = ring_case("ring_wrong_net", label="VDD")
    pad = db.Box(OUTER.right + 1000, 0, OUTER.right + 2000, 1000)
    case.top.shapes(case.index("Metal1")).insert(pad)
    case.label("Metal1", "GND", pad.center().x, pad.center().y)
    case.expected = [open_line("D1", "Activ, pSD, Metal1")]
    cases.append(case)

    # the device's own tie pad joined to the ring by a Metal1 strap, which cuts into the ring's hole;
    # then the same with a slit in the ring's Metal1
    for name in ("ring_strapped", "ring_strapped_gap_metal1"):
        case = ring_case(name)
        metal = case.index("Metal1")
        case.top.shapes(metal).insert(db.Box(1500, 0, 2500, 600))
        case.top.shapes(metal).insert(db.Box(1750, INNER.bottom - 100, 2250, 300))
        if name.endswith("gap_metal1"):
            slit = left_slit(case)
            cut(case.ring, metal, slit)
            case.expected = [gap_line("Metal1", slit), open_line("D1", "Metal1")]
        cases.append(case)

    # no label of the tie net anywhere
    cases.append(ring_case("ring_tie_unlabelled", label=None))

    # each device in a closed ring, but in the other one
    cases.append(two_ring_case("rings_own_devices"))
    second = DEVICE.moved(SHIFT, 0)
    case = two_ring_case("rings_devices_swapped", first=second, second=DEVICE)
    case.expected = [own_line("D1", INNER, second), own_line("D2", INNER.moved(SHIFT, 0), DEVICE)]
    cases.append(case)

    # transistors the intent does not name: inside the ring, and outside it by cell, by emitter and loose
    outside = DEVICE.moved(OUTER.right + 2000, 0)
    case = ring_case("npn_inside_ring_unlisted")
    transistor(case, DEVICE)
    cases.append(case)
    case = ring_case("npn_cell_outside")
    transistor(case, outside)
    case.expected = [open_line("unnamed npn13G2", "Activ, pSD, Metal1", outside)]
    cases.append(case)
    case = ring_case("emitter_cell_outside")
    transistor(case, outside, name="Q7", emitter=True)
    case.expected = [open_line("Q7", "Activ, pSD, Metal1", outside)]
    cases.append(case)
    case = ring_case("emitter_loose")
    case.top.shapes(case.index("EmWind")).insert(outside)
    case.expected = [open_line("EmWind outside an npn13G2 cell", "Activ, pSD, Metal1", outside)]
    cases.append(case)
    return cases


# shields

def _left(step):
    return (-step[1], step[0])


def _steps(points):
    return [((x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)) for (x0, y0), (x1, y1) in zip(points, points[1:])]


def offset_path(points, offset):
    """The polyline shifted by offset to the left of travel, corners kept square."""
    steps = _steps(points)
    shifted = []
    for index, (x, y) in enumerate(points):
        normals = [_left(steps[i]) for i in (index - 1, index) if 0 <= i < len(steps)]
        shifted.append((x + sum(normal[0] for normal in normals) * offset,
                        y + sum(normal[1] for normal in normals) * offset))
    return shifted


def track(points, width):
    return db.Region(db.Path([db.Point(x, y) for x, y in points], width).polygon())


def stations(points, pitch):
    """Points along a polyline, pitch apart, starting pitch / 2 from its start."""
    found = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = abs(x1 - x0) + abs(y1 - y0)
        step = ((x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0))
        along = pitch // 2
        while along < length:
            found.append((x0 + step[0] * along, y0 + step[1] * along))
            along += pitch
    return found


def route_case(name, points, sides=("left", "right"), shield_net="GND"):
    """RFP on Metal3 along points, with side shields, planes on Metal2 and Metal4, and GND on the lower plane."""
    case = Case(name)
    step = _steps(points)[0]
    inward = (step[0] * 250, step[1] * 250)
    case.top.shapes(case.index("Metal3")).insert(track(points, SIGNAL))
    case.label("Metal3", "RFP", points[0][0] + inward[0], points[0][1] + inward[1])
    case.shields = {}
    for side in sides:
        line = offset_path(points, SHIELD_OFFSET if side == "left" else -SHIELD_OFFSET)
        case.shields[side] = track(line, SHIELD)
        case.top.shapes(case.index("Metal3")).insert(case.shields[side])
        for x, y in stations(line, VIA_PITCH):
            square = db.Box(x - SHIELD // 2, y - SHIELD // 2, x + SHIELD // 2, y + SHIELD // 2)
            draw.via_array(case.layout, case.top, "Via2", square)
            draw.via_array(case.layout, case.top, "Via3", square)
    for plane in ("Metal2", "Metal4"):
        case.top.shapes(case.index(plane)).insert(track(points, PLANE))
    x, y = offset_path(points, PLANE // 2 - 250)[0]
    case.label("Metal2", shield_net, x + inward[0], y + inward[1])
    case.intent = {"guard_ring": [], "rings": [], "shields": [{
        "net": "RFP", "shield_net": "GND", "layer": "Metal3", "below": "Metal2", "above": "Metal4",
        "width": SIGNAL / 1000, "reach": (SPACE + SHIELD) / 1000,
        "segments": [{"start": [start[0] / 1000, start[1] / 1000], "end": [end[0] / 1000, end[1] / 1000],
                      "sides": ["left", "right"]} for start, end in zip(points, points[1:])]}]}
    return case


def cut_shield(case, side, box):
    cut(case.top, case.index("Metal3"), case.shields[side] & db.Region(box))


def shield_line(side, length, x, y):
    return f"RFP lacks its GND shield on Metal3 on the {side} for {um(length)} um {at(x, y)}"


def plane_line(metal, place, width, height, x, y):
    return f"RFP lacks GND on {metal} {place} it over {um(width)} x {um(height)} um {at(x, y)}"


STRAIGHT = [(0, 0), (0, 20000)]
# along x, then a left turn up y: the inside of the bend is on the left
BENT = [(0, 0), (20000, 0), (20000, 20000)]
ACROSS = SIGNAL // 2 + (SPACE + SHIELD) // 2


def shield_cases():
    cases = [route_case("route_shielded", STRAIGHT)]

    # running up y, the left side lies at -x
    case = route_case("route_shield_broken", STRAIGHT)
    cut_shield(case, "left", db.Box(-3000, 10000, -1000, 10010))
    case.expected = [shield_line("left", 10, -ACROSS, 10005)]
    cases.append(case)

    for metal, place in (("Metal2", "below"), ("Metal4", "above")):
        case = route_case(f"route_no_plane_{place}", STRAIGHT)
        cut(case.top, case.index(metal), db.Box(-1000, 8000, 1000, 12000))
        case.expected = [plane_line(metal, place, SIGNAL, 4000, 0, 10000)]
        cases.append(case)

    for missing, kept in (("left", "right"), ("right", "left")):
        case = route_case(f"route_{missing}_shield_missing", STRAIGHT, sides=(kept,))
        x = -ACROSS if missing == "left" else ACROSS
        case.expected = [shield_line(missing, 20000, x, 10000)]
        cases.append(case)

    cases.append(route_case("route_bent", BENT))

    # the outer (right) shield cut away around the corner, 1 um back along each segment
    case = route_case("route_bent_outer_cut", BENT)
    cut_shield(case, "right", db.Box(19000, -3000, 23000, 1000))
    case.expected = [shield_line("right", 1000, 19500, -ACROSS), shield_line("right", 1000, 20000 + ACROSS, 500)]
    cases.append(case)

    # inside the bend nothing is checked within width / 2 + reach = 2.5 um of the corner: slits in
    # the inner shield that end at that limit, straddle it and start at it
    limit = BENT[1][0] - SIGNAL // 2 - SPACE - SHIELD
    for name, left, reported in (("route_bent_inner_slit_before", limit - 10, 10),
                                 ("route_bent_inner_slit_across", limit - 5, 5),
                                 ("route_bent_inner_slit_after", limit, 0)):
        case = route_case(name, BENT)
        cut_shield(case, "left", db.Box(left, SIGNAL, left + 10, 3000))
        if reported:
            case.expected = [shield_line("left", reported, left + reported / 2, ACROSS)]
        cases.append(case)

    # the intent places the signal 1 um off the drawn one
    case = route_case("route_misplaced", STRAIGHT)
    for segment in case.intent["shields"][0]["segments"]:
        segment["start"][0] = segment["end"][0] = 1.0
    cases.append(case)

    cases.append(route_case("route_shield_unlabelled", STRAIGHT, shield_net="VSS"))
    return cases


# broken inputs

def write_broken(out):
    """Inputs that must fail, each with its reason."""
    good = out / "ring_closed.gds"
    record = json.loads(good.with_suffix(".json").read_text())
    broken = {}

    (out / "no_layout.json").write_text(json.dumps(record))
    broken["no_layout"] = "layout missing"

    (out / "empty_file.gds").write_bytes(b"")
    (out / "empty_file.json").write_text(json.dumps(record))
    broken["empty_file"] = "layout unreadable"

    db.Layout().write(str(out / "no_cell.gds"))
    (out / "no_cell.json").write_text(json.dumps(record))
    broken["no_cell"] = "expected one top cell, found 0"

    noise = random.Random(11)
    (out / "garbled_layout.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    (out / "garbled_layout.json").write_text(json.dumps(record))
    broken["garbled_layout"] = "layout unreadable"

    for name, text, reason in (
            ("no_intent", None, "intent missing"),
            ("garbled_intent", '{"cell": "ring_closed", "ports": [], "intent": {"guard_ring": [', "intent unreadable"),
            ("null_intent", json.dumps({**record, "intent": None}), "not an object"),
            ("unknown_device", json.dumps({**record, "intent": {**record["intent"], "guard_ring": ["D1", "Q9"]}}),
             "not in the layout: Q9"),
            ("nothing_to_check", json.dumps({**record, "intent": {"guard_ring": [], "rings": [], "shields": []}}),
             "no guard_ring device, no ring and no shield"),
            ("no_tie_net", json.dumps({**record, "intent": {**record["intent"], "tie_net": None}}), "no tie_net"),
            ("ring_inside_out", json.dumps({**record, "intent": {**record["intent"], "rings": [
                {**record["intent"]["rings"][0], "inner_um": record["intent"]["rings"][0]["outer_um"]}]}}),
             "does not lie inside"),
            ("unknown_ring_device", json.dumps({**record, "intent": {**record["intent"], "rings": [
                {**record["intent"]["rings"][0], "encloses": ["D1", "Q9"]}]}}), "not in the layout: Q9"),
            ("encloses_not_a_list", json.dumps({**record, "intent": {**record["intent"], "rings": [
                {**record["intent"]["rings"][0], "encloses": "D1"}]}}), "encloses of the intent is not a list")):
        (out / f"{name}.gds").write_bytes(good.read_bytes())
        if text is not None:
            (out / f"{name}.json").write_text(text)
        broken[name] = reason

    # a route segment off the axes
    route = json.loads((out / "route_shielded.json").read_text())
    route["intent"]["shields"][0]["segments"][0]["end"] = [1.0, 20.0]
    (out / "diagonal_segment.gds").write_bytes((out / "route_shielded.gds").read_bytes())
    (out / "diagonal_segment.json").write_text(json.dumps(route))
    broken["diagonal_segment"] = "does not run along x or y"
    return broken


def draw_cases(out_dir):
    """Write every case into out_dir; return the expected parts of the finding lines by case, and the broken inputs."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    expected = {}
    for case in ring_cases() + shield_cases():
        case.write(out)
        expected[case.name] = case.expected
    return expected, write_broken(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUT_DIR")
    cases, broken = draw_cases(sys.argv[1])
    print(f"{len(cases)} cases, {len(broken)} broken inputs")
