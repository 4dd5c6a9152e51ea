"""npn13G2 current mirror 1:N from repeated unit devices, reference and outputs in common centroid."""

import klayout.db as db

from bout import draw, pcells
from bout.primitives import Primitive, named_instance, port
from bout.primitives.hbt_quad import npn_pins
from bout.primitives.resistor_array import join_bands, resistor_array, strap_to_band

WIRE = 0.8
JOIN = 2.0
GAP = 0.5
BAR_GAP = 0.25


def centroid_pattern(ratio):
    """Row of R (reference) and O (output) units with one centroid: ORRO, OOROO, OOORROOO."""
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    if ratio == 1:
        return "ORRO"
    if ratio % 2 == 0:
        return "O" * (ratio // 2) + "R" + "O" * (ratio // 2)
    return "O" * ratio + "RR" + "O" * ratio


def _fingers(layout, device):
    shapes = [shape.bbox() for shape in device.shapes(draw.layer_index(layout, "Metal1")).each()]
    pins = npn_pins(layout, device)
    return [box for box in shapes if box.bottom > pins["B"].top and box.top < pins["C"].bottom]


def current_mirror(layout, ratio=1, nx=2, spacing=0.0, degeneration=None, pattern=None, outputs=None,
                   reference="IREF"):
    """Reference diode-connected; degeneration is (kind, w, l) of one resistor unit per device, or None.

    With pattern, the row is given unit by unit: R for the reference and a letter per output unit,
    outputs mapping each such letter to its net, one collector bus per net. A pattern of R alone is
    a diode (the base bus carries the reference net, with no output bus).
    """
    if pattern is None:
        pattern = centroid_pattern(ratio)
        references = pattern.count("R")
        if pattern.count("O") != ratio * references:
            raise ValueError(f"pattern {pattern} does not give 1:{ratio}")
        outputs = {"O": "OUT"}
        name = f"current_mirror_1to{ratio}"
    else:
        outputs = dict(outputs or {})
        if not pattern or not pattern.isalpha() or not pattern.isupper() or "R" not in pattern:
            raise ValueError("pattern is a string of capital letters with at least one R")
        if set(pattern) - {"R"} != set(outputs):
            raise ValueError("outputs must name every letter of the pattern but R, and no other")
        name = f"current_mirror_{pattern}"
    if nx < 1:
        raise ValueError("nx must be at least 1")
    name += f"_nx{nx}"
    suffix = f"_{degeneration[0]}_w{draw.dbu(degeneration[1])}_l{draw.dbu(degeneration[2])}" if degeneration else ""
    name += suffix
    mirror = layout.create_cell(name)
    device = pcells.place(layout, "npn13G2", Nx=nx, le="0.9u", we="0.07u")
    frame = device.bbox()
    pins = npn_pins(layout, device)
    fingers = _fingers(layout, device)
    pitch = frame.width() + draw.dbu(spacing)
    wire, gap = draw.dbu(WIRE), draw.dbu(GAP)

    units = []
    counts = {}
    for index, letter in enumerate(pattern):
        counts[letter] = counts.get(letter, 0) + 1
        unit_name = f"Q{letter}{counts[letter]}"
        x = index * pitch
        named_instance(layout, mirror, device, x, 0, unit_name)
        units.append({"name": unit_name, "group": letter,
                      **{key: box.moved(x, 0) for key, box in pins.items()},
                      "finger_right": max(box.right for box in fingers) + x})
    ports = []

    # reference: collector joined to its base beside the emitter fingers
    for unit in units:
        if unit["group"] == "R":
            left = unit["finger_right"] + draw.dbu(BAR_GAP)
            right = min(unit["C"].right, unit["B"].right)
            if right - left < draw.dbu(0.3):
                raise ValueError("no room for the diode bar beside the emitter fingers")
            draw.rect(layout, mirror, "Metal1", db.Box(left, unit["B"].bottom, right, unit["C"].top))

    # bases: one Metal1 bus under the row, the IREF net
    base_top = frame.bottom - gap
    base_bus = db.Box(units[0]["B"].left, base_top - wire, units[-1]["B"].right, base_top)
    draw.rect(layout, mirror, "Metal1", base_bus)
    for unit in units:
        draw.rect(layout, mirror, "Metal1", db.Box(unit["B"].left, base_bus.bottom, unit["B"].right, unit["B"].top))
    ports.append(port(reference, "Metal1", base_bus))

    # output collectors: Metal1 stubs up to one Metal2 bus per output net over the row
    nets = list(dict.fromkeys(outputs.values()))
    for level, net in enumerate(nets):
        members = [unit for unit in units if outputs.get(unit["group"]) == net]
        if not members:
            continue
        out_bottom = frame.top + gap + level * (wire + gap)
        out_bus = db.Box(units[0]["C"].left, out_bottom, units[-1]["C"].right, out_bottom + wire)
        draw.rect(layout, mirror, "Metal2", out_bus)
        for unit in members:
            stub = db.Box(unit["C"].left, unit["C"].bottom, unit["C"].right, out_bus.top)
            draw.rect(layout, mirror, "Metal1", stub)
            draw.via_array(layout, mirror, "Via1", db.Box(stub.left, out_bus.bottom, stub.right, out_bus.top))
        ports.append(port(net, "Metal2", out_bus))

    intent = {
        "primitive": "current_mirror",
        "cell": name,
        "sizes": {"ratio": ratio, "nx": nx, "spacing": spacing, "degeneration": degeneration,
                  "pattern": pattern, "outputs": outputs, "reference": reference},
        "devices": [{"name": unit["name"], "group": unit["group"]} for unit in units],
        "matched": [{"name": unit["name"], "group": unit["group"], "set": "devices"} for unit in units],
        "guard_ring": [unit["name"] for unit in units],
        "shields": [],
    }

    if degeneration is None:
        # emitters: one Metal3 bar through every unit, the GND net, as tall as the devices, so that
        # the outputs' emitters sit as near the port in resistance as the reference's
        for unit in units:
            draw.via_stack(layout, mirror, unit["E"], "Metal2", "Metal3")
        ground = db.Box(units[0]["E"].left, frame.bottom, units[-1]["E"].right, frame.top)
        draw.rect(layout, mirror, "Metal3", ground)
        ports.append(port("GND", "Metal3", ground))
        return Primitive(mirror, ports, intent)

    # emitters: one resistor unit per device, directly under it, below the base bus
    kind, width, length = degeneration
    resistors = resistor_array(layout, kind=kind, w=width, l=length, pattern=pattern,
                               spacing=draw.um(pitch) - width,
                               nets={letter: (f"E{letter}", "GND") for letter in set(pattern)}, dummy_net="GND")
    array_box = resistors.cell.bbox()
    row_center = (units[0]["E"].center().x + units[-1]["E"].center().x) // 2
    shift = db.Trans(row_center - array_box.center().x, base_bus.bottom - gap - array_box.top)
    mirror.insert(db.CellInstArray(resistors.cell.cell_index(), shift))
    bands = {}
    for item in resistors.ports:
        bands.setdefault(item["net"], []).append(draw.box(*item["box"]).transformed(shift))
    for unit in units:
        strap_to_band(layout, mirror, unit["E"], bands[f"E{unit['group']}"][0])

    # both ground bands and the dummies' band joined at the row centre
    ports.append(port("GND", "Metal3", join_bands(layout, mirror, bands["GND"], row_center, draw.dbu(JOIN))))
    intent["matched"] += [{**unit, "set": "resistors"} for unit in resistors.intent["matched"]]
    intent["resistors"] = resistors.intent["devices"]
    return Primitive(mirror, ports, intent)

