"""Guard-ring and shield check: rings closed around their devices, shielded nets covered on every side."""

import argparse
import re
import sys

import klayout.db as db

from bout import kit
from bout.checks import CheckError, check_files, named_devices, read_layout, read_record, require_object

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LABEL_PURPOSES = ("pin", "text")
SIDES = ("left", "right")
NPN = re.compile(r"npn13G2(\$\d+)?")

# the rings of bout/primitives/guard_ring.py leave up to 0.6 um without a contact where the side rows
# stop short of the corners; 0.8 um passes them and still catches two missing contacts in a row,
# which leave 0.92 um at the 0.36 um pitch
CONT_GAP_UM = 0.8


class Nets:
    """Shapes per layer of the nets that labels name, from KLayout's own connectivity."""

    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in ("Activ", "Cont") + METALS + VIAS:
            self.layers[name] = self.extractor.make_layer(_layer(layout, name), name)
            self.extractor.connect(self.layers[name])
        stack = [("Activ", "Cont", "Metal1")] + list(zip(METALS, VIAS, METALS[1:]))
        for lower, via, upper in stack:
            self.extractor.connect(self.layers[lower], self.layers[via])
            self.extractor.connect(self.layers[via], self.layers[upper])
        for metal in METALS:
            for purpose in LABEL_PURPOSES:
                try:
                    index = _layer(layout, metal, purpose)
                except kit.KitError:
                    continue
                labels = self.extractor.make_text_layer(index, f"{metal}.{purpose}")
                self.extractor.connect(self.layers[metal], labels)
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().circuit_by_name(top.name)
        self.cache = {}

    def region(self, net, layer):
        """Merged shapes on layer of every net that carries a label named net."""
        key = (net, layer)
        if key not in self.cache:
            # two pieces labelled alike stay two nets, and a net with two labels is named "A,B"
            found = [item for item in self.circuit.each_net() if net in item.name.split(",")] \
                if self.circuit else []
            if not found:
                raise CheckError(f"no label names net {net}")
            region = db.Region()
            for item in found:
                region += self.extractor.shapes_of_net(item, self.layers[layer], True)
            self.cache[key] = region.merged()
        return self.cache[key]


def _layer(layout, name, purpose="drawing"):
    return layout.layer(*kit.layer(f"{name}.{purpose}"))


def _drawn(layout, top, name):
    return db.Region(top.begin_shapes_rec(_layer(layout, name))).merged()


def device_boxes(layout, top):
    """Bounding box in the top cell of every instance named by the device property."""
    return {name: cell.bbox().transformed(transform) for name, cell, transform in named_devices(layout, top)}


def transistors(layout, top):
    """(cell, box in the top cell) of every npn13G2, known by its PCell cell or by its emitter window.

    An emitter window drawn outside such a cell is a device of its own, with no cell.
    """
    emitter = layout.find_layer(*kit.layer("EmWind.drawing"))
    cells = {cell.cell_index() for cell in layout.each_cell()
             if cell.cell_index() != top.cell_index() and cell.child_cells() == 0
             and (NPN.fullmatch(cell.basic_name()) or (emitter is not None and not cell.shapes(emitter).is_empty()))}
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.cell_index() in cells:
            found.append((cell, cell.bbox().transformed(iterator.trans() * iterator.inst_trans())))
        iterator.next()
    if emitter is not None:
        shapes = top.begin_shapes_rec(emitter)
        while not shapes.at_end():
            if shapes.cell_index() not in cells:
                found.append((None, shapes.shape().bbox().transformed(shapes.trans())))
            shapes.next()
    return found


# intent

def _list(intent, key):
    value = intent.get(key)
    if value is None:
        return []
    if not isinstance(value, list):
        raise CheckError(f"{key} of the intent is not a list")
    return value


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"{what} is not a number: {value!r}")
    return float(value)


def _point(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise CheckError(f"{what} is not a point [x, y]: {value!r}")
    return tuple(_number(item, what) for item in value)


def _box(value, what, dbu):
    if not isinstance(value, list) or len(value) != 4:
        raise CheckError(f"{what} is not a box [left, bottom, right, top]: {value!r}")
    left, bottom, right, top = (round(_number(item, what) / dbu) for item in value)
    if left >= right or bottom >= top:
        raise CheckError(f"{what} is empty: {value!r}")
    return db.Box(left, bottom, right, top)


def _metal(value, what, optional=False):
    if value is None and optional:
        return None
    if value not in METALS:
        raise CheckError(f"{what} must be one of {', '.join(METALS)}, not {value!r}")
    return value


def _step(start, end):
    return ((end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1]))


