"""ff_mixer: two switching quads, their R_E array, the tail mirror and the capacitors, from the primitives.

The block is symmetric about x = 0 for every differential path. RF enters at the bottom edge, IF
leaves at the top edge and LO comes in from the left edge. All coordinates are um in the top cell.
"""

import itertools
from dataclasses import asdict, dataclass

import klayout.db as db

from bout import draw, pcells, structure
from bout.primitives import Primitive, named_instance
from bout.primitives.current_mirror import current_mirror
from bout.primitives.guard_ring import guard_ring
from bout.primitives.hbt_quad import hbt_quad
from bout.primitives.resistor_array import join_bands, resistor_array, terminals
from bout.primitives.shielded_route import shielded_route

NAME = "ff_mixer"

# cap_cmim sides (um) of the schematic, and the Metal5 that the PCell draws around the MIM
CAP_5P = 57.74
CAP_B = 31.62
CAP_LO = 36.51
CAP_IF = 18.26
CAP_FRAME = 0.6

# rppd units
UNIT_W = 2.0
UNIT_L = 1.0
LO_BIAS_L = 15.16
REPLICA_L = 12.85
FEED_L = 2.43

RING_WIDTH = 0.6
RING_CLEARANCE = 1.0
GAP = 2.0

# emitter lines from the quads down to the R_E array and the tails, distance from the axis
EA_TAP = 5.6
EA_LINE = 17.4
# length of quad A's via stacks from its emitter buses up to Metal4, at each bus's centre: P's bus
# is the wide outer one, N's the narrow inner one with one row of Via3, so N's stack is the longer
# (R_EA's four paths within 0.53 % in make check-paths, against 6.56 % with the stacks at the lines)
TAP_A = {"EAP": 3.0, "EAN": 11.0}
EB_TAP = 1.25
EBP_WIDTH = 1.1
# the R_E array's lanes where they pass under the other nets' bands (um)
LANE_NARROW = 1.0

# block edges where the LO, VCC and GND pins and the IF pins lie
LEFT_EDGE = -186.0
TOP_EDGE = 310.0


@dataclass(frozen=True)
class Sizes:
    nx_a: int = 4
    nx_b: int = 1
    re_a_units: int = 4
    re_b_units: int = 2
    tail_a_units: int = 13
    tail_b_units: int = 1


class SizeError(ValueError):
    pass


def parse_sizes(text):
    """Sizes from "nx_a=4 tail_a_units=13"; an unknown name or a value that is no number is an error."""
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if name not in Sizes.__dataclass_fields__:
            raise SizeError(f"{name} is not a size of ff_mixer")
        try:
            values[name] = int(value)
        except ValueError as error:
            raise SizeError(f"{name} = {value!r} is not a whole number") from error
    return Sizes(**values)


def check_sizes(sizes):
    """One clear message for a size that the primitives cannot draw; nothing is drawn before."""
    for field, value in asdict(sizes).items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizeError(f"{field} = {value!r} is not a whole number")
        if value < 1:
            raise SizeError(f"{field} = {value} is under 1, so there is nothing to draw")
    for field in ("nx_a", "nx_b"):
        if getattr(sizes, field) > 10:
            raise SizeError(f"{field} = {getattr(sizes, field)} is over the npn13G2 PCell's 10 emitters")
    for field in ("re_a_units", "re_b_units"):
        if getattr(sizes, field) % 2:
            raise SizeError(f"{field} = {getattr(sizes, field)} is odd, and the R_E array needs pairs of units "
                            "for one centroid per side")
    if 2 * sizes.re_b_units > len(SERIES_LETTERS):
        raise SizeError(f"re_b_units = {sizes.re_b_units} is over the {len(SERIES_LETTERS) // 2} units per chain that "
                        "the R_E array has letters for")
    if sizes.tail_a_units > 20:
        raise SizeError(f"tail_a_units = {sizes.tail_a_units} is over the 20 a side of the tail row takes")
    if sizes.tail_b_units > 4:
        raise SizeError(f"tail_b_units = {sizes.tail_b_units} is over the 4 beside the reference")


# patterns

SERIES_LETTERS = "BEFGHIJKLMNOPQSTUVWXYZ"


def emitter_pattern(sizes):
    """R_E row: A (R_EA, P side) and C (N side) in mirrored pairs of like units, and the R_EB chains.

    Every pair (i, n + 1 - i) holds two units of one side, so that the P and N units of R_EA and
    of R_EB each share one centroid. The N chain lies outside the P chain, which puts the P chain's
    upper unit nearer the axis than the N chain's and so trims quad B's heavier emitter node.
    """
    chain_p = SERIES_LETTERS[:sizes.re_b_units]
    chain_n = SERIES_LETTERS[sizes.re_b_units:2 * sizes.re_b_units]
    order = [("A", "A") if index % 2 == 0 else ("C", "C") for index in range(sizes.re_a_units)]
    chains = []
    for index in range(0, sizes.re_b_units, 2):
        chains += [(chain_n[index], chain_n[index + 1]), (chain_p[index], chain_p[index + 1])]
    # from the ends inwards, R_EA pairs (A and C in turn) and chain pairs alternate
    merged = []
    while order or chains:
        if order:
            merged.append(order.pop(0))
        if chains:
            merged.append(chains.pop(0))
    left = [first for first, _ in merged]
    right = [second for _, second in merged]
    return "".join(left + right[::-1]), chain_p, chain_n


def emitter_nets(chain_p, chain_n):
    """(top, bottom) nets of each letter: emitter nodes on top, coupling-capacitor nodes below."""
    nets = {"A": ("EAP", "XAP"), "C": ("EAN", "XAN")}
    for chain, side in ((chain_p, "P"), (chain_n, "N")):
        for index, letter in enumerate(chain):
            bottom = f"XB{side}" if index == 0 else f"MB{side}{index}"
            top = f"EB{side}" if index == len(chain) - 1 else f"MB{side}{index + 1}"
            nets[letter] = (top, bottom)
    return nets


def band_order(chain_p, chain_n):
    """R_E bands from the row outwards, top and bottom, so that no band of quad A's nodes lies beside
    one of quad B's. On top R_EA's lie nearest, P first, which keeps quad A's emitter wiring
    shortest, then the chains' inner bands, N before P, then R_EB's ends, P before N. Below, the
    C_A bands lie between the two chains' inner bands, each beside its own, then C_B's, P before N.
    An empty level (None) lies between R_EA's P and N bands on both sides, because each pair carries
    the RF in opposite senses."""
    top = ["A", None, "C"] + list(chain_n[:-1]) + list(chain_p[:-1]) + [chain_p[-1], chain_n[-1]]
    bottom = list(chain_p[1:]) + ["A", None, "C"] + list(chain_n[1:]) + [chain_p[0], chain_n[0]]
    return top, bottom


