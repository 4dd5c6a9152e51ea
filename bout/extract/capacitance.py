"""Wiring capacitance of drawn nets to each other and to the substrate, from the ITF stack.

The model is 2.5-D, as in rule-based extractors. Every contribution comes from one of three rules:

- area, eps A / d between a face and the nearest metal below it, else the substrate. Here eps is
  the series permittivity of the dielectrics in the gap, eps0 d / sum(t_i / er_i).
- fringe, eps 1.40 (t/h)^0.222 per unit length of edge, from each edge down to what lies under the
  edge's outside and up to metal of another net over it (T. Sakurai and K. Tamaru, "Simple
  formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices ED-30, 1983).
  Where metal lies both under and over an edge, each side takes instead Cohn's fringe of a thick
  strip between two planes (S. B. Cohn, "Problems in strip transmission lines", IRE Trans. MTT-3,
  1955), because the line-over-plane fit would count the side flux twice.
- lateral, between facing edges of two nets on one conductor within the halo, the larger of the
  sidewall plate eps t l / s and the coupling of two round wires over the nearest plane. Where
  exactly one line of a third net runs between the edges, the outer pair takes the coupling of
  three round wires instead, which carries the middle line's shielding, unless metal lies both
  under and over that line. Here eps is the thickness-weighted permittivity at the conductor's
  height.

Sakurai and Tamaru fit a line over a plane as C/eps = 1.15 w/h + 2.80 (t/h)^0.222. The area rule
takes w/h and each edge takes half of 2.80 (t/h)^0.222. The fit's further 0.15 w/h is dropped,
because it grows with the width and would put a wide plate 15 % above eps A / h, whereas a wide
plate tends to eps A / h plus a perimeter term.

The model leaves out fringe to layers beyond the nearest one under or over an edge, corner
effects (facing edges that are not parallel among them), the lateral fringe from a sidewall to
metal above or below a neighbour, and the shielding of the vertical fringe by neighbours on the
same layer. Lateral coupling past two or more shapes, or past a shape that does not run as one
line along the gap, is not taken, so such a stretch of the gap couples nothing.

GatPoly and Activ are accepted. Their coupling to each other is the MOS gate and the coupling of
Activ to the substrate is its junction. Both belong to the device models and are left out.
"""

import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from bout import kit
from bout.analysis.route import EPSILON_0, cohn_fringe

# Lateral coupling is taken up to 5 um by default. Lines of Metal1 to Metal5 with nothing around them
# still couple 3 um apart, as the aggressor and the pair of the route test structures do, while past
# 5 um their side flux mostly ends on the substrate. The top metals couple further and need a wider
# halo.
HALO_UM = 5.0

# Sakurai-Tamaru fringe of one edge, over eps
EDGE_FRINGE = 1.40
EDGE_FRINGE_EXPONENT = 0.222


@dataclass
class _Level:
    name: str
    bottom: float
    top: float
    metal: bool
    diffusion: bool
    nets: dict
    union: db.Region


def capacitances(shapes, stack, dbu, halo_um=HALO_UM):
    """Every capacitance contribution of the nets in shapes, {net: {conductor: Region}} in dbu.

    Each entry has a, b (the other net, or None for the substrate), farad, x and y (um, the centre
    of the contributing geometry), layer (a's conductor), b_layer and kind (area, fringe, lateral).
    """
    if not isinstance(stack, kit.Stack):
        raise kit.KitError("no layer stack")
    if not dbu > 0:
        raise ValueError(f"database unit {dbu} must be positive")
    if not halo_um >= 0:
        raise ValueError(f"halo {halo_um} um must not be negative")

    levels = _levels(shapes, stack)
    rows = []
    for index, level in enumerate(levels):
        below = levels[:index][::-1]
        above = levels[index + 1:]
        for net in sorted(level.nets):
            region = level.nets[net]
            rows += _area(net, region, level, below, stack, dbu)
            rows += _fringe(net, region, level, below, above, stack, dbu)
        rows += _lateral(level, below, above, stack, dbu, halo_um)
    return rows


# stack geometry

def _dielectrics(stack):
    """(low, high, er) of every dielectric, bottom up, in um."""
    spans = []
    height = 0.0
    for item in reversed(stack.layers):
        if isinstance(item, kit.Dielectric):
            spans.append((height, height + item.thickness, item.er))
            height += item.thickness
    return spans