def _segments(entry, what):
    segments = []
    for number, segment in enumerate(_list(entry, "segments")):
        label = f"{what} segment {number}"
        require_object(segment, ("start", "end", "sides"), label)
        start, end = _point(segment["start"], f"{label} start"), _point(segment["end"], f"{label} end")
        if (start[0] != end[0]) == (start[1] != end[1]):
            raise CheckError(f"{label} does not run along x or y, or has no length")
        sides = segment["sides"]
        if not isinstance(sides, list) or any(side not in SIDES for side in sides):
            raise CheckError(f"{label} sides must be a list of left and right, not {sides!r}")
        if segments:
            previous = segments[-1]
            if previous["end"] != start:
                raise CheckError(f"{label} does not start where the one before ends")
            first, second = _step(previous["start"], previous["end"]), _step(start, end)
            if first[0] * second[0] + first[1] * second[1] != 0:
                raise CheckError(f"{label} does not turn by 90 degrees from the one before")
        segments.append({"start": start, "end": end, "sides": list(sides)})
    if not segments:
        raise CheckError(f"{what} has no segments")
    return segments


# rings

class Ties:
    """Holes of the closed rings of each net on Activ, on the pSD over that Activ and on Metal1."""

    def __init__(self, nets, pimplant):
        self.nets = nets
        self.pimplant = pimplant
        self.cache = {}

    def holes(self, net, ring=None):
        """With ring, only the holes of that ring of the intent: inside it, of a polygon that covers its band."""
        key = (net, None) if ring is None else (net, ring["outer"], ring["inner"])
        if key not in self.cache:
            if ring is None:
                active = self.nets.region(net, "Activ")
                layers = {"Activ": active, "pSD": self.pimplant.overlapping(active),
                          "Metal1": self.nets.region(net, "Metal1")}
                self.cache[key] = {name: _holes(region) for name, region in layers.items()}
            else:
                band = db.Region(ring["outer"]) - db.Region(ring["inner"])
                self.cache[key] = {name: [(polygon, hole) for polygon, hole in holes
                                          if hole.bbox().inside(ring["outer"])
                                          and (band - db.Region(polygon)).is_empty()]
                                   for name, holes in self.holes(net).items()}
        return self.cache[key]

    def open_on(self, box, net, ring=None):
        """Layers on which no hole holds box."""
        return [name for name, holes in self.holes(net, ring).items()
                if not any(_encloses(box, polygon, hole, name != "Activ") for polygon, hole in holes)]


def enclosure_findings(cell, ties, device, box, nets, dbu, ring=None):
    """A line for a device that no closed ring of nets holds on Activ, pSD and Metal1; with ring, only that one."""
    where = f"{_at(*_centre(box), dbu)}, device box {_box_text(box, dbu)}"
    if not nets:
        return [f"{cell}: {device} is not enclosed by a closed ring: the intent names no ring {where}"]
    open_on = min((ties.open_on(box, net, ring) for net in nets), key=len)
    if not open_on:
        return []
    own = f" of the ring that names it, inner box {_box_text(ring['inner'], dbu)}" if ring else ""
    return [f"{cell}: {device} is not enclosed by a closed ring on {' or '.join(nets)} "
            f"(open on {', '.join(open_on)}{own}) {where}"]


def _holes(region):
    return [(polygon, db.Polygon(list(polygon.each_point_hole(index))))
            for polygon in region.each() for index in range(polygon.holes())]


def _encloses(box, polygon, hole, overlap):
    """The hole holds the box; with overlap, the box may also lie on the ring's own polygon.

    The inner edge of a ring is that of its Activ. pSD reaches inside it by its enclosure of Activ,
    and Metal1 straps from the ring to a device's tie terminal cut into the hole, so on those two
    layers the device box may overlap the ring.
    """
    if not overlap and not (hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)):
        return False
    rest = db.Region(box) - db.Region(hole)
    if overlap:
        rest -= db.Region(polygon)
    return rest.is_empty() and not (db.Region(box) & db.Region(hole)).is_empty()


def _box_text(box, dbu):
    return f"({box.left * dbu:.4f}, {box.bottom * dbu:.4f}, {box.right * dbu:.4f}, {box.top * dbu:.4f}) um"


def _centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def _at(x, y, dbu):
    return f"at ({x * dbu:.4f}, {y * dbu:.4f}) um"


