"""Builders of the test structures, one call per layout script."""

import klayout.db as db

from bout import draw, pcells, structure
from bout.primitives import Primitive, named_instance, port
from bout.primitives.current_mirror import WIRE, current_mirror
from bout.primitives.degenerated_pair import degenerated_pair
from bout.primitives.guard_ring import guard_ring
from bout.primitives.hbt_quad import hbt_quad, npn_pins
from bout.primitives.resistor_array import resistor_array, terminals
from bout.primitives.shielded_route import LEAD, end_box, lateral_offsets, offset_path, shielded_route, track


def _frame(name, build, tie_net="SUB", ties=True, tie_label="ring", clearance=1.0):
    """Place a primitive in a top cell inside a guard ring; ports on tie_net drop to its lower side.

    The tie net is labelled on the ring's lower side, or with tie_label="primitive" on the
    primitive's own tie port, where a bench must take its ground.
    """
    layout = pcells.new_layout()
    top = layout.create_cell(name)
    primitive = build(layout)
    top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans()))
    if not ties:
        return layout, top, structure.label_ports(layout, top, primitive.ports), primitive.intent
    inner = [item for item in primitive.ports if item["net"] != tie_net]
    ports = structure.label_ports(layout, top, inner)
    ring = guard_ring(layout, primitive.cell.bbox(), net=tie_net, clearance=clearance,
                      encloses=primitive.intent.get("guard_ring", []))
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    tie = ring.ports[0]
    for item in primitive.ports:
        if item["net"] == tie_net:
            structure.drop_to_strap(layout, top, item, draw.box(*tie["box"]))
    if tie_label == "primitive":
        tie = next(item for item in primitive.ports if item["net"] == tie_net)
    ports += structure.label_ports(layout, top, [tie])
    return layout, top, ports, {**primitive.intent, "tie_net": tie_net, "rings": [ring.intent]}


def _write(name, build, out, tie_net="SUB", ties=True, tie_label="ring", clearance=1.0):
    layout, top, ports, intent = _frame(name, build, tie_net, ties, tie_label, clearance)
    return structure.write(layout, top, ports, intent, out or structure.out_dir())


def hbt_quad_structure(nx, out=None):
    return _write(f"ts_hbt_quad_nx{nx}", lambda layout: hbt_quad(layout, nx=nx), out)


def resistor_array_structure(name, kind, w, l, pattern, out=None):
    return _write(name, lambda layout: resistor_array(layout, kind=kind, w=w, l=l, pattern=pattern,
                                                      dummy_net="SUB"), out)


def degenerated_pair_structure(name, nx, kind, w, l, pattern, out=None):
    return _write(name, lambda layout: degenerated_pair(layout, nx=nx, kind=kind, w=w, l=l,
                                                        pattern=pattern, dummy_net="SUB"), out)


def current_mirror_structure(name, ratio, nx, degeneration=None, out=None):
    return _write(name, lambda layout: current_mirror(layout, ratio=ratio, nx=nx, degeneration=degeneration),
                  out, tie_net="GND")


def guard_ring_structure(name, width, clearance=1.0, out=None):
    """One npn13G2 inside a ring, which is its only substrate tie; C, B and E are labelled on its pins."""
    def build(layout):
        cell = layout.create_cell(f"npn_in_ring_w{draw.dbu(width)}")
        device = pcells.place(layout, "npn13G2", Nx=1, le="0.9u", we="0.07u")
        named_instance(layout, cell, device, 0, 0, "Q1")
        ring = guard_ring(layout, device.bbox(), width=width, clearance=clearance, net="GND", encloses=["Q1"])
        cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
        pins = npn_pins(layout, device)
        ports = [port(net, layer, pins[net]) for net, layer in (("C", "Metal1"), ("B", "Metal1"), ("E", "Metal2"))]
        intent = {"primitive": "guard_ring", "cell": cell.name, "devices": [{"name": "Q1"}],
                  "matched": [], "guard_ring": ["Q1"], "tie_net": "GND", "rings": [ring.intent], "shields": []}
        return Primitive(cell, ports + ring.ports, intent)

    return _write(name, build, out, tie_net="GND", ties=False)


TERMINATION = ("rsil", 1.0, 6.0)
AGGRESSOR_SPACE = 1.0


