"""Differential pair with grounded side shields on its own metal and planes on the metals below and above."""

import klayout.db as db

from bout import draw
from bout.primitives import Primitive

ROUTE_METALS = ("Metal2", "Metal3", "Metal4")
LEAD = 2.0


def _directions(points):
    """Unit step of each segment; segments run along x or y and turn by 90 degrees."""
    if len(points) < 2:
        raise ValueError("a route needs two points at least")
    steps = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (x0 != x1) == (y0 != y1):
            raise ValueError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not along x or y, or has no length")
        steps.append(((x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)))
    for first, second in zip(steps, steps[1:]):
        if first[0] * second[0] + first[1] * second[1] != 0:
            raise ValueError("consecutive segments must turn by 90 degrees")
    return steps


def _left(step):
    return (-step[1], step[0])


def offset_path(points, offset, extend=0):
    """The polyline shifted by offset (dbu, to the left of travel), its ends carried on by extend (dbu)."""
    steps = _directions(points)
    shifted = []
    for index, (x, y) in enumerate(points):
        normals = [_left(steps[i]) for i in (index - 1, index) if 0 <= i < len(steps)]
        dx = sum(normal[0] for normal in normals) * offset
        dy = sum(normal[1] for normal in normals) * offset
        shifted.append([x + dx, y + dy])
    (sx, sy), (ex, ey) = steps[0], steps[-1]
    shifted[0] = [shifted[0][0] - sx * extend, shifted[0][1] - sy * extend]
    shifted[-1] = [shifted[-1][0] + ex * extend, shifted[-1][1] + ey * extend]
    return [tuple(point) for point in shifted]


def track(points, width):
    """Polygon of a path of flush ends and square corners."""
    return db.Path([db.Point(x, y) for x, y in points], width).polygon()


def end_box(points, width, at_start):
    """A width by width square at one end of a path, inside the path."""
    steps = _directions(points)
    (x, y), (sx, sy) = (points[0], steps[0]) if at_start else (points[-1], steps[-1])
    if not at_start:
        sx, sy = -sx, -sy
    cx, cy = x + sx * width // 2, y + sy * width // 2
    return db.Box(cx - width // 2, cy - width // 2, cx + width // 2, cy + width // 2)


def _stations(points, pitch, margin):
    """Points along a polyline at pitch / 2, 3 pitch / 2 and so on, none within margin of either end."""
    found = []
    travelled = 0
    target = pitch // 2
    total = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = abs(x1 - x0) + abs(y1 - y0)
        while target <= min(travelled + length, total - margin):
            along = target - travelled
            found.append((x0 + (x1 > x0) * along - (x1 < x0) * along,
                          y0 + (y1 > y0) * along - (y1 < y0) * along))
            target += pitch
        travelled += length
    return found


def lateral_offsets(width, space, shield_space, shield_width):
    """Centre offsets (dbu) of the signal and of the side shield, and the full width, from the sizes in um."""
    signal = draw.dbu((space + width) / 2)
    shield = draw.dbu(space / 2 + width + shield_space + shield_width / 2)
    outer = draw.dbu(space / 2 + width + shield_space + shield_width)
    return signal, shield, outer


def shielded_route(layout, path, metal="Metal3", width=1.0, space=1.0, shield_space=1.0, shield_width=1.0,
                   via_pitch=5.0, nets=("RFP", "RFN"), shield_net="GND", shielded=True, lead=LEAD):
    """Pair along path (um, the centreline between the signals); nets[0] runs on the left of travel.

    The signals carry on for lead um beyond the shielded stretch at both ends, where their ports are.
    """
    if metal not in ROUTE_METALS:
        raise ValueError(f"metal must be one of {ROUTE_METALS}")
    for name, value in (("width", width), ("space", space), ("shield_space", shield_space),
                        ("shield_width", shield_width), ("via_pitch", via_pitch), ("lead", lead)):
        draw.dbu(value)
        if value <= 0:
            raise ValueError(f"{name} must be positive")
    if via_pitch < shield_width:
        raise ValueError("via_pitch is shorter than the shield is wide")
    points = [(draw.dbu(x), draw.dbu(y)) for x, y in path]
    _directions(points)
    level = draw.METALS.index(metal)
    below, above = draw.METALS[level - 1], draw.METALS[level + 1]

    w, extension = draw.dbu(width), draw.dbu(lead)
    signal_offset, shield_offset, outer = lateral_offsets(width, space, shield_space, shield_width)
    tag = "shielded" if shielded else "bare"
    corners = "_".join(f"{x}x{y}" for x, y in points)
    name = (f"{tag}_route_{metal.lower()}_w{w}_s{draw.dbu(space)}_g{draw.dbu(shield_space)}"
            f"_sw{draw.dbu(shield_width)}_p{draw.dbu(via_pitch)}_{corners}")
    route = layout.create_cell(name)

    # signals, carried on beyond the shield to their ports
    ports = []
    signals = {}
    for net, offset in ((nets[0], signal_offset), (nets[1], -signal_offset)):
        line = offset_path(points, offset, extension)
        route.shapes(draw.layer_index(layout, metal)).insert(track(line, w))
        signals[net] = offset_path(points, offset)
        for end, at_start in (("start", True), ("end", False)):
            ports.append({"name": f"{net}.{end}", "net": net, "layer": metal,
                          "box": draw.box_um(end_box(line, w, at_start))})

    intent_shields = []
    if shielded:
        sw = draw.dbu(shield_width)
        shields = [offset_path(points, shield_offset), offset_path(points, -shield_offset)]
        for line in shields:
            route.shapes(draw.layer_index(layout, metal)).insert(track(line, sw))
            for end, at_start in (("start", True), ("end", False)):
                ports.append({"name": f"{shield_net}.{end}", "net": shield_net, "layer": metal,
                              "box": draw.box_um(end_box(line, sw, at_start))})

        # planes below and above, stitched to both side shields
        for plane in (below, above):
            route.shapes(draw.layer_index(layout, plane)).insert(track(points, 2 * outer))
        for line in shields:
            for x, y in _stations(line, draw.dbu(via_pitch), sw // 2):
                square = db.Box(x - sw // 2, y - sw // 2, x + sw // 2, y + sw // 2)
                draw.via_array(layout, route, draw.VIAS[level - 1], square)
                draw.via_array(layout, route, draw.VIAS[level], square)

        reach = shield_space + shield_width
        for net, side in ((nets[0], "left"), (nets[1], "right")):
            line = signals[net]
            intent_shields.append({
                "net": net, "shield_net": shield_net, "layer": metal, "below": below, "above": above,
                "width": width, "reach": reach,
                "segments": [{"start": [draw.um(x0), draw.um(y0)], "end": [draw.um(x1), draw.um(y1)],
                              "sides": [side]}
                             for (x0, y0), (x1, y1) in zip(line, line[1:])],
            })

    length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
    intent = {
        "primitive": "shielded_route",
        "cell": name,
        "sizes": {"metal": metal, "width": width, "space": space, "shield_space": shield_space,
                  "shield_width": shield_width, "via_pitch": via_pitch, "lead": lead,
                  "shielded": shielded, "length": draw.um(length),
                  "path": [[draw.um(x), draw.um(y)] for x, y in points]},
        "devices": [],
        "matched": [],
        "guard_ring": [],
        "shields": intent_shields,
    }
    return Primitive(route, ports, intent)