def ring_findings(cell, ring, drawn, dbu):
    """Parts of a ring's band that Activ, pSD or Metal1 leave open, and stretches without a contact."""
    inner, outer = ring["inner"], ring["outer"]
    band = db.Region(outer) - db.Region(inner)
    lines = []
    for name in ("Activ", "pSD", "Metal1"):
        for piece in (band - drawn[name]).merged().each():
            box = piece.bbox()
            lines.append(f"{cell}: ring on {ring['net']} has a gap in {name} of {box.width() * dbu:.3f} x "
                         f"{box.height() * dbu:.3f} um {_at(*_centre(box), dbu)}")

    # contacts per side, along the inner edge, which faces the devices: a contact of a corner square
    # counts for both sides that meet there, and a band widened outward needs no more contacts
    limit = round(CONT_GAP_UM / dbu)
    contacts = drawn["Cont"] & band
    sides = (
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom), 0),
        ("top", db.Box(outer.left, inner.top, outer.right, outer.top), 0),
        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top), 1),
        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top), 1),
    )
    for side, strip, axis in sides:
        spans = [_span(piece.bbox(), axis) for piece in (contacts & db.Region(strip)).each()]
        low, high = _span(inner, axis)
        for start, end in _uncovered(spans, low, high):
            if end - start > limit:
                middle = (start + end) / 2
                across = (strip.bottom + strip.top) / 2 if axis == 0 else (strip.left + strip.right) / 2
                x, y = (middle, across) if axis == 0 else (across, middle)
                lines.append(f"{cell}: ring on {ring['net']} has no contact along {(end - start) * dbu:.3f} um "
                             f"of its {side} side {_at(x, y, dbu)}")
    return lines


def _span(box, axis):
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def _uncovered(spans, low, high):
    """Stretches of [low, high] that no span covers."""
    stretches = []
    reached = low
    for start, end in sorted(spans):
        if start > reached:
            stretches.append((reached, min(start, high)))
        reached = max(reached, end)
        if reached >= high:
            break
    if reached < high:
        stretches.append((reached, high))
    return [(start, end) for start, end in stretches if end > start]


def _less(stretches, cut):
    """Stretches less one interval."""
    kept = []
    for start, end in stretches:
        for piece in ((start, min(end, cut[0])), (max(start, cut[1]), end)):
            if piece[1] > piece[0]:
                kept.append(piece)
    return kept


# shields

def _inside_side(first, second):
    """Side of travel on the inside of the bend from step first to step second."""
    turn = first[0] * second[1] - first[1] * second[0]
    return "left" if turn > 0 else "right"