def tail_pattern(sizes):
    """Reference R on the axis, B's tails S (EBP) and T (EBN) beside it, and A's units P (EAP) and N
    (EAN) interdigitated so that P, N and R share one centroid, each P the mirror image of an N."""
    slots = list(range(sizes.tail_b_units + 1, sizes.tail_b_units + sizes.tail_a_units + 1))
    total = sum(slots)
    best = None
    if total % 2 == 0:
        for count in range(len(slots) + 1):
            for chosen in itertools.combinations(slots, count):
                if 2 * sum(chosen) != total:
                    continue
                row = _tail_row(sizes, set(chosen))
                runs = max(len(list(group)) for _, group in itertools.groupby(row))
                changes = sum(first != second for first, second in zip(row, row[1:]))
                key = (runs, -changes, row)
                if best is None or key < best:
                    best = key
    if best is None:
        raise SizeError(f"tail_a_units = {sizes.tail_a_units} with tail_b_units = {sizes.tail_b_units} has no "
                        "split of A's tails with one centroid")
    return best[2]


def _tail_row(sizes, left_p):
    span = sizes.tail_b_units + sizes.tail_a_units
    row = []
    for x in range(-span, span + 1):
        distance = abs(x)
        if x == 0:
            row.append("R")
        elif distance <= sizes.tail_b_units:
            row.append("S" if x < 0 else "T")
        elif x < 0:
            row.append("P" if distance in left_p else "N")
        else:
            row.append("N" if distance in left_p else "P")
    return "".join(row)


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.ports = []

    def rect(self, metal, left, bottom, right, top, purpose="drawing"):
        return draw.rect(self.layout, self.cell, metal, draw.box(left, bottom, right, top), purpose)

    def stack(self, left, bottom, right, top, lower, upper):
        draw.via_stack(self.layout, self.cell, draw.box(left, bottom, right, top), lower, upper)

    def pin(self, metal, left, bottom, right, top, net):
        self.ports.append(draw.pin(self.layout, self.cell, metal, draw.box(left, bottom, right, top), net))

    def place(self, primitive, x, y, name, mirror=False):
        """A primitive's cell at (x, y) under a group name; its ports moved into the top cell."""
        named_instance(self.layout, self.cell, primitive.cell, draw.dbu(x), draw.dbu(y), name, mirror=mirror)
        transform = db.Trans(db.Trans.M90, draw.dbu(x), draw.dbu(y)) if mirror else db.Trans(draw.dbu(x), draw.dbu(y))
        moved = {}
        for item in primitive.ports:
            moved.setdefault(item["net"], []).append(draw.box_um(draw.box(*item["box"]).transformed(transform)))
        bbox = draw.box_um(primitive.cell.bbox().transformed(transform))
        return moved, bbox

    def capacitor(self, name, side, left, bottom):
        """A cap_cmim whose Metal5 lies at (left, bottom); returns its Metal5 and top-plate boxes."""
        cell = pcells.place(self.layout, "cmim", w=f"{side}u", l=f"{side}u")
        x, y = left + CAP_FRAME, bottom + CAP_FRAME
        named_instance(self.layout, self.cell, cell, draw.dbu(x), draw.dbu(y), name)
        plate = cell.bbox_per_layer(draw.layer_index(self.layout, "TopMetal1")).moved(draw.dbu(x), draw.dbu(y))
        return {"metal5": (left, bottom, left + side + 2 * CAP_FRAME, bottom + side + 2 * CAP_FRAME),
                "plate": draw.box_um(plate)}


def _footprint(side):
    return side + 2 * CAP_FRAME