def _overlaps(stack, low, high):
    if not high > low:
        raise kit.KitError(f"no gap between {low:g} and {high:g} um")
    pieces = []
    for bottom, top, er in _dielectrics(stack):
        overlap = min(top, high) - max(bottom, low)
        if overlap > 0:
            pieces.append((overlap, er))
    if abs(sum(overlap for overlap, _ in pieces) - (high - low)) > 1e-9:
        raise kit.KitError(f"the stack has no dielectric over all of {low:g} to {high:g} um")
    return pieces


def _series_permittivity(stack, low, high):
    """eps of the dielectrics between two faces, the field running through them in series."""
    pieces = _overlaps(stack, low, high)
    return EPSILON_0 * (high - low) / sum(thickness / er for thickness, er in pieces)


def _parallel_permittivity(stack, low, high):
    """eps beside a conductor, the field running along the dielectrics it is embedded in."""
    pieces = _overlaps(stack, low, high)
    return EPSILON_0 * sum(thickness * er for thickness, er in pieces) / (high - low)


def _edge_fringe(thickness, gap):
    return EDGE_FRINGE * (thickness / gap) ** EDGE_FRINGE_EXPONENT


# input

def _levels(shapes, stack):
    """Non-empty conductors with their merged net regions, bottom up."""
    found = {}
    for net, layers in shapes.items():
        for name, region in layers.items():
            conductor = stack.conductor(name)
            if not isinstance(region, db.Region):
                raise TypeError(f"net {net} on {name}: expected a klayout.db.Region, got {type(region).__name__}")
            if region.is_empty():
                continue
            if name not in found:
                bottom = stack.bottom_of(name)
                found[name] = _Level(name, bottom, bottom + conductor.thickness, conductor.kind == "METAL",
                                     conductor.kind == "DIFFUSION", {}, db.Region())
            level = found[name]
            level.nets[net] = region.merged()
            level.union += level.nets[net]

    levels = sorted(found.values(), key=lambda level: level.bottom)
    for level in levels:
        level.union.merge()
        for first, second in _neighbours(level, 0):
            if not level.nets[first].interacting(level.nets[second]).is_empty():
                raise ValueError(f"nets {first} and {second} touch on {level.name}")
    for lower, upper in zip(levels, levels[1:]):
        if lower.top > upper.bottom + 1e-9:
            raise kit.KitError(f"{lower.name} reaches into {upper.name}")
    return levels


def _neighbours(level, reach):
    """Pairs of nets on one level whose boxes come within reach (dbu)."""
    nets = sorted(level.nets)
    boxes = {net: level.nets[net].bbox() for net in nets}
    for index, first in enumerate(nets):
        grown = boxes[first].enlarged(reach, reach)
        for second in nets[index + 1:]:
            if grown.overlaps(boxes[second]) or grown.touches(boxes[second]):
                yield first, second