def shield_findings(cell, nets, entry, dbu):
    net, shield_net, layer = entry["net"], entry["shield_net"], entry["layer"]
    half = _number(entry["width"], f"width of {net}") / 2 / dbu
    reach = _number(entry["reach"], f"reach of {net}") / dbu
    if half <= 0 or reach <= 0:
        raise CheckError(f"shield of {net} needs a positive width and reach")
    segments = entry["segments"]
    steps = [_step(segment["start"], segment["end"]) for segment in segments]
    signal = nets.region(net, layer)
    shield = nets.region(shield_net, layer)
    planes = {place: nets.region(shield_net, entry[place]) for place in ("below", "above") if entry[place]}
    lines = []

    footprints = db.Region()
    for index, segment in enumerate(segments):
        (x0, y0), (x1, y1) = ((value / dbu for value in point) for point in (segment["start"], segment["end"]))
        step = steps[index]
        axis = 0 if step[0] else 1
        left = (-step[1], step[0])
        footprint = _rectangle((x0, y0), (x1, y1), left, -half, half)
        if not (db.Region(footprint) - signal).is_empty():
            raise CheckError(f"{net} has no metal on {layer} along its segment from {segment['start']} to "
                             f"{segment['end']}: the intent does not match the layout")
        footprints.insert(footprint)

        # side shields, less the inside of each bend within width / 2 + reach of its corner
        low, high = sorted((x0, x1) if axis == 0 else (y0, y1))
        for side in segment["sides"]:
            sign = 1 if side == "left" else -1
            window = _rectangle((x0, y0), (x1, y1), left, sign * half, sign * (half + reach))
            spans = [_span(piece.bbox(), axis) for piece in (shield & db.Region(window)).each()]
            stretches = _uncovered(spans, round(low), round(high))
            bends = []
            if index > 0 and _inside_side(steps[index - 1], step) == side:
                bends.append((x0, y0))
            if index + 1 < len(segments) and _inside_side(step, steps[index + 1]) == side:
                bends.append((x1, y1))
            for corner in bends:
                centre = corner[axis]
                stretches = _less(stretches, (centre - half - reach, centre + half + reach))
            across = (y0 if axis == 0 else x0) + sign * left[1 - axis] * (half + reach / 2)
            for start, end in stretches:
                middle = (start + end) / 2
                x, y = (middle, across) if axis == 0 else (across, middle)
                lines.append(f"{cell}: {net} lacks its {shield_net} shield on {layer} on the {side} for "
                             f"{(end - start) * dbu:.3f} um {_at(x, y, dbu)}")

    for place, plane in planes.items():
        for piece in (footprints - plane).merged().each():
            box = piece.bbox()
            lines.append(f"{cell}: {net} lacks {shield_net} on {entry[place]} {place} it over "
                         f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um {_at(*_centre(box), dbu)}")
    return lines


def _rectangle(start, end, normal, near, far):
    """The box between offsets near and far along normal from the line start to end (dbu)."""
    xs = [start[0] + normal[0] * near, start[0] + normal[0] * far, end[0] + normal[0] * near,
          end[0] + normal[0] * far]
    ys = [start[1] + normal[1] * near, start[1] + normal[1] * far, end[1] + normal[1] * near,
          end[1] + normal[1] * far]
    return db.Box(round(min(xs)), round(min(ys)), round(max(xs)), round(max(ys)))


# the check

def findings(gds):
    """One line per unringed device, ring gap and missing shield."""
    layout, top = read_layout(gds)
    intent = read_record(gds)["intent"]
    if not isinstance(intent, dict):
        raise CheckError(f"{gds}: the intent is not an object")
    dbu = layout.dbu

    guarded = _list(intent, "guard_ring")
    if any(not isinstance(name, str) for name in guarded):
        raise CheckError("guard_ring must list device names")
    rings = []
    for number, ring in enumerate(_list(intent, "rings")):
        what = f"ring {number}"
        require_object(ring, ("net", "inner_um", "outer_um"), what)
        inner, outer = _box(ring["inner_um"], f"{what} inner_um", dbu), _box(ring["outer_um"], f"{what} outer_um", dbu)
        if not (outer.left < inner.left and outer.bottom < inner.bottom
                and inner.right < outer.right and inner.top < outer.top):
            raise CheckError(f"{what}: inner_um does not lie inside outer_um")
        if not isinstance(ring["net"], str):
            raise CheckError(f"{what} net is not a name: {ring['net']!r}")
        encloses = _list(ring, "encloses")
        if any(not isinstance(name, str) for name in encloses):
            raise CheckError(f"{what} encloses must list device names")
        rings.append({"net": ring["net"], "inner": inner, "outer": outer, "encloses": encloses})
    shields = []
    for number, entry in enumerate(_list(intent, "shields")):
        what = f"shield {number}"
        require_object(entry, ("net", "shield_net", "layer", "width", "reach", "segments"), what)
        shields.append({**entry, "layer": _metal(entry["layer"], f"{what} layer"),
                        "below": _metal(entry.get("below"), f"{what} below", optional=True),
                        "above": _metal(entry.get("above"), f"{what} above", optional=True),
                        "segments": _segments(entry, what)})
    if not guarded and not rings and not shields:
        raise CheckError(f"{gds}: the intent names no guard_ring device, no ring and no shield")
    if guarded and not isinstance(intent.get("tie_net"), str):
        raise CheckError("the intent lists guard_ring devices but names no tie_net")

    boxes = device_boxes(layout, top)
    owners = {}
    for ring in rings:
        for name in ring["encloses"]:
            owners.setdefault(name, []).append(ring)
    missing = [name for name in dict.fromkeys(guarded + list(owners)) if name not in boxes]
    if missing:
        raise CheckError(f"devices of the intent not in the layout: {', '.join(missing)}")

    # npn13G2 that the intent does not name, found from the layout
    names = {(cell.cell_index(), cell.bbox().transformed(transform)): name
             for name, cell, transform in named_devices(layout, top)}
    unlisted = []
    for cell, box in transistors(layout, top):
        name = names.get((cell.cell_index(), box)) if cell else None
        if name is None:
            unlisted.append((f"unnamed {cell.name}" if cell else "EmWind outside an npn13G2 cell", box))
        elif name not in owners and name not in guarded:
            unlisted.append((name, box))

    # flattened once the device boxes are known, so that one circuit holds every net and its labels
    top.flatten(-1, True)
    nets = Nets(layout, top)
    drawn = {name: _drawn(layout, top, name) for name in ("Activ", "pSD", "Cont", "Metal1")}
    ties = Ties(nets, drawn["pSD"])
    tie_net = intent.get("tie_net")
    lines = []
    for ring in rings:
        for name in ring["encloses"]:
            lines += enclosure_findings(top.name, ties, name, boxes[name], [ring["net"]], dbu, ring)
    for name in guarded:
        if not any(ring["net"] == tie_net for ring in owners.get(name, [])):
            lines += enclosure_findings(top.name, ties, name, boxes[name], [tie_net], dbu)
    ring_nets = list(dict.fromkeys([ring["net"] for ring in rings] + ([tie_net] if isinstance(tie_net, str) else [])))
    for name, box in unlisted:
        lines += enclosure_findings(top.name, ties, name, box, ring_nets, dbu)
    for ring in rings:
        lines += ring_findings(top.name, ring, drawn, dbu)
    for entry in shields:
        lines += shield_findings(top.name, nets, entry, dbu)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    return check_files(findings, parser.parse_args(argv).gds)


if __name__ == "__main__":
    sys.exit(main())