def shielded_route_structure(name, path, shielded=True, metal="Metal3", width=1.0, space=1.0,
                             shield_space=1.0, shield_width=1.0, via_pitch=5.0, out=None):
    """RFP and RFN along path with an aggressor (AGG) on the right, each ending in a rsil unit.

    The pair's units go to GND, labelled on their bar, and the aggressor's to AGND. The
    terminations hang below the far end, so the path must end running down (-y).
    """
    def build(layout):
        route = shielded_route(layout, path, metal=metal, width=width, space=space, shield_space=shield_space,
                               shield_width=shield_width, via_pitch=via_pitch, shielded=shielded)
        cell = layout.create_cell(f"{route.cell.name}_terminated")
        cell.insert(db.CellInstArray(route.cell.cell_index(), db.Trans()))
        points = [(draw.dbu(x), draw.dbu(y)) for x, y in path]
        if points[-1][0] != points[-2][0] or points[-1][1] >= points[-2][1]:
            raise ValueError("the path must end running down, towards the terminations")
        w, lead = draw.dbu(width), draw.dbu(LEAD)
        signal, shield, outer = lateral_offsets(width, space, shield_space, shield_width)
        aggressor = -(outer + draw.dbu(AGGRESSOR_SPACE) + w // 2)
        line = offset_path(points, aggressor, lead)
        cell.shapes(draw.layer_index(layout, metal)).insert(track(line, w))

        # one rsil unit under the far end of each line, its top pad joined to the line's end
        kind, unit_w, unit_l = TERMINATION
        unit = pcells.place(layout, kind, w=f"{unit_w}u", l=f"{unit_l}u", b="0")
        bottom_pad, top_pad = terminals(layout, unit)
        end_y = points[-1][1] - lead
        columns = {"RFP": signal, "RFN": -signal, "AGG": aggressor}
        units = []
        for net, offset in columns.items():
            # travelling down, the left of travel lies at +x
            x = points[-1][0] + offset
            origin = db.Point(x - top_pad.center().x, end_y - draw.dbu(0.5) - top_pad.top)
            named_instance(layout, cell, unit, origin.x, origin.y, f"RT{net[-1]}" if net != "AGG" else "RTA")
            end = db.Box(x - w // 2, end_y, x + w // 2, end_y + w)
            draw.rect(layout, cell, "Metal1", db.Box(end.left, top_pad.moved(origin.x, origin.y).bottom,
                                                     end.right, end.top))
            draw.via_stack(layout, cell, end, "Metal1", metal)
            units.append(bottom_pad.moved(origin.x, origin.y))

        # GND bar under the pair's bottom pads, with the side shields carried down onto it; the
        # aggressor returns through a bar of its own (AGND), so that its current never flows in GND
        wire = draw.dbu(WIRE)
        reach = [points[-1][0] + columns["RFP"], points[-1][0] + columns["RFN"]]
        if shielded:
            reach += [points[-1][0] - shield, points[-1][0] + shield]
        half = max(w, draw.dbu(shield_width)) // 2
        bar = db.Box(min(reach) - half, units[0].bottom - wire, max(reach) + half, units[0].top)
        draw.rect(layout, cell, "Metal1", bar)
        aggressor_pad = units[2]
        return_bar = db.Box(aggressor_pad.left, aggressor_pad.bottom - wire, aggressor_pad.right, aggressor_pad.top)
        draw.rect(layout, cell, "Metal1", return_bar)
        if shielded:
            sw = draw.dbu(shield_width)
            for x in (points[-1][0] - shield, points[-1][0] + shield):
                draw.rect(layout, cell, metal, db.Box(x - sw // 2, bar.bottom, x + sw // 2, points[-1][1]))
                draw.via_stack(layout, cell, db.Box(x - sw // 2, bar.bottom, x + sw // 2, bar.top), "Metal1", metal)

        ports = [item for item in route.ports if item["name"] in ("RFP.start", "RFN.start")]
        ports = [{**item, "name": item["net"]} for item in ports]
        ports.append(port("AGG", metal, end_box(line, w, at_start=True)))
        ports.append(port("AGND", "Metal1", return_bar))
        ports.append(port("GND", "Metal1", bar))
        names = ["RTP", "RTN", "RTA"]
        intent = {**route.intent, "devices": [{"name": item} for item in names], "guard_ring": names,
                  "aggressor": {"net": "AGG", "offset_um": draw.um(aggressor)}}
        return Primitive(cell, ports, intent)

    return _write(name, build, out, tie_net="GND", tie_label="primitive")


WIRE_RING_CLEARANCE = 6.0


def wire_structure(name, metal, length, width, out=None):
    """A straight wire from IN down to a rsil unit of its own width to GND, by vias at both ends off Metal1.

    The unit is six squares long (50.6 ohm). The IN label lies length um from the centre of the
    unit's top pad, at the centre of the width-by-width pin where the wire ends.
    """
    def build(layout):
        w = draw.dbu(width)
        cell = layout.create_cell(f"wire_{metal.lower()}_l{draw.dbu(length)}_w{w}")
        unit = pcells.place(layout, "rsil", w=f"{width}u", l=f"{6 * width}u", b="0")
        bottom_pad, top_pad = terminals(layout, unit)
        named_instance(layout, cell, unit, 0, 0, "RT")
        x, y = top_pad.center().x, top_pad.center().y
        top = y + draw.dbu(length) + w // 2
        pin = db.Box(x - w // 2, top - w, x + w // 2, top)
        draw.rect(layout, cell, metal, db.Box(x - w // 2, top_pad.bottom, x + w // 2, top))
        if metal != "Metal1":
            draw.via_stack(layout, cell, pin, "Metal1", metal)
            levels = draw.METALS[:draw.METALS.index(metal) + 1]
            for lower, via in zip(levels[:-1], draw.VIAS):
                if lower != "Metal1":
                    draw.rect(layout, cell, lower, top_pad)
                # the pad is 0.26 um tall, so the vias take the 0.05 um end cap in x only
                draw.via_array(layout, cell, via, top_pad, enclosure=(0.05, 0.03))
        bar = db.Box(bottom_pad.left, bottom_pad.bottom - draw.dbu(WIRE), bottom_pad.right, bottom_pad.top)
        draw.rect(layout, cell, "Metal1", bar)
        ports = [port("IN", "Metal1", pin), port("GND", "Metal1", bar)]
        intent = {"primitive": "wire", "cell": cell.name,
                  "sizes": {"metal": metal, "length": length, "width": width},
                  "devices": [{"name": "RT"}], "matched": [], "guard_ring": ["RT"], "shields": [],
                  "paths": [{"name": "wire", "from": "IN", "to": "RT.1", "group": "wire"}]}
        return Primitive(cell, ports, intent)

    # the ring stands beyond the extractor's 5 um halo, so that the wire couples to the substrate alone
    return _write(name, build, out, tie_net="GND", clearance=WIRE_RING_CLEARANCE)