def _centroid(polygon):
    """Area centroid (dbu) of a polygon with holes."""
    area = moment_x = moment_y = 0.0
    contours = [list(polygon.each_point_hull())] + \
        [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross
    if area == 0:
        centre = polygon.bbox().center()
        return centre.x, centre.y
    return moment_x / (3 * area), moment_y / (3 * area)


def _row(a, b, farad, x, y, layer, b_layer, kind, dbu):
    return {"a": a, "b": b, "farad": farad, "x": x * dbu, "y": y * dbu, "layer": layer, "b_layer": b_layer,
            "kind": kind}


def _coupled(level, other):
    return level.metal or other.metal


# area

def _area(net, region, level, below, stack, dbu):
    rows = []
    uncovered = region
    for lower in below:
        if uncovered.is_empty():
            break
        eps = _series_permittivity(stack, lower.top, level.bottom)
        gap = level.bottom - lower.top
        for other in sorted(lower.nets):
            if other == net or not _coupled(level, lower):
                continue
            for polygon in (uncovered & lower.nets[other]).each():
                area = polygon.area() * dbu ** 2
                rows.append(_row(net, other, eps * area / gap, *_centroid(polygon), level.name, lower.name,
                                 "area", dbu))
        uncovered = uncovered - lower.union

    if level.diffusion:
        return rows
    eps = _series_permittivity(stack, 0.0, level.bottom)
    for polygon in uncovered.each():
        area = polygon.area() * dbu ** 2
        rows.append(_row(net, None, eps * area / level.bottom, *_centroid(polygon), level.name, None, "area", dbu))
    return rows


# fringe

def _outside(region):
    """Every edge of a merged region, moved one database unit outward.

    The move keeps a lower shape whose edge is flush with this one from counting as under the
    edge's outside.
    """
    edges = db.Edges()
    edges.merged_semantics = False
    for edge in region.edges().each():
        length = edge.length()
        # inside lies to the right of a KLayout edge
        step = db.Vector(round(-edge.dy() / length), round(edge.dx() / length))
        edges.insert(edge.moved(step))
    return edges


def _edge_rows(net, pieces, other, level, neighbour, factor, dbu):
    rows = []
    for edge in pieces.each():
        centre = edge.bbox().center()
        rows.append(_row(net, other, factor * edge.length() * dbu, centre.x, centre.y, level.name,
                         neighbour.name if neighbour else None, "fringe", dbu))
    return rows


def _sided_rows(net, pieces, other, level, neighbour, eps, gap, opposite, dbu):
    """Fringe of edge pieces towards one side, where opposite lists (level, gap) of the metal facing the
    other side, nearest first.

    An edge with metal on both sides shares its side flux between them, so there each side takes
    Cohn's fringe of a thick strip centred between two planes at the two gaps' sum, in place of the
    Sakurai-Tamaru fringe of a line over one plane, which would count that flux twice.
    """
    thickness = level.top - level.bottom
    rows = []
    remaining = pieces
    for far, far_gap in opposite:
        if remaining.is_empty():
            break
        both = remaining & far.union
        if not both.is_empty():
            factor = eps * cohn_fringe(thickness / (gap + thickness + far_gap))
            rows += _edge_rows(net, both, other, level, neighbour, factor, dbu)
        remaining = remaining - far.union
    if not remaining.is_empty():
        rows += _edge_rows(net, remaining, other, level, neighbour, eps * _edge_fringe(thickness, gap), dbu)
    return rows


def _fringe(net, region, level, below, above, stack, dbu):
    rows = []
    outside = _outside(region)
    metal_above = [(upper, upper.bottom - level.top) for upper in above if upper.metal]
    metal_below = [(lower, level.bottom - lower.top) for lower in below if lower.metal]

    # down, to the nearest metal under the edge's outside
    open_below = outside
    for lower in below:
        if open_below.is_empty():
            break
        eps = _series_permittivity(stack, lower.top, level.bottom)
        for other in sorted(lower.nets):
            if other == net or not _coupled(level, lower):
                continue
            rows += _sided_rows(net, open_below & lower.nets[other], other, level, lower, eps,
                                level.bottom - lower.top, metal_above, dbu)
        open_below = open_below - lower.union
    if not level.diffusion and not open_below.is_empty():
        eps = _series_permittivity(stack, 0.0, level.bottom)
        rows += _edge_rows(net, open_below, None, level, None, eps * _edge_fringe(level.top - level.bottom,
                                                                                   level.bottom), dbu)

    # up, to the nearest metal over it
    open_above = outside
    for upper in above:
        if open_above.is_empty():
            break
        eps = _series_permittivity(stack, level.top, upper.bottom)
        for other in sorted(upper.nets):
            if other == net or not _coupled(level, upper):
                continue
            rows += _sided_rows(net, open_above & upper.nets[other], other, level, upper, eps,
                                upper.bottom - level.top, metal_below, dbu)
        open_above = open_above - upper.union
    return rows


# lateral

class _Frame:
    """Coordinates (dbu) along first and across the gap towards second, from first.p1."""

    def __init__(self, first, second):
        length = first.length()
        self.origin = first.p1
        self.along_x, self.along_y = first.dx() / length, first.dy() / length
        self.across_x, self.across_y = -self.along_y, self.along_x
        if self.across(second.p1) < 0:
            self.across_x, self.across_y = -self.across_x, -self.across_y

    def along(self, point):
        return (point.x - self.origin.x) * self.along_x + (point.y - self.origin.y) * self.along_y

    def across(self, point):
        return (point.x - self.origin.x) * self.across_x + (point.y - self.origin.y) * self.across_y

    def point(self, along, across):
        return db.Point(round(self.origin.x + self.along_x * along + self.across_x * across),
                        round(self.origin.y + self.along_y * along + self.across_y * across))


def _spans(first, second, level, below, above, pair):
    """Spans (dbu, along first) of the gap between two facing edges, each with what lies in it.

    A span holds nothing (None) or exactly one line of a third net along its whole length, given
    as (net, near, far) with its sides in dbu across the gap from first. Spans that hold anything
    else are left out, and so are lines with metal both under and over them.
    """
    length = first.length()
    frame = _Frame(first, second)
    space = frame.across(second.p1)
    gap = db.Region(db.Polygon([first.p1, first.p2, second.p1, second.p2]))
    pieces = []
    cuts = {0.0, length}
    for polygon in (gap & level.union).each():
        offsets = [frame.along(point) for point in polygon.each_point_hull()]
        pieces.append((max(min(offsets), 0.0), min(max(offsets), length), polygon))
        cuts.update(offset for offset in offsets if 0.0 < offset < length)

    spans = []
    cuts = sorted(cuts)
    for low, high in zip(cuts, cuts[1:]):
        middle = (low + high) / 2
        inside = [polygon for start, end, polygon in pieces if start < middle < end]
        if len(inside) > 1:
            continue
        content = _line_in_gap(inside[0], frame, middle, space, level, below, above, pair) if inside else None
        if inside and content is None:
            continue
        if spans and spans[-1][1] == low and spans[-1][2] == content:
            spans[-1] = (spans[-1][0], high, content)
        else:
            spans.append((low, high, content))
    return spans


def _line_in_gap(polygon, frame, middle, space, level, below, above, pair):
    """(net, near, far) of polygon where, at middle along the gap, it runs as one strip parallel to the
    gap and belongs to a net other than the pair's, else None."""
    sides = []
    for edge in polygon.each_edge():
        start, end = frame.along(edge.p1), frame.along(edge.p2)
        if not min(start, end) < middle < max(start, end):
            continue
        side = frame.across(edge.p1)
        if abs(frame.across(edge.p2) - side) > 0.5:
            return None
        sides.append(side)
    if len(sides) != 2:
        return None
    near, far = sorted(sides)
    if not 0 < near < far < space:
        return None

    centre = frame.point(middle, (near + far) / 2)
    probe = db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))

    # between two planes the side flux ends on them within about their spacing, so nothing is
    # taken past the line (studies/line_coupling_fd.py solved under 0.0001 fF/um)
    if any(lower.metal and not (lower.union & probe).is_empty() for lower in below) and \
            any(upper.metal and not (upper.union & probe).is_empty() for upper in above):
        return None

    for net in sorted(level.nets):
        if net not in pair and level.nets[net].bbox().contains(centre) and not (level.nets[net] & probe).is_empty():
            return net, near, far
    return None


