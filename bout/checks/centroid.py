"""Matching check: groups share one centroid and mirrored devices lie symmetric about their axis."""

import argparse
import json
import sys

from bout import draw, kit
from bout.checks import CheckError, check_files, named_devices, read_layout, read_record

# the part of each device that sets its value: emitter windows, resistor bodies and MIM plates
BODY_LAYERS = ("EmWind.drawing", "PolyRes.drawing", "MIM.drawing")


def device_centroids(layout, top):
    """Centroid of each named device's body, in um of the top cell."""
    bodies = [index for index in (layout.find_layer(*kit.layer(name)) for name in BODY_LAYERS)
              if index is not None]
    if not bodies:
        raise CheckError("layout has no emitter windows or resistor bodies")
    found = {}
    for name, cell, transform in named_devices(layout, top):
        x_sum = y_sum = area_sum = 0
        for body in bodies:
            for shape in cell.begin_shapes_rec(body).each():
                polygon = shape.shape().polygon.transformed(shape.trans()).transformed(transform)
                if not polygon.is_box():
                    raise CheckError(f"device {name} has a body that is not a rectangle")
                area = polygon.area()
                center = polygon.bbox().center()
                x_sum += center.x * area
                y_sum += center.y * area
                area_sum += area
        if area_sum == 0:
            raise CheckError(f"device {name} has no body")
        found[name] = (draw.um(x_sum / area_sum), draw.um(y_sum / area_sum))
    return found


def group_centroids(centroids, matched):
    """Centroid of each group, per matched set (a set's groups must share one centroid)."""
    sets = {}
    for device in matched:
        if device["name"] not in centroids:
            raise CheckError(f"device {device['name']} of the intent is not in the layout")
        groups = sets.setdefault(device.get("set", ""), {})
        groups.setdefault(device["group"], []).append(centroids[device["name"]])
    for name, groups in sets.items():
        if len(groups) < 2:
            raise CheckError(f"fewer than two groups in matched set {name!r}")
    return {name: {group: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                   for group, points in groups.items()}
            for name, groups in sets.items()}


def _off(difference, tolerance):
    return abs(difference) >= tolerance - 1e-9


def _entries(gds, intent, key, fields):
    entries = intent.get(key, [])
    if not isinstance(entries, list):
        raise CheckError(f"{gds}: intent {key} is not a list")
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise CheckError(f"{gds}: intent {key}[{index}] is not an object")
        for field in fields:
            if not isinstance(entry.get(field), str):
                raise CheckError(f"{gds}: intent {key}[{index}] has no {field}")
    return entries


def read_intent(gds):
    """The matching part of the intent, with every entry the check reads present."""
    intent = read_record(gds)["intent"]
    if not isinstance(intent, dict):
        raise CheckError(f"{gds}: intent is {json.dumps(intent)}, not an object")
    if "matched" not in intent and "mirrored" not in intent:
        raise CheckError(f"{gds}: the intent names no matched or mirrored devices")
    matched = _entries(gds, intent, "matched", ("name", "group"))
    for key in ("devices", "resistors"):
        _entries(gds, intent, key, ("name",))

    mirrored = intent.get("mirrored")
    if mirrored is not None:
        if not isinstance(mirrored, dict) or not isinstance(mirrored.get("pairs"), list):
            raise CheckError(f"{gds}: intent mirrored has no list of pairs")
        axis = mirrored.get("axis_um")
        if isinstance(axis, bool) or not isinstance(axis, (int, float)):
            raise CheckError(f"{gds}: intent mirrored has no axis_um")
        for pair in mirrored["pairs"]:
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) for name in pair)):
                raise CheckError(f"{gds}: mirrored pair {json.dumps(pair)} is not two device names")
        if not mirrored["pairs"]:
            raise CheckError(f"{gds}: intent mirrored names no pairs")

    # an empty intent would pass every layout, so it is refused
    if not matched and mirrored is None:
        raise CheckError(f"{gds}: nothing to match, the intent has an empty matched list and no mirrored pairs")
    return intent


def findings(gds, tolerance=kit.GRID_UM):
    """One line per group or mirrored pair that lies a grid step or more off."""
    layout, top = read_layout(gds)
    intent = read_intent(gds)
    centroids = device_centroids(layout, top)
    known = {device["name"] for key in ("matched", "devices", "resistors") for device in intent.get(key, [])}
    known.update(name for pair in intent.get("mirrored", {}).get("pairs", []) for name in pair)
    extra = set(centroids) - known
    if extra:
        raise CheckError(f"devices not in the intent: {', '.join(sorted(extra))}")
    lines = []

    # common centroid
    for groups in group_centroids(centroids, intent.get("matched", [])).values():
        names = sorted(groups)
        reference = names[0]
        for group in names[1:]:
            for axis, index in (("x", 0), ("y", 1)):
                difference = groups[group][index] - groups[reference][index]
                if _off(difference, tolerance):
                    lines.append(f"{top.name}: centroid of group {group} lies {difference * 1000:.1f} nm "
                                 f"from group {reference} in {axis} (at {groups[group][0]:.4f}, "
                                 f"{groups[group][1]:.4f} um)")

    # mirror symmetry
    if "mirrored" in intent:
        axis_x = intent["mirrored"]["axis_um"]
        for left, right in intent["mirrored"]["pairs"]:
            for name in (left, right):
                if name not in centroids:
                    raise CheckError(f"device {name} of the intent is not in the layout")
            (x1, y1), (x2, y2) = centroids[left], centroids[right]
            for axis, difference in (("x", 2 * axis_x - x1 - x2), ("y", y2 - y1)):
                if _off(difference, tolerance):
                    lines.append(f"{top.name}: {right} lies {difference * 1000:.1f} nm off the mirror image "
                                 f"of {left} in {axis} (at {x2:.4f}, {y2:.4f} um)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    return check_files(findings, parser.parse_args(argv).gds)


if __name__ == "__main__":
    sys.exit(main())
