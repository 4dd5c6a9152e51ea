"""Switching quad of four npn13G2 in a common-centroid row (A B B A)."""

import klayout.db as db

from bout import draw, pcells
from bout.primitives import Primitive, named_instance, port

# devices from left to right: name, pair, base net, collector net
ROW = [
    ("Q1", "A", "LOP", "IFP"),
    ("Q3", "B", "LON", "IFP"),
    ("Q4", "B", "LOP", "IFN"),
    ("Q2", "A", "LON", "IFN"),
]
EMITTER = {"A": "EA", "B": "EB"}

BUS_WIDTH = 0.8
BUS_GAP = 0.5
EMITTER_BUS = 2.0
EMITTER_STRAP = 0.6
EMITTER_STRAP_WIDTH = 1.0


def npn_pins(layout, device):
    """Collector, base and emitter pin boxes of an npn13G2 variant, in dbu."""
    metal1 = sorted(device.shapes(draw.layer_index(layout, "Metal1", "pin")).each(),
                    key=lambda shape: shape.bbox().bottom)
    metal2 = list(device.shapes(draw.layer_index(layout, "Metal2", "pin")).each())
    if len(metal1) != 2 or len(metal2) != 1:
        raise pcells.PCellError("npn13G2 pins are not as expected")
    return {"C": metal1[1].bbox(), "B": metal1[0].bbox(), "E": metal2[0].bbox()}


def hbt_quad(layout, nx=1, spacing=0.0, le="0.9u", we="0.07u"):
    """Place the quad; spacing is the gap between the devices' pSD frames in um."""
    if nx < 1:
        raise ValueError("nx must be at least 1")
    if spacing < 0:
        raise ValueError("spacing must not be negative")
    name = f"hbt_quad_nx{nx}" + (f"_s{draw.dbu(spacing)}" if spacing else "")
    quad = layout.create_cell(name)
    device = pcells.place(layout, "npn13G2", Nx=nx, le=le, we=we)
    frame = device.bbox()
    pitch = frame.width() + draw.dbu(spacing)
    pins = npn_pins(layout, device)

    devices = []
    for index, (device_name, pair, base, collector) in enumerate(ROW):
        x = index * pitch
        named_instance(layout, quad, device, x, 0, device_name)
        devices.append({"name": device_name, "pair": pair, "origin": [draw.um(x), 0.0],
                        "C": collector, "B": base, "E": EMITTER[pair],
                        "C_box": pins["C"].moved(x, 0), "B_box": pins["B"].moved(x, 0),
                        "E_box": pins["E"].moved(x, 0)})

    width, gap = draw.dbu(BUS_WIDTH), draw.dbu(BUS_GAP)
    ports = []

    # collectors: one wide Metal1 plate over each adjacent pair
    collector_top = frame.top + gap + width
    for net, members in (("IFP", devices[0:2]), ("IFN", devices[2:4])):
        plate = db.Box(members[0]["C_box"].left, members[0]["C_box"].bottom,
                       members[1]["C_box"].right, collector_top)
        draw.rect(layout, quad, "Metal1", plate)
        ports.append(port(net, "Metal1", db.Box(plate.left, collector_top - width,
                                                  plate.right, collector_top)))

    # bases: LOP on Metal2 under the row, LON on Metal1 below it
    lop_top = frame.bottom - gap
    lop_bottom = lop_top - width
    lon_top = lop_bottom - gap
    lon_bottom = lon_top - width
    for item in devices:
        base = item["B_box"]
        bottom = lop_bottom if item["B"] == "LOP" else lon_bottom
        draw.rect(layout, quad, "Metal1", db.Box(base.left, bottom, base.right, base.top))
        if item["B"] == "LOP":
            draw.via_array(layout, quad, "Via1", db.Box(base.left, lop_bottom, base.right, lop_top))
    lop = [item["B_box"] for item in devices if item["B"] == "LOP"]
    lon = [item["B_box"] for item in devices if item["B"] == "LON"]
    lop_bus = db.Box(lop[0].left, lop_bottom, lop[-1].right, lop_top)
    lon_bus = db.Box(lon[0].left, lon_bottom, lon[-1].right, lon_top)
    draw.rect(layout, quad, "Metal2", lop_bus)
    draw.rect(layout, quad, "Metal1", lon_bus)
    ports.append(port("LOP", "Metal2", lop_bus))
    ports.append(port("LON", "Metal1", lon_bus))

    # emitters: every emitter up to Metal3 alike, with one strap from its centre, the A pair's
    # down to a bus under the emitters and the B pair's up to a bus over them; the B bus is
    # narrower in the ratio of the two buses' runs from their centres, so that each port sees
    # the same resistance to each of its devices
    strap, strap_gap = draw.dbu(EMITTER_STRAP_WIDTH), draw.dbu(EMITTER_STRAP)
    for item in devices:
        draw.via_stack(layout, quad, item["E_box"], "Metal2", "Metal3")
    emitter = devices[0]["E_box"]
    center = (devices[0]["E_box"].center().x + devices[-1]["E_box"].center().x) // 2
    a_run = center - devices[0]["E_box"].center().x - strap // 2
    b_run = center - devices[1]["E_box"].center().x - strap // 2
    a_width = draw.dbu(EMITTER_BUS)
    b_width = round(a_width * b_run / a_run / 5) * 5
    buses = {}
    for pair, width, sign in (("A", a_width, -1), ("B", b_width, 1)):
        members = [item["E_box"] for item in devices if item["pair"] == pair]
        left, right = members[0].center().x - strap // 2, members[-1].center().x + strap // 2
        if sign < 0:
            bus = db.Box(left, emitter.bottom - strap_gap - width, right, emitter.bottom - strap_gap)
        else:
            bus = db.Box(left, emitter.top + strap_gap, right, emitter.top + strap_gap + width)
        draw.rect(layout, quad, "Metal3", bus)
        for box in members:
            x = box.center().x
            draw.rect(layout, quad, "Metal3", db.Box(x - strap // 2, min(box.center().y, bus.bottom),
                                                     x + strap // 2, max(box.center().y, bus.top)))
        buses[pair] = bus
    ports.append(port("EB", "Metal3", buses["B"]))
    ports.append(port("EA", "Metal3", buses["A"]))

    intent = {
        "primitive": "hbt_quad",
        "cell": name,
        "sizes": {"nx": nx, "spacing": spacing, "le": le, "we": we},
        "devices": [{key: item[key] for key in ("name", "pair", "origin", "C", "B", "E")}
                    for item in devices],
        "matched": [{"name": item["name"], "group": item["pair"]} for item in devices],
        "guard_ring": [item["name"] for item in devices],
        "shields": [],
        "paths": [{"name": f"{terminal.lower()}_{item['name'].lower()}", "from": item[terminal],
                   "to": f"{item['name']}.{terminal}",
                   "group": {"E": f"emitter_{item['pair'].lower()}", "B": f"base_{item['B'].lower()}",
                             "C": f"collector_{item['C'].lower()}"}[terminal]}
                  for terminal in ("E", "B", "C") for item in devices],
    }
    return Primitive(quad, ports, intent)