def _image_height(level, below, above, point, dbu):
    """Distance (um) from the level's mid-height to the nearest metal under or over a point, else the substrate."""
    middle = (level.bottom + level.top) / 2
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    heights = [middle]
    for lower in below:
        if lower.metal and not (lower.union & probe).is_empty():
            heights.append(middle - lower.top)
            break
    for upper in above:
        if upper.metal and not (upper.union & probe).is_empty():
            heights.append(upper.bottom - middle)
            break
    return min(heights)


def _width_across(region, edge, limit):
    """Extent (dbu) of region inward from the middle of an edge, at most limit."""
    length = edge.length()
    # inside lies to the right of a KLayout edge
    normal_x, normal_y = edge.dy() / length, -edge.dx() / length
    centre = edge.bbox().center()
    far = db.Point(round(centre.x + normal_x * limit), round(centre.y + normal_y * limit))
    probe = db.Box(min(centre.x, far.x) - 1, min(centre.y, far.y) - 1, max(centre.x, far.x) + 1,
                   max(centre.y, far.y) + 1)
    inside = (region & db.Region(probe)).bbox()
    return min(max(inside.width(), inside.height()), limit) if not inside.empty() else 0


def _two_wire(space, first_width, second_width, thickness, height):
    """Mutual capacitance per um over eps of two lines over a plane, as round wires of radius (w + t) / 4.

    Method of images with the potential coefficients ln(2h/a) and ln(sqrt(d^2 + 4h^2)/d); the radius
    is held under h / 2, where a wide shape would otherwise reach its own image.
    """
    radii = [min((width + thickness) / 4, height / 2) for width in (first_width, second_width)]
    distance = space + (first_width + second_width) / 2
    self_terms = [math.log(2 * height / radius) for radius in radii]
    mutual = math.log(math.hypot(distance, 2 * height) / distance)
    return 2 * math.pi * mutual / (self_terms[0] * self_terms[1] - mutual ** 2)