def ff_mixer(layout, sizes=Sizes()):
    check_sizes(sizes)
    pattern, chain_p, chain_n = emitter_pattern(sizes)
    tails = tail_pattern(sizes)

    top = layout.create_cell(NAME)
    canvas = Canvas(layout, top)
    rings = []
    guarded = []
    devices = []

    # RF coupling: C_A per side as a 2 x 2 block of 5 pF units on one Metal5 and one TopMetal1 sheet
    channel = 6.0
    caps_bottom = 8.0
    pitch = _footprint(CAP_5P)
    blocks = {}
    for side, sign, first in (("P", -1, 1), ("N", 1, 5)):
        units = []
        for index, (column, row) in enumerate(itertools.product(range(2), range(2))):
            near = channel + column * pitch
            left = near if sign > 0 else -near - pitch
            units.append(canvas.capacitor(f"CA{first + index}", CAP_5P, left, caps_bottom + row * pitch))
        lefts = [unit["plate"][0] for unit in units] + [unit["plate"][2] for unit in units]
        sheet = (min(lefts), min(unit["plate"][1] for unit in units), max(lefts),
                 max(unit["plate"][3] for unit in units))
        canvas.rect("TopMetal1", *sheet)
        blocks[side] = {"sheet": sheet}
        devices += [f"CA{first + index}" for index in range(4)]
    caps_top = caps_bottom + 2 * pitch

    # RF pair from the bottom edge into the channel between the blocks, onto both sheets at once,
    # because every um of it adds shunt capacitance at the pins
    rf_end = caps_bottom + 1.0
    rf = shielded_route(layout, [(0.0, 2.0), (0.0, rf_end)], nets=("RFP", "RFN"))
    top.insert(db.CellInstArray(rf.cell.cell_index(), db.Trans()))
    for net, sign in (("RFP", -1), ("RFN", 1)):
        start = next(item for item in rf.ports if item["name"] == f"{net}.start")
        canvas.pin("Metal3", *start["box"], net)
        # the pair parts beyond the shield, each up to TopMetal1 and onto its block's sheet
        jog = (min(sign * 0.5, sign * 5.5), rf_end + 0.35, max(sign * 0.5, sign * 5.5), rf_end + 2.0)
        canvas.rect("Metal3", *jog)
        pad = (min(sign * 3.5, sign * 5.5), rf_end + 0.35, max(sign * 3.5, sign * 5.5), rf_end + 2.35)
        canvas.stack(*pad, "Metal3", "TopMetal1")
        canvas.rect("TopMetal1", min(sign * 3.5, sign * 8.0), pad[1], max(sign * 3.5, sign * 8.0), pad[3])

    # tail mirror across the top of the blocks, reference on the axis
    mirror = current_mirror(layout, nx=1, pattern=tails, outputs={"P": "EAP", "N": "EAN", "S": "EBP", "T": "EBN"},
                            crossed=[("P", "N")])
    mirror_box = draw.box_um(mirror.cell.bbox())
    # the row is symmetric about the reference, so the reference lies in the middle of the cell
    reference_x = (mirror_box[0] + mirror_box[2]) / 2
    ring_bottom = caps_top + 1.12
    mirror_y = ring_bottom + RING_WIDTH + RING_CLEARANCE - mirror_box[1]
    tail_ports, tail_bbox = canvas.place(mirror, -reference_x, mirror_y, "T")
    tail_ring = _ring(layout, top, tail_bbox, [f"T/{item['name']}" for item in mirror.intent["devices"]])
    rings.append(tail_ring.intent)
    guarded += tail_ring.intent["encloses"]
    devices += tail_ring.intent["encloses"]
    tail_ring_box = tail_ring.intent["outer_um"]

    # R_E array above the mirror, centred; quad B's P emitter node is the heavier of its pair, because
    # its quad's outer pair has the longer emitter bus, so its band stops at its own unit and the tap
    centre = (len(pattern) + 1) * (UNIT_W + 1.0) / 2 + UNIT_W / 2
    emitter = resistor_array(layout, "rppd", UNIT_W, UNIT_L, pattern, nets=emitter_nets(chain_p, chain_n),
                             dummy_net="GND", order=band_order(chain_p, chain_n), narrow=LANE_NARROW,
                             top_spans={chain_p[-1]: (centre - EB_TAP - 1.0, centre - EB_TAP + 1.0),
                                        chain_n[-1]: (centre + EB_TAP - 1.0, centre + EB_TAP + 1.0)})
    array_box = draw.box_um(emitter.cell.bbox())
    array_y = tail_ring_box[3] + GAP - array_box[1]
    bands, array_bbox = canvas.place(emitter, -centre, array_y, "RE")
    devices += [f"RE/{item['name']}" for item in emitter.intent["devices"]]

    # quad B above the array, mirrored so that its IFP plate lies on the left as quad A's does
    quad_b = hbt_quad(layout, nx=sizes.nx_b)
    quad_b_box = draw.box_um(quad_b.cell.bbox())
    b_centre = (quad_b_box[0] + quad_b_box[2]) / 2
    b_y = array_bbox[3] + 2.5 + RING_WIDTH + RING_CLEARANCE - quad_b_box[1]
    b_ports, b_bbox = canvas.place(quad_b, b_centre, b_y, "QB", mirror=True)
    b_names = [f"QB/{item['name']}" for item in quad_b.intent["devices"]]
    b_ring = _ring(layout, top, b_bbox, b_names)

    # quad A above quad B
    quad_a = hbt_quad(layout, nx=sizes.nx_a)
    quad_a_box = draw.box_um(quad_a.cell.bbox())
    a_centre = (quad_a_box[0] + quad_a_box[2]) / 2
    a_y = b_ring.intent["outer_um"][3] + 2.5 + RING_WIDTH + RING_CLEARANCE - quad_a_box[1]
    a_ports, a_bbox = canvas.place(quad_a, -a_centre, a_y, "QA")
    a_names = [f"QA/{item['name']}" for item in quad_a.intent["devices"]]
    a_ring = _ring(layout, top, a_bbox, a_names)
    for ring in (b_ring, a_ring):
        rings.append(ring.intent)
        guarded += ring.intent["encloses"]
        devices += ring.intent["encloses"]

    layout_state = {
        "canvas": canvas, "bands": bands, "tails": tail_ports, "a": a_ports, "b": b_ports,
        "a_ring": a_ring.intent["outer_um"], "b_ring": b_ring.intent["outer_um"],
        "tail_ring": tail_ring_box, "array": array_bbox, "blocks": blocks, "caps_top": caps_top,
    }
    _emitter_nodes(layout_state)
    _coupling_nodes(layout_state, devices)
    _bases_and_lo(layout, top, layout_state, devices)
    _if_outputs(layout, top, layout_state, devices)
    _bias(layout, top, layout_state, devices, rings, guarded)
    shields = layout_state["shields"] + rf.intent["shields"]

    intent = {
        "primitive": "ff_mixer",
        "cell": NAME,
        "patterns": {"emitter": pattern, "tails": tails},
        "sizes": asdict(sizes),
        "devices": [{"name": name} for name in sorted(set(devices))],
        "guard_ring": guarded,
        "tie_net": "GND",
        "rings": rings,
        "shields": shields,
        "matched": _matched(quad_a, quad_b, emitter, mirror, chain_p, chain_n),
        "mirrored": {"axis_um": 0.0, "pairs": _mirrored(emitter, mirror, quad_a, quad_b)},
        "parasitic_symmetry": PARASITIC_SYMMETRY,
        "schematic_names": schematic_names(sorted(set(devices)), chain_p, chain_n),
        "paths": PATHS,
        "path_misses": PATH_MISSES,
    }
    return Primitive(top, canvas.ports, intent)


# the paths of the path check through the own extraction's network, by schematic names, P before N in
# each group, and each group a pair of mirror images where the layout has one; a capacitor's plates are
# ends, because no path passes through it. The emitter nodes have no mirror image (the quad's row maps
# each onto itself), so each R_E group holds both devices of each node.
def _paths(group, pairs):
    return [{"name": f"{group}_{index}", "from": start, "to": end, "group": group}
            for index, (start, end) in enumerate(pairs, start=1)]


PATHS = (
    _paths("rf_a", [("RFP", "CA1.1"), ("RFN", "CA5.1")])
    + _paths("rf_b", [("RFP", "CB1.1"), ("RFN", "CB2.1")])
    + _paths("r_ea", [("CA1.2", "QA1.E"), ("CA1.2", "QA2.E"), ("CA5.2", "QA3.E"), ("CA5.2", "QA4.E")])
    + _paths("r_eb", [("CB1.2", "QB1.E"), ("CB1.2", "QB2.E"), ("CB2.2", "QB3.E"), ("CB2.2", "QB4.E")])
    + _paths("tail_a_outer", [("TA1.C", "QA1.E"), ("TA26.C", "QA3.E")])
    + _paths("tail_a_inner", [("TA13.C", "QA1.E"), ("TA14.C", "QA3.E")])
    + _paths("tail_b", [("TB1.C", "QB1.E"), ("TB2.C", "QB3.E")])
    + _paths("tail_ground", [("TA1.E", "QR.E"), ("TA26.E", "QR.E")])
    + _paths("lo", [("LOP", "CL1.1"), ("LON", "CL2.1")])
    + _paths("bases_a_outer", [("CL1.2", "QA1.B"), ("CL2.2", "QA2.B")])
    + _paths("bases_a_inner", [("CL1.2", "QA4.B"), ("CL2.2", "QA3.B")])
    + _paths("bases_b_outer", [("CL1.2", "QB1.B"), ("CL2.2", "QB2.B")])
    + _paths("bases_b_inner", [("CL1.2", "QB4.B"), ("CL2.2", "QB3.B")])
    + _paths("if_a_outer", [("QA1.C", "IFP"), ("QA2.C", "IFN")])
    + _paths("if_a_inner", [("QA3.C", "IFP"), ("QA4.C", "IFN")])
    + _paths("if_b_outer", [("QB2.C", "IFP"), ("QB1.C", "IFN")])
    + _paths("if_b_inner", [("QB4.C", "IFP"), ("QB3.C", "IFN")])
)

