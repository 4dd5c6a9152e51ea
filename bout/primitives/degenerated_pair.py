"""Two npn13G2 mirrored about one axis, each with its emitter resistor to a common tail."""

import klayout.db as db

from bout import draw, pcells
from bout.primitives import Primitive, named_instance, port
from bout.primitives.hbt_quad import npn_pins
from bout.primitives.resistor_array import join_bands, resistor_array, strap_to_band

GAP = 1.0
WIRE = 0.8
JOIN = 2.0


def degenerated_pair(layout, nx=2, kind="rppd", w=2.0, l=1.0, pattern="ABBA", spacing=1.0,
                     device_gap=GAP, dummy_net="SUB"):
    """Q1 on the left and Q2 mirrored on the right; R_E of each side is the parallel of its units."""
    if sorted(set(pattern)) != ["A", "B"] or pattern.count("A") != pattern.count("B"):
        raise ValueError("pattern must hold as many A units (Q1 side) as B units (Q2 side)")
    name = f"degenerated_pair_nx{nx}_{kind}_w{draw.dbu(w)}_l{draw.dbu(l)}_{pattern}"
    pair = layout.create_cell(name)
    device = pcells.place(layout, "npn13G2", Nx=nx, le="0.9u", we="0.07u")
    frame = device.bbox()
    pins = npn_pins(layout, device)
    gap, wire = draw.dbu(device_gap), draw.dbu(WIRE)

    # devices, Q2 as the mirror image of Q1
    x2 = 2 * frame.right + gap
    axis = frame.right + gap // 2
    named_instance(layout, pair, device, 0, 0, "Q1")
    named_instance(layout, pair, device, x2, 0, "Q2", mirror=True)
    mirror = db.Trans(db.Trans.M90, x2, 0)
    sides = {"Q1": pins, "Q2": {key: box.transformed(mirror) for key, box in pins.items()}}

    ports = []

    # collectors straight up
    collector_top = frame.top + gap + wire
    for device_name, net in (("Q1", "C1"), ("Q2", "C2")):
        strip = sides[device_name]["C"]
        plate = db.Box(strip.left, strip.bottom, strip.right, collector_top)
        draw.rect(layout, pair, "Metal1", plate)
        ports.append(port(net, "Metal1", db.Box(plate.left, collector_top - wire, plate.right, collector_top)))

    # bases out to either side, under the devices
    base_top = frame.bottom - gap
    base_bottom = base_top - wire
    for device_name, net, outward in (("Q1", "B1", -1), ("Q2", "B2", 1)):
        strip = sides[device_name]["B"]
        draw.rect(layout, pair, "Metal1", db.Box(strip.left, base_bottom, strip.right, strip.top))
        if outward < 0:
            run = db.Box(frame.left - gap, base_bottom, strip.right, base_top)
        else:
            run = db.Box(strip.left, base_bottom, x2 - frame.left + gap, base_top)
        draw.rect(layout, pair, "Metal1", run)
        end = db.Box(run.left, base_bottom, run.left + wire, base_top) if outward < 0 else \
            db.Box(run.right - wire, base_bottom, run.right, base_top)
        ports.append(port(net, "Metal1", end))

    # emitter resistors below, centred on the axis
    resistors = resistor_array(layout, kind=kind, w=w, l=l, pattern=pattern, spacing=spacing,
                               nets={"A": ("E1", "TAIL"), "B": ("E2", "TAIL")}, dummy_net=dummy_net)
    array_box = resistors.cell.bbox()
    shift = db.Trans(axis - array_box.center().x, base_bottom - gap - array_box.top)
    pair.insert(db.CellInstArray(resistors.cell.cell_index(), shift))
    bands = {}
    for item in resistors.ports:
        bands.setdefault(item["net"], []).append(draw.box(*item["box"]).transformed(shift))

    # emitters down to their bands on Metal4
    for device_name, net in (("Q1", "E1"), ("Q2", "E2")):
        strap_to_band(layout, pair, sides[device_name]["E"], bands[net][0])

    # tail bands joined on the axis
    ports.append(port("TAIL", "Metal3", join_bands(layout, pair, bands["TAIL"], axis, draw.dbu(JOIN))))
    dummy = [item for item in resistors.ports if item["net"] == dummy_net][0]
    ports.append({**dummy, "box": draw.box_um(draw.box(*dummy["box"]).transformed(shift))})

    intent = {
        "primitive": "degenerated_pair",
        "cell": name,
        "sizes": {"nx": nx, **resistors.intent["sizes"]},
        "devices": [{"name": "Q1", "pair": "A"}, {"name": "Q2", "pair": "B"}],
        "resistors": resistors.intent["devices"],
        "matched": resistors.intent["matched"],
        "mirrored": {"axis_um": draw.um(axis), "pairs": [["Q1", "Q2"]]},
        "guard_ring": ["Q1", "Q2"],
        "shields": [],
        "paths": [{"name": "re_q1", "from": "TAIL", "to": "Q1.E", "group": "degeneration"},
                  {"name": "re_q2", "from": "TAIL", "to": "Q2.E", "group": "degeneration"},
                  {"name": "base_q1", "from": "B1", "to": "Q1.B", "group": "base"},
                  {"name": "base_q2", "from": "B2", "to": "Q2.B", "group": "base"},
                  {"name": "collector_q1", "from": "C1", "to": "Q1.C", "group": "collector"},
                  {"name": "collector_q2", "from": "C2", "to": "Q2.C", "group": "collector"}],
    }
    return Primitive(pair, ports, intent)