def _past_line(near, far, space, outer_widths, thickness, height):
    """Mutual capacitance per um over eps of two lines with a third between them, at near to far
    across the space between the outer two, from the Maxwell matrix of the three round wires of
    _two_wire. The middle wire takes up the flux it intercepts, so no further shielding is applied."""
    widths = [outer_widths[0], far - near, outer_widths[1]]
    centres = [-outer_widths[0] / 2, (near + far) / 2, space + outer_widths[1] / 2]
    radii = [min((width + thickness) / 4, height / 2) for width in widths]
    potential = np.empty((3, 3))
    for i, first in enumerate(centres):
        for j, second in enumerate(centres):
            distance = abs(first - second)
            potential[i, j] = math.log(2 * height / radii[i]) if i == j else \
                math.log(math.hypot(distance, 2 * height) / distance)
    return float(-2 * math.pi * np.linalg.inv(potential)[0, 2])


def _lateral(level, below, above, stack, dbu, halo_um):
    """Coupling of facing edges of two nets on one level.

    Where nothing lies between the edges, the coupling per length is the larger of the sidewall
    plate t / s, which holds for close lines, and the two-wire coupling over the nearest plane,
    which holds where the lines lie far apart compared with their thickness (for two Metal3 lines
    1 um wide over the substrate, studies/line_coupling_fd.py solved 0.054 and 0.024 fF/um at 1 and
    3 um, against 0.043 and 0.020 fF/um from the two-wire formula and 0.018 and 0.006 fF/um from the
    plate). Where one line of a third net runs between them, the sidewalls no longer face each
    other and the coupling is the three-wire figure of _past_line alone (0.0044 and 0.0056 fF/um
    for the outer two of three such lines 5 and 3 um apart, solved 0.0057 and 0.0079 fF/um).
    """
    eps = _parallel_permittivity(stack, level.bottom, level.top)
    thickness = level.top - level.bottom
    # separation_check finds spaces below its limit, so one unit more keeps a space of exactly the halo
    reach = int(round(halo_um / dbu)) + 1
    rows = []
    for first_net, second_net in _neighbours(level, reach):
        # separation_check shields only against the two nets and keeps a pair that is partly
        # blocked, so every pair is clipped against all shapes of the level
        pairs = level.nets[first_net].separation_check(level.nets[second_net], reach,
                                                       metrics=db.Metrics.Projection, shielded=True)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            if first.dx() * second.dy() - first.dy() * second.dx() != 0:
                continue
            length = first.length()
            along_x, along_y = first.dx() / length, first.dy() / length
            space = abs((second.p1.x - first.p1.x) * along_y - (second.p1.y - first.p1.y) * along_x) * dbu
            spans = _spans(first, second, level, below, above, (first_net, second_net))
            if not spans:
                continue
            # the edges run in opposite directions, so second.p2 faces first.p1
            centre = db.Point(round((first.p1.x + second.p2.x + first.p2.x + second.p1.x) / 4),
                              round((first.p1.y + second.p2.y + first.p2.y + second.p1.y) / 4))
            height = _image_height(level, below, above, centre, dbu)
            limit = round(2 * height / dbu)
            widths = [_width_across(level.nets[net], edge, limit) * dbu
                      for net, edge in ((first_net, first), (second_net, second))]
            clear = max(thickness / space, _two_wire(space, widths[0], widths[1], thickness, height))
            for low, high, line in spans:
                if line is None:
                    per_um = clear
                else:
                    _, near, far = line
                    per_um = _past_line(near * dbu, far * dbu, space, widths, thickness, height)
                middle = (low + high) / 2
                x = (first.p1.x + second.p2.x) / 2 + along_x * middle
                y = (first.p1.y + second.p2.y) / 2 + along_y * middle
                farad = eps * per_um * (high - low) * dbu
                rows.append(_row(first_net, second_net, farad, x, y, level.name, level.name, "lateral", dbu))
    return rows