# the groups that spread over the path check's 1 %, each with its figure on the layout with quad A's
# taps at its buses' centres and the reason as far as the layout shows it; each fails the check if it
# grows. The tails' figures moved with quad A's taps, and grew by up to 0.018 points of spread once
# the extractor joined the vias inside a device pin to the pin.
_QUAD_ROW = ("in hbt_quad's row Q1 Q3 Q4 Q2 the axis maps each emitter node onto itself, P being the outer "
             "pair and N the inner, so the two nodes' emitter buses, taps and lines are not mirror images")
_LO_LEFT = ("the LO enters at the left edge, BP on Metal2 and BN on Metal3 to both quads' left ends, and "
            "hbt_quad's base buses are not mirror images")
_TAIL = ("a tail's collector lead, in which the resistance sets only the headroom: the tail buses are mirror "
         "images but for the crossing, and P's path ends on the quad's outer pair, N's on its inner")
PATH_MISSES = [
    {"group": "r_eb", "spread": 0.01391, "reason": _QUAD_ROW},
    {"group": "tail_a_outer", "spread": 0.01430, "reason": _TAIL},
    {"group": "tail_a_inner", "spread": 0.15522, "reason": _TAIL},
    {"group": "tail_b", "spread": 0.06171, "reason": _TAIL},
    {"group": "bases_a_outer", "spread": 1.45148, "reason": _LO_LEFT},
    {"group": "bases_a_inner", "spread": 0.12027, "reason": _LO_LEFT},
    {"group": "bases_b_outer", "spread": 0.23707, "reason": _LO_LEFT},
    {"group": "bases_b_inner", "spread": 0.18157, "reason": _LO_LEFT},
]


# layout devices whose schematic instance name is not made by a rule below
FIXED_NAMES = {"V/QR1": "QV", "V/RR1": "RV", "RL/RA1": "RL1", "RL/RB1": "RL2", "RE/RD1": "RD1", "RE/RD2": "RD2",
               "V/RD1": "RD3", "V/RD2": "RD4", "RL/RD1": "RD5", "RL/RD2": "RD6", "T/QR1": "QR"}


def schematic_names(devices, chain_p, chain_n):
    """The instance name in xschem/ff_mixer_sch.py of each layout device, for an extractor that
    matches devices by name: A's tail units P then N are TA1 on, R_EA's units A then C are RA1 on,
    R_EB's chains are RB1 on from XBP through the P chain and on through the N chain."""
    tails_p = sum(1 for name in devices if name.startswith("T/QP"))
    units_a = sum(1 for name in devices if name.startswith("RE/RA"))
    chains = {letter: index for index, letter in enumerate(chain_p + chain_n)}
    names = {}
    for name in devices:
        group, _, unit = name.rpartition("/")
        kind, number = unit.rstrip("0123456789"), unit[len(unit.rstrip("0123456789")):]
        if name in FIXED_NAMES:
            names[name] = FIXED_NAMES[name]
        elif not group:
            names[name] = name
        elif group in ("QA", "QB"):
            names[name] = f"{group}{number}"
        elif group == "T" and kind in ("QP", "QN", "QS", "QT"):
            names[name] = {"QP": f"TA{number}", "QN": f"TA{tails_p + int(number)}", "QS": "TB1", "QT": "TB2"}[kind]
        elif group == "RE" and kind in ("RA", "RC"):
            names[name] = f"RA{int(number) + (units_a if kind == 'RC' else 0)}"
        elif group == "RE" and kind[1:] in chains:
            names[name] = f"RB{chains[kind[1:]] + 1}"
        else:
            raise ValueError(f"no schematic name for the layout's {name}")
    return names


# the differential pairs whose wiring capacitance must match, P first, with the limits of the
# symmetry check; nets are named as the extracted netlist names them
PARASITIC_SYMMETRY = {
    "pairs": {
        "rf": ["RFP", "RFN"],
        "c_a": ["xap", "xan"],
        "c_b": ["xbp", "xbn"],
        "e_a": ["eap", "ean"],
        "e_b": ["ebp", "ebn"],
        "bases": ["bp", "bn"],
        "lo": ["LOP", "LON"],
        "if": ["IFP", "IFN"],
    },
    "total": {"relative": 0.03, "absolute_f": 1e-15},
    "coupling": {"relative": 0.05, "absolute_f": 0.5e-15},
    "differential": {"limit_f": 2e-15, "between": [["e_a", "e_b"], ["e_a", "c_b"], ["e_b", "c_a"]]},
    "misses": [
        {"rule": "total", "pairs": ["bases"], "figure_f": 2.16e-15,
         "reason": "bp carries 2.0 fF more coupling to the emitter nodes than bn: in both quads hbt_quad runs "
                   "LOP on Metal2 under the row beside the outer pair's emitter bus, the P node, and LON on "
                   "Metal1 below it, and the LO reaches both quads from the left edge, so only quad A's P "
                   "line crosses quad B's LO feeds"},
        {"rule": "coupling_same", "pairs": ["e_a", "bases"], "figure_f": 2.09e-15,
         "reason": "quad A's P emitter bus, that of its outer pair, lies beside its LOP bus inside hbt_quad, "
                   "and quad A's P line crosses quad B's LO feeds on the left"},
        {"rule": "coupling_crossed", "pairs": ["e_a", "bases"], "figure_f": 1.25e-15,
         "reason": "quad A's P line crosses quad B's LON feed on the left, where the LO comes in, and its N "
                   "line on the right crosses none"},
        {"rule": "coupling_same", "pairs": ["e_b", "bases"], "figure_f": 1.07e-15,
         "reason": "quad B's P emitter bus, that of its outer pair, lies beside its LOP bus inside hbt_quad"},
    ],
}


def _ring(layout, top, bbox, names):
    ring = guard_ring(layout, draw.box(*bbox), width=RING_WIDTH, clearance=RING_CLEARANCE, net="GND",
                      encloses=names)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    return ring


