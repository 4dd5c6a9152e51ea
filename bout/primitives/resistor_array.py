"""Interdigitated row of rppd or rsil units with a dummy at each end."""

import klayout.db as db

from bout import draw, pcells
from bout.primitives import Primitive, named_instance, port

KINDS = ("rppd", "rsil")
BAND_WIDTH = 2.0
BAND_GAP = 0.5
LANE_SPACE = 0.25
# a narrowed lane's least width (um); each lane of the mixer's R_EA carries a quarter of quad A's tail
NARROW_LEAST = 1.0


def _check_size(kind, w, l):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}")
    for name, value in (("w", w), ("l", l)):
        draw.dbu(value)
        # the PCells draw no contacts on a width under 0.3 um that is no multiple of 10 nm,
        # and the kit allows no resistor under 0.5 um either way
        if value < 0.5:
            raise ValueError(f"{kind} {name} = {value} um is under the 0.5 um minimum")


def terminals(layout, unit):
    pads = sorted(unit.shapes(draw.layer_index(layout, "Metal1", "pin")).each(),
                  key=lambda shape: shape.bbox().bottom)
    if len(pads) != 2:
        raise pcells.PCellError("resistor PCell pins are not as expected")
    return pads[0].bbox(), pads[1].bbox()


def resistor_array(layout, kind="rppd", w=2.0, l=1.0, pattern="ABBA", spacing=1.0,
                   nets=None, dummy_net="DUMMY", order=None, top_spans=None, narrow=None):
    """Units of each letter are joined in parallel; nets maps a letter to its (top, bottom) nets.

    order gives the letters' bands from the row outwards, one list for the top bands and one for the
    bottom bands (alphabetical if None); None in a list leaves that level empty, so that the bands
    either side of it lie a band further apart. top_spans maps a letter to the (left, right) um, in
    the array's own coordinates, that its top band must reach beyond its own units; such a band does
    not run the whole row. narrow (um) is the width of each lane between its pad and its band, where
    it passes under the other nets' bands; without it a lane is as wide as its pitch allows."""
    _check_size(kind, w, l)
    if not pattern or not pattern.isalpha() or not pattern.isupper():
        raise ValueError("pattern is a string of capital letters, one per unit")
    if spacing < 1.0:
        raise ValueError("spacing under 1.0 um brings the pSD, SalBlock and EXTBlock frames too close")
    groups = sorted(set(pattern))
    nets = nets or {group: (f"{group}1", f"{group}2") for group in groups}
    if set(nets) != set(groups):
        raise ValueError("nets must name every letter of the pattern")
    top_order, bottom_order = order or (groups, groups)
    if sorted(item for item in top_order if item is not None) != groups or \
            sorted(item for item in bottom_order if item is not None) != groups:
        raise ValueError("each order must hold every letter of the pattern once")
    if set(top_spans or {}) - set(groups):
        raise ValueError("top_spans names a letter that is not in the pattern")

    name = f"resistor_array_{kind}_w{draw.dbu(w)}_l{draw.dbu(l)}_{pattern}"
    array = layout.create_cell(name)
    unit = pcells.place(layout, kind, w=f"{w}u", l=f"{l}u", b="0")
    bottom_pad, top_pad = terminals(layout, unit)
    pitch = draw.dbu(w) + draw.dbu(spacing)
    letters = ["dummy"] + list(pattern) + ["dummy"]
    units = []
    counts = {}
    for index, letter in enumerate(letters):
        counts[letter] = counts.get(letter, 0) + 1
        label = f"R{letter}{counts[letter]}" if letter != "dummy" else f"RD{counts[letter]}"
        x = index * pitch
        named_instance(layout, array, unit, x, 0, label)
        units.append({"name": label, "group": letter,
                      "top": top_pad.moved(x, 0), "bottom": bottom_pad.moved(x, 0)})

    # bands on Metal2, one per group on each side, the dummy band outermost; each unit end rises on
    # a Metal1 lane as wide as its pitch allows to its own band, so that one via level carries it
    band, gap = draw.dbu(BAND_WIDTH), draw.dbu(BAND_GAP)
    lane = (pitch - draw.dbu(LANE_SPACE)) // 10 * 10
    if narrow is not None and not draw.dbu(NARROW_LEAST) <= draw.dbu(narrow) <= lane:
        raise ValueError(f"narrow = {narrow} um is outside {NARROW_LEAST} to {draw.um(lane)} um, the lane this "
                         "pitch allows")
    frame = unit.bbox()
    first_top = max(frame.top, top_pad.top) + gap
    first_bottom = min(frame.bottom, bottom_pad.bottom) - gap
    ports = []
    bands = {}
    # every band runs the whole row, so a strap from above can land anywhere
    row_left = units[0]["top"].center().x - lane // 2
    row_right = units[-1]["top"].center().x + lane // 2
    for group in groups + ["dummy"]:
        members = [item for item in units if item["group"] == group]
        right = row_right + (gap + band if group == "dummy" else 0)
        top_level = list(top_order).index(group) if group != "dummy" else len(top_order)
        bottom_level = list(bottom_order).index(group) if group != "dummy" else len(bottom_order)
        top_left, top_right = row_left, right
        if group in (top_spans or {}):
            lanes = [item["top"].center().x for item in members]
            top_left = min([draw.dbu(top_spans[group][0])] + [x - lane // 2 for x in lanes])
            top_right = max([draw.dbu(top_spans[group][1])] + [x + lane // 2 for x in lanes])
        top_band = db.Box(top_left, first_top + top_level * (band + gap), top_right,
                          first_top + top_level * (band + gap) + band)
        bottom_band = db.Box(row_left, first_bottom - bottom_level * (band + gap) - band, right,
                             first_bottom - bottom_level * (band + gap))
        bands[group] = (top_band, bottom_band)
        for shape in (top_band, bottom_band):
            draw.rect(layout, array, "Metal2", shape)
        for item in members:
            center = item["top"].center().x
            for pad, target in ((item["top"], top_band), (item["bottom"], bottom_band)):
                pad_lane(layout, array, pad, target, center, lane, narrow)
        if group != "dummy":
            top_net, bottom_net = nets[group]
            ports.append(port(top_net, "Metal2", top_band))
            ports.append(port(bottom_net, "Metal2", bottom_band))

    # the dummy bands close on the right, beyond the last unit
    top_band, bottom_band = bands["dummy"]
    riser = db.Box(top_band.right - band, bottom_band.bottom, top_band.right, top_band.top)
    draw.rect(layout, array, "Metal2", riser)
    ports.append(port(dummy_net, "Metal2", bottom_band))

    intent = {
        "primitive": "resistor_array",
        "cell": name,
        "sizes": {"kind": kind, "w": w, "l": l, "pattern": pattern, "spacing": spacing},
        "devices": [{"name": item["name"], "group": item["group"]} for item in units],
        "matched": [{"name": item["name"], "group": item["group"]} for item in units
                    if item["group"] != "dummy"],
        "nets": {group: list(value) for group, value in nets.items()},
        "dummy_net": dummy_net,
        "guard_ring": [],
        "shields": [],
    }
    return Primitive(array, ports, intent)


def pad_lane(layout, cell, pad, target, center, lane, narrow=None):
    """A Metal1 lane at x = center from a resistor's pad to a Metal2 band above or below it, with its vias.

    With narrow (um) the lane is that wide between the pad and the band, and as wide as lane over both."""
    column = db.Box(center - lane // 2, min(pad.bottom, target.bottom), center + lane // 2, max(pad.top, target.top))
    if narrow is None:
        draw.rect(layout, cell, "Metal1", column)
    else:
        half = draw.dbu(narrow) // 2
        draw.rect(layout, cell, "Metal1", db.Box(center - half, column.bottom, center + half, column.top))
        for end in (pad, target):
            draw.rect(layout, cell, "Metal1", db.Box(column.left, end.bottom, column.right, end.top))
    draw.via_array(layout, cell, "Via1", db.Box(column.left, target.bottom, column.right, target.top))
    return column


def strap_to_band(layout, cell, emitter, band):
    """A Metal3 strap as wide as an emitter, from its via stack straight down onto an array band."""
    strap = db.Box(emitter.left, band.bottom, emitter.right, emitter.top)
    if strap.left < band.left or strap.right > band.right:
        raise ValueError("the band does not reach under the emitter")
    draw.via_stack(layout, cell, emitter, "Metal2", "Metal3")
    draw.rect(layout, cell, "Metal3", strap)
    draw.via_array(layout, cell, "Via2", db.Box(strap.left, band.bottom, strap.right, band.top))


def join_bands(layout, cell, bands, x, wire):
    """Bands of one net joined by a Metal3 strap at x; returns the strap."""
    bands = sorted(bands, key=lambda shape: shape.top)
    join = db.Box(x - wire // 2, bands[0].bottom, x + wire // 2, bands[-1].top)
    draw.rect(layout, cell, "Metal3", join)
    for shape in bands:
        draw.via_array(layout, cell, "Via2", db.Box(join.left, shape.bottom, join.right, shape.top))
    return join
