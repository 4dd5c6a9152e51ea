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
# crossed buses lie further apart than the others, because they carry a differential pair
CROSS_GAP = 2.0


def centroid_pattern(ratio):
    """Row of R (reference) and O (output) units with one centroid: ORRO, OOROO, OOORROOO."""
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    if ratio == 1:
        return "ORRO"
    if ratio % 2 == 0:
        return "O" * (ratio // 2) + "R" + "O" * (ratio // 2)
    return "O" * ratio + "RR" + "O" * ratio


def _bus(layout, cell, bus, members):
    draw.rect(layout, cell, "Metal2", bus)
    for unit in members:
        stub = db.Box(unit["C"].left, unit["C"].bottom, unit["C"].right, bus.top)
        draw.rect(layout, cell, "Metal1", stub)
        draw.via_array(layout, cell, "Via1", db.Box(stub.left, bus.bottom, stub.right, bus.top))


def _crossed_buses(layout, cell, units, outputs, pair, centre, bottom):
    """Two buses that swap levels at the centre: the first letter's left units on the lower level
    and its right units on the upper, the second the other way round. The first crosses over on
    Metal3 and the second jogs on Metal2, the only part of the two that is not mirrored."""
    wire, gap = draw.dbu(WIRE), draw.dbu(GAP)
    lower = (bottom, bottom + wire)
    upper = (bottom + wire + draw.dbu(CROSS_GAP), bottom + 2 * wire + draw.dbu(CROSS_GAP))
    jog = draw.dbu(1.0)
    reach = jog + gap + 2 * wire
    ports = []
    first, second = pair
    for letter, left_level, right_level in ((first, lower, upper), (second, upper, lower)):
        members = [unit for unit in units if unit["group"] == letter]
        left = [unit for unit in members if unit["C"].center().x < centre]
        right = [unit for unit in members if unit["C"].center().x > centre]
        if not left or not right:
            raise ValueError(f"{letter} has no units on one side of the centre")
        net = outputs[letter]
        if letter == first:
            left_bus = db.Box(left[0]["C"].left, left_level[0], centre - reach + wire, left_level[1])
            right_bus = db.Box(centre + jog, right_level[0], right[-1]["C"].right, right_level[1])
            bridge = db.Box(centre - reach, left_level[0], centre + jog + wire, left_level[1])
            rise = db.Box(centre + jog, left_level[0], centre + jog + wire, right_level[1])
            draw.rect(layout, cell, "Metal3", bridge)
            draw.rect(layout, cell, "Metal3", rise)
            draw.via_array(layout, cell, "Via2", db.Box(bridge.left, bridge.bottom, bridge.left + wire, bridge.top))
            draw.via_array(layout, cell, "Via2", db.Box(rise.left, right_level[0], rise.right, right_level[1]))
        else:
            left_bus = db.Box(left[0]["C"].left, left_level[0], centre - jog, left_level[1])
            right_bus = db.Box(centre - jog - wire, right_level[0], right[-1]["C"].right, right_level[1])
            draw.rect(layout, cell, "Metal2", db.Box(centre - jog - wire, right_level[0], centre - jog,
                                                     left_level[1]))
        _bus(layout, cell, left_bus, left)
        _bus(layout, cell, right_bus, right)
        ports.append(port(net, "Metal2", left_bus))
        ports.append(port(net, "Metal2", right_bus))
    return ports


def _fingers(layout, device):
    shapes = [shape.bbox() for shape in device.shapes(draw.layer_index(layout, "Metal1")).each()]
    pins = npn_pins(layout, device)
    return [box for box in shapes if box.bottom > pins["B"].top and box.top < pins["C"].bottom]


def current_mirror(layout, ratio=1, nx=2, spacing=0.0, degeneration=None, pattern=None, outputs=None,
                   reference="IREF", crossed=()):
    """Reference diode-connected; degeneration is (kind, w, l) of one resistor unit per device, or None.

    With pattern, the row is given unit by unit: R for the reference and a letter per output unit,
    outputs mapping each such letter to its net, one collector bus per net over its own units. A
    pattern of R alone is a diode (the base bus carries the reference net, with no output bus).

    crossed lists pairs of letters that are each other's mirror image about the row's centre; each
    pair's two buses swap levels at the centre, so that their wiring is mirrored as well.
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
    half = len(pattern) // 2
    for first, second in crossed:
        mirrored = pattern.translate(str.maketrans(first + second, second + first))[::-1]
        if first not in outputs or second not in outputs or \
                any(pattern[index] in (first, second) and mirrored[index] != pattern[index]
                    for index in range(len(pattern))):
            raise ValueError(f"{first} and {second} are not mirror images in {pattern}")
        if first not in pattern[:half] or first not in pattern[len(pattern) - half:]:
            raise ValueError(f"{first} and {second} need units on both sides of the centre of {pattern}")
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

    # output collectors: Metal1 stubs up to Metal2 buses over the row, crossed pairs first
    centre = (units[0]["C"].center().x + units[-1]["C"].center().x) // 2
    level = 0
    for first, second in crossed:
        ports += _crossed_buses(layout, mirror, units, outputs, (first, second), centre,
                                frame.top + gap + level * (wire + gap) + draw.dbu(CROSS_GAP - GAP) * (level // 2))
        level += 2
    extra = draw.dbu(CROSS_GAP - GAP) * len(crossed)
    paired = {letter for pair in crossed for letter in pair}
    nets = list(dict.fromkeys(net for letter, net in outputs.items() if letter not in paired))
    # a bus takes the lowest free level, so short buses that do not overlap share one
    taken = {}
    for net in nets:
        members = [unit for unit in units if outputs.get(unit["group"]) == net]
        if not members:
            continue
        span = (members[0]["C"].left, members[-1]["C"].right)
        free = level
        while any(span[0] < right + draw.dbu(1.0) and left < span[1] + draw.dbu(1.0)
                  for left, right in taken.get(free, [])):
            free += 1
        taken.setdefault(free, []).append(span)
        out_bottom = frame.top + gap + free * (wire + gap) + extra
        out_bus = db.Box(span[0], out_bottom, span[1], out_bottom + wire)
        _bus(layout, mirror, out_bus, members)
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