def _matched(quad_a, quad_b, emitter, mirror, chain_p, chain_n):
    matched = []
    for prefix, quad, group_set in (("QA", quad_a, "quad_a"), ("QB", quad_b, "quad_b")):
        matched += [{"name": f"{prefix}/{item['name']}", "group": item["group"], "set": group_set}
                    for item in quad.intent["matched"]]
    for item in emitter.intent["matched"]:
        letter = item["group"]
        if letter in "AC":
            matched.append({"name": f"RE/{item['name']}", "group": "P" if letter == "A" else "N", "set": "re_a"})
        else:
            matched.append({"name": f"RE/{item['name']}", "group": "P" if letter in chain_p else "N",
                            "set": "re_b"})
    for item in mirror.intent["devices"]:
        if item["group"] in "PNR":
            matched.append({"name": f"T/{item['name']}", "group": item["group"], "set": "tails_a"})
    return matched


def _mirrored(emitter, mirror, quad_a, quad_b):
    pairs = []
    for prefix, names in (("RE", [item["name"] for item in emitter.intent["devices"]]),
                          ("T", [item["name"] for item in mirror.intent["devices"]])):
        for index in range(len(names) // 2):
            pairs.append([f"{prefix}/{names[index]}", f"{prefix}/{names[-1 - index]}"])
    # the quads' row is Q1 Q3 Q4 Q2, mirrored about its centre
    for prefix in ("QA", "QB"):
        pairs += [[f"{prefix}/Q1", f"{prefix}/Q2"], [f"{prefix}/Q3", f"{prefix}/Q4"]]
    pairs += [[f"CA{index}", f"CA{index + 4}"] for index in range(1, 5)]
    pairs += [["CB1", "CB2"], ["CI1", "CI2"]]
    return pairs


def _emitter_nodes(state):
    """Each quad's emitter buses down on Metal4 to their R_E band and on to the tails' buses."""
    canvas, bands, tails = state["canvas"], state["bands"], state["tails"]
    # quad B's pair close about the axis, its P line narrower because its quad's outer pair gives
    # the P node the longer emitter bus; quad A's lines step out on Metal5 between the two quads'
    # rings and pass quad B outside its ring, clear of its emitter and LO buses
    step = (state["b_ring"][3] + 0.5, state["a_ring"][1] - 0.5)
    taps = [
        ("EAP", state["a"]["EA"][0], -EA_TAP, 1.4, -EA_LINE),
        ("EAN", state["a"]["EB"][0], EA_TAP, 1.4, EA_LINE),
        ("EBP", state["b"]["EA"][0], -EB_TAP, EBP_WIDTH, None),
        ("EBN", state["b"]["EB"][0], EB_TAP, 1.5, None),
    ]
    for net, bus, x, width, line in taps:
        left, right = x - width / 2, x + width / 2
        if line is not None:
            # quad A's buses are tapped at their centre, where hbt_quad gives each device of a pair the
            # same resistance, and reach their line's tap on Metal4 along the bus
            middle, tap = (bus[0] + bus[2]) / 2, min(TAP_A[net], bus[2] - bus[0])
            canvas.stack(middle - tap / 2, bus[1], middle + tap / 2, bus[3], "Metal3", "Metal4")
            canvas.rect("Metal4", min(left, middle - tap / 2), bus[1], max(right, middle + tap / 2), bus[3])
        else:
            canvas.stack(left, bus[1], right, bus[3], "Metal3", "Metal4")
        top = bus[3]
        if line is not None:
            canvas.rect("Metal4", left, step[0], right, bus[3])
            canvas.stack(left, step[0], right, step[1], "Metal4", "Metal5")
            left, right = line - width / 2, line + width / 2
            canvas.rect("Metal5", min(left, x - width / 2), step[0], max(right, x + width / 2), step[1])
            canvas.stack(left, step[0], right, step[1], "Metal4", "Metal5")
            top = step[1]
        band = bands[net][0]
        tail_bus = min(tails[net], key=lambda piece: 0 if piece[0] <= left and right <= piece[2]
                       else min(abs(piece[0] - x), abs(piece[2] - x)))
        if not (tail_bus[0] <= left and right <= tail_bus[2]):
            # B's tail buses lie over their own units only, beside the reference
            tail_bus = (min(tail_bus[0], left), tail_bus[1], max(tail_bus[2], right), tail_bus[3])
            canvas.rect("Metal2", *tail_bus)
        canvas.rect("Metal4", left, tail_bus[1], right, top)
        # a line beyond its band's end (a short R_E row) reaches in on Metal4 to the band's end
        inside = min(max(left, band[0]), band[2] - (right - left))
        canvas.rect("Metal4", min(left, inside), band[1], max(right, inside + right - left), band[3])
        canvas.stack(inside, band[1], inside + right - left, band[3], "Metal2", "Metal4")
        canvas.stack(left, tail_bus[1], right, tail_bus[3], "Metal2", "Metal4")


def _coupling_nodes(state, devices):
    """R_EA bands down on Metal5 to their C_A blocks, R_EB bands across to C_B, the chain midpoints joined."""
    canvas, bands, blocks = state["canvas"], state["bands"], state["blocks"]
    for net, sign in (("XAP", -1), ("XAN", 1)):
        band = bands[net][0]
        canvas.stack(min(sign * 9, sign * 11), band[1], max(sign * 9, sign * 11), band[3], "Metal2", "Metal5")
        canvas.rect("Metal5", min(sign * 8, sign * 12), state["caps_top"] - 1.0, max(sign * 8, sign * 12), band[3])

    # C_B beside the array, its plate fed from the C_A sheet on TopMetal1
    array = state["array"]
    for net, sign, name, rf_side in (("XBP", -1, "CB1", "P"), ("XBN", 1, "CB2", "N")):
        near = 28.0
        left = -near - _footprint(CAP_B) if sign < 0 else near
        cap = canvas.capacitor(name, CAP_B, left, state["tail_ring"][3] + GAP + 0.19)
        devices.append(name)
        band = next(box for box in bands[net])
        x_outer = array[0] + 0.5 if sign < 0 else array[2] - 5.0
        stack = (x_outer, band[1], x_outer + 2.0, band[3])
        canvas.stack(*stack, "Metal2", "Metal5")
        edge = cap["metal5"][2] if sign < 0 else cap["metal5"][0]
        canvas.rect("Metal5", min(edge, stack[0]), band[1], max(edge, stack[2]), band[3])
        sheet = blocks[rf_side]["sheet"]
        plate = cap["plate"]
        canvas.rect("TopMetal1", min(sign * 42, sign * 46), sheet[3] - 2.0, max(sign * 42, sign * 46), plate[1] + 2.0)

    # the midpoints of the R_EB chains, one band above and one below the row each
    for net, x in (("MBP1", -7.5), ("MBN1", 7.5)):
        if net not in bands:
            continue
        boxes = [draw.box(*box) for box in bands[net]]
        join_bands(canvas.layout, canvas.cell, boxes, draw.dbu(x), draw.dbu(1.0))


def _bases_and_lo(layout, top, state, devices):
    """Both quads' LO buses out to the left, joined there and fed through C_L from the LO pair."""
    canvas = state["canvas"]
    a, b = state["a"], state["b"]
    a_ring, b_ring = state["a_ring"], state["b_ring"]
    bp_x = (-33.5, -31.5)
    bn_x = (-36.5, -34.5)

    # quad A: LON (BN) on Metal1 carried left under Q1, up to Metal3 inside the ring
    lon = a["LON"][0]
    canvas.rect("Metal1", a_ring[0] + 1.7, lon[1], lon[0] + 0.1, lon[3])
    canvas.stack(a_ring[0] + 1.7, lon[1], a_ring[0] + 3.2, lon[3], "Metal1", "Metal3")
    canvas.rect("Metal3", bn_x[0], lon[1], a_ring[0] + 3.2, lon[3])
    lop = a["LOP"][0]
    canvas.rect("Metal2", bp_x[0], lop[1], lop[0] + 0.1, lop[3])
    a_bn = lon

    # quad B, mirrored: LON reaches the left end, LOP the right end, so LOP is carried left
    lon = b["LON"][0]
    lop = b["LOP"][0]
    canvas.rect("Metal1", b_ring[0] + 1.1, lon[1], lon[0] + 0.1, lon[3])
    canvas.stack(b_ring[0] + 1.1, lon[1], b_ring[0] + 2.6, lon[3], "Metal1", "Metal3")
    canvas.rect("Metal3", bn_x[0], lon[1], b_ring[0] + 2.6, lon[3])
    canvas.rect("Metal2", bp_x[0], lop[1], lop[2], lop[3])
    b_bp = lop

    # the LO bias pair below the coupling caps, BP and BN on its upper bands
    bias = resistor_array(layout, "rppd", UNIT_W, LO_BIAS_L, "AB", nets={"A": ("BP", "VB"), "B": ("BN", "VB")},
                          dummy_net="GND")
    bias_x = -78.0
    bias_y = b_bp[1] - 7.16 - 16.27
    bias_ports, bias_bbox = canvas.place(bias, bias_x, bias_y, "RL")
    devices.extend(f"RL/{item['name']}" for item in bias.intent["devices"])
    bp_band = bias_ports["BP"][0]
    bn_band = bias_ports["BN"][0]
    canvas.stack(bp_band[2] - 2.0, bp_band[1], bp_band[2], bp_band[3], "Metal2", "Metal3")
    canvas.rect("Metal3", bp_band[2] - 2.0, bp_band[1], bp_x[1], bp_band[3])
    canvas.stack(bp_x[0], bp_band[1], bp_x[1], bp_band[3], "Metal2", "Metal3")
    canvas.stack(bn_band[2] - 2.0, bn_band[1], bn_band[2], bn_band[3], "Metal2", "Metal4")
    canvas.rect("Metal4", bn_band[2] - 2.0, bn_band[1], bn_x[1], bn_band[3])
    canvas.stack(bn_x[0], bn_band[1], bn_x[1], bn_band[3], "Metal3", "Metal4")
    state["bias"] = {"ports": bias_ports, "bbox": bias_bbox}

    # LO coupling caps stacked left of the quads, the LO pair arriving between them
    cl_left = -80.0
    cl2_bottom = bias_bbox[3] + 1.73
    cl2 = canvas.capacitor("CL2", CAP_LO, cl_left, cl2_bottom)
    cl1 = canvas.capacitor("CL1", CAP_LO, cl_left, cl2["metal5"][3] + 2.79)
    devices += ["CL1", "CL2"]
    lo_y = (cl2["metal5"][3] + cl1["metal5"][1]) / 2

    # base joins: BP on Metal2, BN on Metal3, each up to its cap's Metal5
    bp_top = cl1["metal5"][1] + 0.5
    canvas.rect("Metal2", bp_x[0], bp_band[1], bp_x[1], bp_top + 2.0)
    canvas.stack(bp_x[0], bp_top, bp_x[1], bp_top + 2.0, "Metal2", "Metal5")
    canvas.rect("Metal5", cl1["metal5"][2] - 1.0, bp_top, bp_x[1], bp_top + 2.0)
    bn_stack = cl2["metal5"][1] + 10.0
    canvas.rect("Metal3", bn_x[0], bn_band[1], bn_x[1], a_bn[3])
    canvas.stack(bn_x[0], bn_stack, bn_x[1], bn_stack + 2.0, "Metal3", "Metal5")
    canvas.rect("Metal5", cl2["metal5"][2] - 1.0, bn_stack, bn_x[1], bn_stack + 2.0)

    # LO pair from the left edge
    edge = LEFT_EDGE
    lo_end = cl_left - 6.0
    lo = shielded_route(layout, [(edge + 2.0, lo_y), (lo_end, lo_y)], nets=("LOP", "LON"))
    top.insert(db.CellInstArray(lo.cell.cell_index(), db.Trans()))
    state["shields"] = list(lo.intent["shields"])
    state["lo_y"] = lo_y
    for net, sign, cap in (("LOP", 1, cl1), ("LON", -1, cl2)):
        start = next(item for item in lo.ports if item["name"] == f"{net}.start")
        canvas.pin("Metal3", *start["box"], net)
        inner, outer = lo_y + sign * 0.5, lo_y + sign * 5.0
        canvas.rect("Metal3", lo_end + 0.35, min(inner, outer), lo_end + 2.0, max(inner, outer))
        pad = (lo_end + 0.35, min(outer, outer - sign * 2.0), lo_end + 2.35, max(outer, outer - sign * 2.0))
        canvas.stack(*pad, "Metal3", "TopMetal1")
        canvas.rect("TopMetal1", pad[0], pad[1], cap["plate"][0] + 3.0, pad[3])


def _if_outputs(layout, top, state, devices):
    """Quad B's collectors up to quad A's, and the IF pair from quad A's plates to the top edge."""
    canvas = state["canvas"]
    a, b, a_ring = state["a"], state["b"], state["a_ring"]
    a_plates = {"IFP": a["IFP"][0], "IFN": a["IFN"][0]}
    # quad B is mirrored, so its primitive IFN plate (net IFP for B's crossed collectors) lies on the left
    b_plates = {"IFP": b["IFN"][0], "IFN": b["IFP"][0]}
    for net, sign in (("IFP", -1), ("IFN", 1)):
        x = (min(sign * 8.75, sign * 7.25), max(sign * 8.75, sign * 7.25))
        b_top = b_plates[net][3]
        a_top = a_plates[net][3]
        canvas.stack(x[0], b_top - 2.6, x[1], b_top - 0.6, "Metal1", "Metal4")
        canvas.stack(x[0], a_top - 2.35, x[1], a_top - 0.35, "Metal1", "Metal4")
        canvas.rect("Metal4", x[0], b_top - 2.6, x[1], a_top - 0.35)

    # IF pair: plates on Metal1 up to Metal3 just inside quad A's ring, then the route
    route_start = a_ring[3] + 4.0
    route = shielded_route(layout, [(0.0, route_start), (0.0, TOP_EDGE - 2.0)], nets=("IFP", "IFN"))
    top.insert(db.CellInstArray(route.cell.cell_index(), db.Trans()))
    state["shields"] += route.intent["shields"]
    for net, sign in (("IFP", -1), ("IFN", 1)):
        end = next(item for item in route.ports if item["name"] == f"{net}.end")
        canvas.pin("Metal3", *end["box"], net)
        plate = a_plates[net]
        low = plate[3] - 1.85
        canvas.rect("Metal3", min(sign * 0.5, sign * 1.5), low, max(sign * 0.5, sign * 1.5), route_start - 2.0)
        canvas.rect("Metal3", min(sign * 0.5, sign * 4.5), low, max(sign * 0.5, sign * 4.5), low + 1.0)
        canvas.stack(min(sign * 2.5, sign * 4.5), low, max(sign * 2.5, sign * 4.5), low + 1.5, "Metal1", "Metal3")
        # shields down onto the ring
        shield_x = (min(sign * 2.5, sign * 3.5), max(sign * 2.5, sign * 3.5))
        ring_top = (a_ring[3] - RING_WIDTH, a_ring[3])
        canvas.rect("Metal3", shield_x[0], ring_top[0], shield_x[1], route_start)
        canvas.stack(shield_x[0], ring_top[0], shield_x[1], ring_top[1], "Metal1", "Metal3")

        # C_I beside the route, its plate fed from quad A's plate, its Metal5 on the ring's corner
        near = 7.54
        left = -near - _footprint(CAP_IF) if sign < 0 else near
        name = "CI1" if net == "IFP" else "CI2"
        cap = canvas.capacitor(name, CAP_IF, left, route_start - 1.45)
        devices.append(name)
        feed = (min(sign * 17.5, sign * 20.0), max(sign * 17.5, sign * 20.0))
        canvas.stack(feed[0], plate[3] - 2.35, feed[1], plate[3] - 0.35, "Metal1", "TopMetal1")
        canvas.rect("TopMetal1", feed[0], plate[3] - 2.35, feed[1], cap["plate"][1] + 2.0)
        corner = (min(sign * a_ring[2], sign * (a_ring[2] - 2.0)), max(sign * a_ring[2], sign * (a_ring[2] - 2.0)))
        canvas.stack(corner[0], ring_top[0], corner[1], ring_top[1], "Metal1", "Metal5")
        canvas.rect("Metal5", corner[0], ring_top[0], corner[1], cap["metal5"][1] + 1.0)


def _bias(layout, top, state, devices, rings, guarded):
    """V_B replica, its feed and C_V at the lower left, C_H at the upper right, and the ground rail."""
    canvas = state["canvas"]
    edge = LEFT_EDGE
    tails = state["tails"]

    # replica: a diode over its rppd, in its own ring
    replica = current_mirror(layout, nx=1, pattern="R", degeneration=("rppd", UNIT_W, REPLICA_L), reference="VB")
    replica_ports, replica_bbox = canvas.place(replica, -157.0, 105.0, "V")
    names = [f"V/{item['name']}" for item in replica.intent["devices"]]
    names += [f"V/{item['name']}" for item in replica.intent["resistors"]]
    ring = _ring(layout, top, replica_bbox, [name for name in names if "/Q" in name])
    rings.append(ring.intent)
    guarded += ring.intent["encloses"]
    devices += names
    ring_box = ring.intent["outer_um"]
    structure.drop_to_strap(layout, top, {"box": replica_ports["GND"][0], "layer": "Metal3"},
                            draw.box(*ring.ports[0]["box"]))

    # V_B out of the ring on Metal2, up on Metal4 to the LO bias pair
    vb = replica_ports["VB"][0]
    vb_x = (-141.5, -139.5)
    canvas.rect("Metal1", vb[0], vb[1], vb[2] + 3.5, vb[3])
    canvas.stack(vb[2] + 2.0, vb[1], vb[2] + 3.5, vb[3], "Metal1", "Metal2")
    canvas.rect("Metal2", vb[2] + 2.0, vb[1], -135.02, vb[3])
    canvas.stack(vb_x[0], vb[1] - 0.6, vb_x[1], vb[3] + 0.6, "Metal2", "Metal4")
    bias_bands = state["bias"]["ports"]["VB"]
    bias_vb = (min(box[1] for box in bias_bands), max(box[3] for box in bias_bands))
    bias_left = min(box[0] for box in bias_bands)
    canvas.rect("Metal4", vb_x[0], 70.0, vb_x[1], bias_vb[1] + 2.0)
    canvas.rect("Metal4", vb_x[0], bias_vb[1], bias_left + 2.0, bias_vb[1] + 2.0)
    canvas.stack(bias_left, bias_vb[0], bias_left + 2.0, bias_vb[1] + 2.0, "Metal2", "Metal4")

    # feed resistor from VCC
    feed = pcells.place(layout, "rppd", w=f"{UNIT_W}u", l=f"{FEED_L}u", b="0")
    bottom_pad, top_pad = terminals(layout, feed)
    feed_x, feed_y = -137.0, vb[3] + 1.5 - draw.um(bottom_pad.bottom)
    named_instance(layout, top, feed, draw.dbu(feed_x), draw.dbu(feed_y), "RF")
    devices.append("RF")
    low = draw.box_um(bottom_pad.moved(draw.dbu(feed_x), draw.dbu(feed_y)))
    high = draw.box_um(top_pad.moved(draw.dbu(feed_x), draw.dbu(feed_y)))
    canvas.rect("Metal1", low[0], vb[1], low[2], low[3])
    canvas.stack(low[0], vb[1], low[2], vb[3], "Metal1", "Metal2")
    vcc_y = ring_box[3] + 1.6
    canvas.rect("Metal1", high[0], high[1], high[2], vcc_y + 2.0)
    canvas.stack(high[0], vcc_y, high[2], vcc_y + 2.0, "Metal1", "Metal2")
    canvas.rect("Metal2", edge, vcc_y, high[2], vcc_y + 2.0)
    canvas.pin("Metal2", edge, vcc_y, edge + 2.0, vcc_y + 2.0, "VCC")

    # C_V below the replica
    cv = canvas.capacitor("CV1", CAP_5P, edge, 8.0)
    devices.append("CV1")
    canvas.stack(vb_x[0], 70.0, vb_x[1], 72.0, "Metal4", "TopMetal1")
    canvas.rect("TopMetal1", vb_x[0], cv["plate"][3] - 2.0, vb_x[1], 72.0)

    # ground rail on TopMetal2 over the tails' emitter bar, with the GND pin at the left edge
    bar = tails["GND"][0]
    rail = (edge, bar[1], 140.0, bar[3])
    canvas.rect("TopMetal2", *rail)
    canvas.pin("TopMetal2", edge, rail[1], edge + 4.0, rail[3], "GND")
    middle = (bar[1] + bar[3]) / 2
    # along the bar, clear of the R_EA lines on Metal5 and the C_B feeds on TopMetal1
    keep_out = ((7.0, 13.0), (41.0, 47.0))
    reach = (bar[2] - bar[0]) / 2 - 1.0
    for x in [step * 6.0 for step in range(-int(reach // 6), int(reach // 6) + 1)]:
        if not any(low <= abs(x) + 1.0 and abs(x) - 1.0 <= high for low, high in keep_out):
            canvas.stack(x - 1.0, middle - 1.0, x + 1.0, middle + 1.0, "Metal3", "TopMetal2")
    tail_ring = state["tail_ring"]
    for x in (tail_ring[0] - 1.75, tail_ring[2] - 0.25):
        canvas.rect("Metal1", x, middle - 1.0, x + 2.0, middle + 1.0)
        canvas.stack(x, middle - 1.0, x + 2.0, middle + 1.0, "Metal1", "TopMetal2")

    # RF route's planes to the rail along the channel
    canvas.rect("TopMetal2", -2.5, 2.5, 2.5, rail[1] + 1.0)
    canvas.stack(-1.0, 3.0, 1.0, 5.0, "Metal4", "TopMetal2")

    # R_E dummies onto the tail ring, quad B's ring onto the array's upper dummy band, quad A's onto B's
    bands = state["bands"]
    lower_dummy = bands["GND"][0]
    array = state["array"]
    canvas.rect("Metal1", array[0] + 0.375, tail_ring[3] - RING_WIDTH, array[0] + 2.375, lower_dummy[3])
    upper = array[3] - 2.0
    b_ring, a_ring = state["b_ring"], state["a_ring"]
    for sign in (-1, 1):
        x = (min(sign * 12.5, sign * 14.5), max(sign * 12.5, sign * 14.5))
        canvas.rect("Metal1", x[0], upper, x[1], b_ring[1] + RING_WIDTH)
        draw.via_array(layout, top, "Via1", draw.box(x[0], upper, x[1], array[3]))
        canvas.rect("Metal1", x[0], b_ring[3] - RING_WIDTH, x[1], a_ring[1] + RING_WIDTH)

    # replica ring, C_V and the LO bias pair's dummies onto the rail; the left spine to the LO shields
    canvas.rect("Metal1", ring_box[0] + 2.0, ring_box[3] - RING_WIDTH, ring_box[0] + 4.0, middle + 1.0)
    canvas.stack(ring_box[0] + 2.0, middle - 1.0, ring_box[0] + 4.0, middle + 1.0, "Metal1", "TopMetal2")
    canvas.rect("Metal5", edge, cv["metal5"][3] - 1.0, edge + 4.0, middle + 1.0)
    canvas.stack(edge, middle - 1.0, edge + 4.0, middle + 1.0, "Metal5", "TopMetal2")
    bias_dummy = state["bias"]["ports"]["GND"][0]
    canvas.stack(-75.0, bias_dummy[1], -73.0, bias_dummy[3], "Metal2", "Metal4")
    canvas.rect("Metal4", -75.0, middle - 1.0, -73.0, bias_dummy[3])
    canvas.stack(-75.0, middle - 1.0, -73.0, middle + 1.0, "Metal4", "TopMetal2")
    lo_y = state["lo_y"]
    spine = (edge + 4.0, edge + 10.0)
    canvas.rect("TopMetal2", spine[0], rail[1], spine[1], lo_y + 7.0)
    for sign in (-1, 1):
        inner = lo_y + sign * 2.5
        canvas.stack(spine[0] + 1.0, min(inner, inner + sign * 2.0), spine[0] + 3.0, max(inner, inner + sign * 2.0),
                     "Metal3", "TopMetal2")

    # C_H at the upper right on IREF, fed from the tails' base bus; its Metal5 down to the rail
    iref = tails["IREF"][0]
    ring = state["tail_ring"]
    canvas.rect("Metal1", iref[0], iref[1], ring[2] - 2.15, iref[3])
    canvas.stack(ring[2] - 3.65, iref[1], ring[2] - 2.15, iref[3], "Metal1", "Metal2")
    iref_x = (106.0, 108.0)
    canvas.rect("Metal2", ring[2] - 3.65, iref[1], iref_x[1], iref[3])
    canvas.stack(iref_x[0], iref[1] - 1.2, iref_x[1], iref[3], "Metal2", "TopMetal1")
    hold_bottom = state["b_ring"][1]
    pitch = _footprint(CAP_5P)
    hold = [canvas.capacitor(f"CH{index + 1}", CAP_5P, 30.0 + column * pitch, hold_bottom + row * pitch)
            for index, (column, row) in enumerate(itertools.product(range(2), range(2)))]
    devices += [f"CH{index}" for index in range(1, 5)]
    plates = [cap["plate"] for cap in hold]
    canvas.rect("TopMetal1", min(box[0] for box in plates), min(box[1] for box in plates),
                max(box[2] for box in plates), max(box[3] for box in plates))
    canvas.rect("TopMetal1", iref_x[0], iref[1] - 1.2, iref_x[1], min(box[1] for box in plates) + 2.0)
    right_edge = max(cap["metal5"][2] for cap in hold) + 2.0
    pin_y = hold_bottom - 30.0
    canvas.rect("TopMetal1", iref_x[0], pin_y, right_edge, pin_y + 4.0)
    canvas.pin("TopMetal1", right_edge - 4.0, pin_y, right_edge, pin_y + 4.0, "IREF")
    ground_x = (136.0, 140.0)
    canvas.rect("Metal5", ground_x[0], middle - 1.0, ground_x[1], hold_bottom + 1.0)
    canvas.stack(ground_x[0], middle - 1.0, ground_x[1], middle + 1.0, "Metal5", "TopMetal2")


def build(out_dir, sizes=Sizes()):
    layout = pcells.new_layout()
    mixer = ff_mixer(layout, sizes)
    return structure.write(layout, mixer.cell, mixer.ports, mixer.intent, out_dir)
