"""Wire and via resistance and wiring capacitance of a drawn cell, written as a SPICE netlist."""

import argparse
import heapq
import json
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.pex as pex

from bout import kit
from bout.checks import CheckError, named_devices, read_layout, read_record
from bout.extract.capacitance import capacitances

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# layers that carry current; every other layer of the kit's map is an implant, a marker or a block
CONDUCTING = ("Activ", "GatPoly", "Cont") + METALS + CUTS
LABEL_PURPOSES = ("pin", "text")

# terminal order of each device in the schematic; bn is the substrate
TERMINALS = {
    "npn13G2": ("C", "B", "E", "bn"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    # the MIM capacitor's top plate (TopMetal1, through Vmim) and its bottom plate (Metal5)
    "cap_cmim": ("1", "2"),
}
PLATES = {"1": "TopMetal1", "2": "Metal5"}
RESISTORS = ("rppd", "rsil")
SHORT_OHM = 1e-6
# an inner node's name; every other node is a port (a label, a device terminal or a substrate)
INNER = re.compile(r"__n\d+$")
# inner nodes of up to this many resistors are eliminated; on the mixer eight left the fewest
# resistors and the fastest tone run among 2 to 24
MAX_DEGREE = 8
VALUE_LABEL = re.compile(r"^(rppd|rsil)\s+r=([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)$")


class ExtractError(RuntimeError):
    pass


# schematic

def read_schematic(path, cell):
    """Ports in order and devices (name without the X, model, terminal nets, parameters) of one subckt."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if not words[0].upper().startswith("X"):
                raise ExtractError(f"{path}: unread line {line!r}")
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None:
                raise ExtractError(f"{path}: device {words[0]} is of no model the extractor knows")
            count = len(TERMINALS[model])
            if words.index(model) != 1 + count:
                raise ExtractError(f"{path}: device {words[0]} has not {count} terminals")
            devices.append({"name": words[0][1:], "model": model,
                            "nets": dict(zip(TERMINALS[model], words[1:1 + count])),
                            "parameters": words[2 + count:]})
    if ports is None:
        raise ExtractError(f"{path}: no .subckt {cell}")
    if inside:
        raise ExtractError(f"{path}: .subckt {cell} has no .ends")
    return ports, devices


# layout

def _layer_names():
    names = {}
    for name, source in kit.read_layer_map().items():
        names.setdefault(source, name)
    return names


def check_layers(layout, stack):
    """Every conducting layer of the GDS must be in the ITF; a layer the kit's map lacks is an error."""
    names = _layer_names()
    itf = {item.name for item in stack.layers} | set(stack.vias)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if layout.top_cells()[0].bbox_per_layer(index).empty():
            continue
        name = names.get((info.layer, info.datatype))
        if name is None:
            raise ExtractError(f"layer {info.layer}/{info.datatype} is not in the kit's layer map")
        base, purpose = name.split(".", 1)
        if purpose == "drawing" and base in CONDUCTING and base not in itf:
            raise ExtractError(f"layer {name} ({info.layer}/{info.datatype}) is not in the ITF stack")


def schematic_names(gds):
    """The intent's map from layout device names to the schematic's, where the record has one."""
    if not Path(gds).with_suffix(".json").is_file():
        return {}
    try:
        intent = read_record(gds)["intent"]
    except CheckError as error:
        raise ExtractError(str(error)) from error
    names = intent.get("schematic_names", {}) if isinstance(intent, dict) else None
    if not isinstance(names, dict) or not all(isinstance(key, str) and isinstance(value, str)
                                              for key, value in names.items()):
        raise ExtractError(f"{gds}: schematic_names is not a map of device names")
    return names


def device_pins(layout, top):
    """Pin boxes (dbu, top cell) and value label of every device instance named by its property; a
    capacitor's plates, which its PCell draws with no pin shape, are its drawn Metal5 and TopMetal1."""
    metal1 = draw_layer(layout, "Metal1", "pin")
    metal2 = draw_layer(layout, "Metal2", "pin")
    plates = {metal: draw_layer(layout, metal, "drawing") for metal in set(PLATES.values())}
    text = draw_layer(layout, "TEXT", "drawing")
    found = {}
    for name, cell, transform in named_devices(layout, top):
        boxes = {
            "Metal1": sorted((shape.bbox().transformed(transform) for shape in cell.shapes(metal1).each()
                              if not shape.is_text()), key=lambda item: (item.bottom, item.left)),
            "Metal2": [shape.bbox().transformed(transform) for shape in cell.shapes(metal2).each()
                       if not shape.is_text()],
        }
        for metal, index in plates.items():
            boxes[metal] = [shape.bbox().transformed(transform) for shape in cell.shapes(index).each()
                            if not shape.is_text()]
        labels = [shape.text_string for shape in cell.shapes(text).each() if shape.is_text()]
        found[name] = {"boxes": boxes, "labels": labels, "bbox": cell.bbox().transformed(transform)}
    return found


def draw_layer(layout, name, purpose):
    return layout.layer(*kit.layer(f"{name}.{purpose}"))


def pin_candidates(model, pins):
    """Terminal names with their pin (metal, box); a resistor's two ends come unordered."""
    boxes = pins["boxes"]
    if model == "cap_cmim":
        if any(len(boxes.get(metal, [])) != 1 for metal in PLATES.values()):
            raise ExtractError("a cap_cmim without one plate on each of Metal5 and TopMetal1")
        return {terminal: (metal, boxes[metal][0]) for terminal, metal in PLATES.items()}
    if model == "npn13G2":
        if len(boxes["Metal1"]) != 2 or len(boxes["Metal2"]) != 1:
            raise ExtractError("an npn13G2 without its C and B pins on Metal1 and E on Metal2")
        base, collector = sorted(boxes["Metal1"], key=lambda item: item.center().y)
        return {"C": ("Metal1", collector), "B": ("Metal1", base), "E": ("Metal2", boxes["Metal2"][0])}
    if len(boxes["Metal1"]) != 2:
        raise ExtractError(f"a {model} without its two pins on Metal1")
    return {"ends": [("Metal1", box) for box in boxes["Metal1"]]}


def resistor_value(name, model, labels):
    for label in labels:
        match = VALUE_LABEL.match(label.strip())
        if match and match.group(1) == model:
            return float(match.group(2))
    raise ExtractError(f"resistor {name} has no value label of its PCell")


class Connectivity:
    """Nets of the metal stack, from the labels and KLayout's own netlist extractor, on a flat copy."""

    def __init__(self, layout, top, stack):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        present = [name for name in METALS if self._present(stack, name)]
        for name in present + [cut for cut in CUTS if cut in stack.vias]:
            self.layers[name] = self.extractor.make_layer(draw_layer(layout, name, "drawing"), name)
            self.extractor.connect(self.layers[name])
        for cut in CUTS:
            via = stack.vias.get(cut)
            if via is None or via.lower not in self.layers or via.upper not in self.layers:
                continue
            self.extractor.connect(self.layers[via.lower], self.layers[cut])
            self.extractor.connect(self.layers[cut], self.layers[via.upper])
        texts_found = []
        for metal in present:
            for purpose in LABEL_PURPOSES:
                try:
                    index = draw_layer(layout, metal, purpose)
                except kit.KitError:
                    continue
                texts = self.extractor.make_text_layer(index, f"{metal}.{purpose}")
                self.extractor.connect(self.layers[metal], texts)
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        texts_found.append((shape.text_string, metal, shape.text.trans.disp))
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().circuit_by_name(top.name)

        # each label with the net under it: (name, metal, point, net)
        self.labels = []
        for name, metal, point in texts_found:
            net = self.extractor.probe_net(self.layers[metal], point)
            if net is None:
                raise ExtractError(f"label {name} lies on no {metal}")
            self.labels.append((name, metal, point, net))

    @staticmethod
    def _present(stack, name):
        return any(isinstance(item, kit.Conductor) and item.name == name for item in stack.layers)

    def net_at(self, metal, box):
        """The net under the centre of a pin box."""
        probe = self.extractor.probe_net(self.layers[metal], box.center())
        if probe is None:
            raise ExtractError(f"no {metal} under the pin at {box.center()}")
        return probe

    def shapes(self, net, layer):
        return self.extractor.shapes_of_net(net, self.layers[layer], True)


def assign_nets(devices, pins, connectivity):
    """Layout net of each device terminal, checked against the schematic's nets."""
    by_layout = {}
    terminals = {}
    pending = []

    def bind(layout_net, schematic_net, where):
        cluster = layout_net.cluster_id
        known = by_layout.setdefault(cluster, schematic_net)
        if known != schematic_net:
            raise ExtractError(f"{where} is on the net of {known} in the layout, not on {schematic_net}")

    # labels name their nets
    for name, _, _, net in connectivity.labels:
        bind(net, name, f"label {name}")

    for device in devices:
        candidates = pin_candidates(device["model"], pins[device["name"]])
        if "ends" in candidates:
            pending.append((device, candidates["ends"]))
            continue
        for terminal, (metal, box) in candidates.items():
            net = connectivity.net_at(metal, box)
            bind(net, device["nets"][terminal], f"{device['name']}.{terminal}")
            terminals[device["name"], terminal] = (net, metal, box)

    # resistor ends: the end whose net is known decides; dummies with both ends on one net take either
    while pending:
        progress = False
        for item in list(pending):
            device, ends = item
            nets = [connectivity.net_at(metal, box) for metal, box in ends]
            wanted = (device["nets"]["1"], device["nets"]["2"])
            known = [by_layout.get(net.cluster_id) for net in nets]
            if known[0] is None and known[1] is None and wanted[0] != wanted[1]:
                continue
            order = (0, 1) if known[0] in (None, wanted[0]) and known[1] in (None, wanted[1]) else (1, 0)
            for terminal, index in zip(("1", "2"), order):
                metal, box = ends[index]
                bind(nets[index], device["nets"][terminal], f"{device['name']}.{terminal}")
                terminals[device["name"], terminal] = (nets[index], metal, box)
            pending.remove(item)
            progress = True
        if not progress:
            names = ", ".join(device["name"] for device, _ in pending)
            raise ExtractError(f"the ends of {names} touch no net that a label or another device names")
    return by_layout, terminals


# resistance

def resistance_tech(stack, ids):
    tech = pex.RExtractorTech()
    for name in METALS:
        if name in ids:
            conductor = pex.RExtractorTechConductor()
            conductor.layer = ids[name]
            conductor.resistance = stack.conductor(name).rpsq
            tech.add_conductor(conductor)
    for name in CUTS:
        via = stack.vias.get(name)
        if via is None or name not in ids or via.lower not in ids or via.upper not in ids:
            continue
        cut = pex.RExtractorTechVia()
        cut.cut_layer = ids[name]
        cut.bottom_conductor = ids[via.lower]
        cut.top_conductor = ids[via.upper]
        # the extractor takes ohm times um2 and divides by each cut's drawn area
        cut.resistance = via.rpv * via.area
        tech.add_via(cut)
    # net_network joins the pins and simplifies; inner nodes inside a pin must survive until then
    tech.skip_simplify = True
    return tech


def net_network(connectivity, tech, ids, net, name, ports, dbu):
    """Resistors of one net between its ports: (node names, elements, node places in um)."""
    geometry = {ids[layer]: connectivity.shapes(net, layer) for layer in ids}
    vertex, polygon, vertex_names, polygon_names = {}, {}, {}, {}
    for node_name, metal, place in ports:
        layer = ids[metal]
        if isinstance(place, db.Box):
            polygon.setdefault(layer, []).append(db.Polygon(place))
            polygon_names.setdefault(layer, []).append(node_name)
        else:
            vertex.setdefault(layer, []).append(db.Point(place.x, place.y))
            vertex_names.setdefault(layer, []).append(node_name)
    network = pex.RNetExtractor(dbu).extract(tech, geometry, vertex, polygon)
    join_pins(network, polygon, dbu)
    # the extractor hands out its nodes in no fixed order, so inner nodes are numbered by layer and
    # place, and each resistor is written with its ends in name order, so that a rerun writes the same
    names, places, inner = {}, {}, []
    for node in network.each_node():
        kind = node.type()
        if kind == pex.RNodeType.VertexPort:
            names[node.object_id()] = vertex_names[node.layer()][node.port_index()]
        elif kind == pex.RNodeType.PolygonPort:
            names[node.object_id()] = polygon_names[node.layer()][node.port_index()]
        else:
            box = node.location()
            inner.append(((node.layer(), box.center().x, box.center().y, box.width(), box.height()), node))
    for number, (_, node) in enumerate(sorted(inner, key=lambda item: item[0]), start=1):
        names[node.object_id()] = f"{name}__n{number}"
    for node in network.each_node():
        places[names[node.object_id()]] = node.location().center()
    elements = sorted(tuple(sorted((names[element.a().object_id()], names[element.b().object_id()])))
                      + (element.resistance(),) for element in network.each_element())
    elements, renamed = merge_shorts(elements, [node for node, _, _ in ports])
    # nodes that no resistor keeps (all of a net that shrank to one node) take no capacitor
    kept = {renamed.get(node, node) for node, _, _ in ports} | {node for a, b, _ in elements for node in (a, b)}
    places = {renamed.get(node, node): place for node, place in places.items() if renamed.get(node, node) in kept}
    return elements, places, renamed


def join_pins(network, polygon, dbu):
    """Join every node inside a polygon port to the port by a short, then simplify the network.

    Square counting takes a polygon port at the centre of its box and counts squares from there
    to each via under it, across the pin's own metal. A device pin is one terminal over its whole
    box, so the vias and edges inside it are joined to the port instead. A Metal5 wire 4.77 um wide
    read 0.167 ohm high at its rsil pad without this (doc/studies/wire_resistance_fd.rst).
    """
    ports = {}
    for node in network.each_node():
        if node.type() == pex.RNodeType.PolygonPort:
            box = polygon[node.layer()][node.port_index()].bbox().to_dtype(dbu)
            ports.setdefault(node.layer(), []).append((node, box))
    for node in list(network.each_node()):
        if node.type() == pex.RNodeType.PolygonPort:
            continue
        for port, box in ports.get(node.layer(), []):
            if node.location().inside(box):
                network.create_element(0.0, port, node)
    network.simplify()


def merge_shorts(elements, ports):
    """Nodes joined by no resistance become one, named after a port where one is among them.

    A label inside a device pin joins the two by 0 ohm, and the device's own metal under the pin
    then hangs off that one node; with a single node left the net needs no resistor.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    rank = {node: index for index, node in enumerate(ports)}
    for a, b, ohm in elements:
        if ohm < SHORT_OHM:
            first, second = sorted((root(a), root(b)), key=lambda node: rank.get(node, len(rank)))
            parent[second] = first
    renamed = {node: root(node) for node in list(parent) if root(node) != node}
    if len({root(node) for node in ports}) < 2:
        return [], {node: root(ports[0]) for node in ports if node != root(ports[0])} | renamed
    kept = [(root(a), root(b), ohm) for a, b, ohm in elements if ohm >= SHORT_OHM and root(a) != root(b)]
    return kept, renamed


def reduce_network(nodes, wires, capacitors, max_degree=MAX_DEGREE):
    """Inner nodes of up to max_degree resistors eliminated, fewest first, and their capacitors moved.

    Eliminating a node joins each pair of its neighbours by g_a g_b / sum(g) (the star-mesh
    transform), which keeps the resistance between any two remaining nodes exactly. Its capacitors
    go whole to the neighbour it is joined to most strongly, so no capacitance is lost. A node of
    more resistors stays, because its mesh would add more resistors than it removes and the
    simulator's matrix would fill. Returns (nodes, wires, capacitors).
    """
    net_of = {name: node["net"] for name, node in nodes.items()}
    by_net = {}
    for name, net in net_of.items():
        by_net.setdefault(net, []).append(name)
    links = {name: {} for name in nodes}
    for a, b, ohm in wires:
        if a not in net_of or b not in net_of:
            raise ExtractError(f"a resistor joins {a} and {b}, not both nodes of the network")
        if net_of[a] != net_of[b]:
            raise ExtractError(f"a resistor joins nets {net_of[a]} and {net_of[b]}")
        if not ohm > 0:
            raise ExtractError(f"a resistor of {ohm} ohm between {a} and {b}")
        if a != b:
            links[a][b] = links[a].get(b, 0.0) + 1.0 / ohm
            links[b][a] = links[b].get(a, 0.0) + 1.0 / ohm
    coupled = {name: {} for name in nodes}
    for a, b, farad in capacitors:
        if a not in net_of or b not in net_of:
            raise ExtractError(f"a capacitor joins {a} and {b}, not both nodes of the network")
        if net_of[a] == net_of[b]:
            raise ExtractError(f"a capacitor joins {a} and {b} of one net, {net_of[a]}")
        coupled[a][b] = coupled[a].get(b, 0.0) + farad
        coupled[b][a] = coupled[b].get(a, 0.0) + farad

    # every net must reach a port, or its inner nodes would be left floating
    for net, members in sorted(by_net.items()):
        ports = [name for name in members if not INNER.search(name)]
        if not ports:
            raise ExtractError(f"net {net} has inner nodes and no port")
        reached, frontier = set(ports), list(ports)
        while frontier:
            for other in links[frontier.pop()]:
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        stranded = sorted(set(members) - reached)
        if stranded:
            raise ExtractError(f"net {net}: {len(stranded)} inner nodes reach no port (first {stranded[0]})")

    queue = [(len(links[name]), name) for name in nodes if INNER.search(name)]
    heapq.heapify(queue)
    gone = set()
    while queue:
        degree, name = heapq.heappop(queue)
        if name in gone or degree != len(links[name]):
            continue
        if degree > max_degree:
            break
        neighbours = links.pop(name)
        gone.add(name)
        total = sum(neighbours.values())
        for other in neighbours:
            del links[other][name]
        order = sorted(neighbours)
        for index, a in enumerate(order):
            for b in order[index + 1:]:
                g = neighbours[a] * neighbours[b] / total
                links[a][b] = links[a].get(b, 0.0) + g
                links[b][a] = links[b].get(a, 0.0) + g
        strongest = max(order, key=lambda other: (neighbours[other], other))
        for other, farad in coupled.pop(name).items():
            del coupled[other][name]
            coupled[strongest][other] = coupled[strongest].get(other, 0.0) + farad
            coupled[other][strongest] = coupled[other].get(strongest, 0.0) + farad
        for other in order:
            if INNER.search(other):
                heapq.heappush(queue, (len(links[other]), other))

    kept = {name: node for name, node in nodes.items() if name not in gone}
    kept_wires = sorted((a, b, 1.0 / g) for a in links for b, g in links[a].items() if a < b)
    kept_capacitors = sorted((a, b, farad) for a in coupled for b, farad in coupled[a].items() if a < b)
    return kept, kept_wires, kept_capacitors


# the cell

def extract(gds, schematic, stack, out_dir, reduce=False):
    """Write CELL.spice and CELL.json into out_dir; returns their paths."""
    try:
        layout, top = read_layout(gds)
    except CheckError as error:
        raise ExtractError(str(error)) from error
    cell = top.name
    ports, devices = read_schematic(schematic, cell)
    check_layers(layout, stack)

    try:
        pins = device_pins(layout, top)
    except CheckError as error:
        raise ExtractError(str(error)) from error
    renamed = schematic_names(gds)
    if renamed:
        if len(set(renamed.values())) != len(renamed):
            raise ExtractError("the intent's schematic_names gives two devices one name")
        pins = {renamed.get(name, name): value for name, value in pins.items()}
    named = {device["name"] for device in devices}
    if set(pins) - named:
        raise ExtractError(f"devices the schematic does not name: {', '.join(sorted(set(pins) - named))}")
    if named - set(pins):
        raise ExtractError(f"devices of the schematic not in the layout: {', '.join(sorted(named - set(pins)))}")
    substrates = {device["nets"]["bn"] for device in devices if "bn" in device["nets"]}
    if len(substrates) != 1:
        raise ExtractError(f"the devices name {len(substrates)} substrate nets, not one")
    substrate = substrates.pop()

    top.flatten(-1, True)
    connectivity = Connectivity(layout, top, stack)
    by_layout, terminals = assign_nets(devices, pins, connectivity)
    missing = set(ports) - set(by_layout.values()) - {substrate}
    if missing:
        raise ExtractError(f"ports with no label or device in the layout: {', '.join(sorted(missing))}")

    ids = {name: index for index, name in enumerate(connectivity.layers)}
    tech = resistance_tech(stack, ids)
    dbu = layout.dbu
    nodes, wires, shapes = {}, [], {}
    pin_node = {}
    for net in connectivity.circuit.each_net():
        name = by_layout.get(net.cluster_id)
        if name is None:
            raise ExtractError(f"a net of the layout has no port: no label and no device pin "
                               f"(near {net.expanded_name()})")
        net_ports = [(name, metal, point) for label, metal, point, label_net in connectivity.labels
                     if label == name and label_net.cluster_id == net.cluster_id]
        for (device, terminal), (layout_net, metal, box) in terminals.items():
            if layout_net.cluster_id == net.cluster_id:
                node_name = f"{name}__{device}_{terminal}"
                net_ports.append((node_name, metal, box))
                pin_node[device, terminal] = node_name
        if not any(node == name for node, _, _ in net_ports):
            # an inner net is named after its first pin
            first = net_ports[0][0]
            net_ports[0] = (name,) + net_ports[0][1:]
            pin_node.update({key: name for key, value in pin_node.items() if value == first})
        elements, places, renamed = net_network(connectivity, tech, ids, net, name, net_ports, dbu)
        pin_node.update({key: renamed.get(value, value) for key, value in pin_node.items()})
        for node_name in sorted({renamed.get(port, port) for port, _, _ in net_ports} | set(places)):
            place = places.get(node_name)
            nodes[node_name] = {"net": name, "xy": [round(place.x, 4), round(place.y, 4)] if place else None}
        wires += elements
        shapes[name] = {layer: connectivity.shapes(net, layer) for layer in METALS if layer in ids}
    for node in nodes.values():
        if node["xy"] is None:
            raise ExtractError(f"a node of net {node['net']} has no place")
    for device in devices:
        if "bn" in device["nets"]:
            pin_node[device["name"], "bn"] = device["nets"]["bn"]
    nodes.setdefault(substrate, {"net": substrate, "xy": [0.0, 0.0]})

    # the capacitance between a capacitor's own plates is the device's, not the wiring's: the top
    # plate's net loses its TopMetal1 over the bottom plate, which shields it from all but that plate
    for device in devices:
        if device["model"] == "cap_cmim":
            top_net = by_layout[terminals[device["name"], "1"][0].cluster_id]
            bottom = pins[device["name"]]["boxes"][PLATES["2"]][0]
            shapes[top_net][PLATES["1"]] = shapes[top_net][PLATES["1"]] - db.Region(bottom)
    capacitors = hang_capacitors(shapes, stack, dbu, nodes, substrate)
    if reduce:
        nodes, wires, capacitors = reduce_network(nodes, wires, capacitors)
    return write(out_dir, cell, ports, devices, pin_node, nodes, wires, capacitors, pins, gds, reduce)


def hang_capacitors(shapes, stack, dbu, nodes, substrate):
    """Each contribution of the capacitance model on the node of each net nearest to where it arises."""
    by_net = {}
    for name, node in nodes.items():
        by_net.setdefault(node["net"], []).append((name, node["xy"]))

    def nearest(net, x, y):
        # equally near nodes go by name, so that a rerun hangs every capacitor alike
        return min(by_net[net], key=lambda item: ((item[1][0] - x) ** 2 + (item[1][1] - y) ** 2, item[0]))[0]

    summed = {}
    for item in capacitances(shapes, stack, dbu):
        b_net = item["b"] if item["b"] is not None else substrate
        if b_net == item["a"]:
            continue
        pair = tuple(sorted((nearest(item["a"], item["x"], item["y"]), nearest(b_net, item["x"], item["y"]))))
        summed[pair] = summed.get(pair, 0.0) + item["farad"]
    return [(a, b, value) for (a, b), value in sorted(summed.items()) if value > 0]


def write(out_dir, cell, ports, devices, pin_node, nodes, wires, capacitors, pins, gds, reduced=False):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"* {cell}, extracted by bout.extract.rc from {gds} (make extract)"]
    if reduced:
        lines.append(f"* inner nodes of up to {MAX_DEGREE} resistors eliminated, their capacitors moved (reduce_network)")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    network_devices = []
    for device in devices:
        names = [pin_node[device["name"], terminal] for terminal in TERMINALS[device["model"]]]
        lines.append(" ".join([f"X{device['name']}"] + names + [device["model"]] + device["parameters"]))
        entry = {"name": device["name"], "model": device["model"],
                 "terminals": dict(zip(TERMINALS[device["model"]], names))}
        if device["model"] in RESISTORS:
            entry["ohm"] = resistor_value(device["name"], device["model"], pins[device["name"]]["labels"])
        network_devices.append(entry)
    network_wires = []
    for index, (a, b, ohm) in enumerate(wires):
        lines.append(f"Rw{index} {a} {b} {ohm:.6g}")
        network_wires.append({"name": f"Rw{index}", "a": a, "b": b, "ohm": ohm})
    network_capacitors = []
    for index, (a, b, farad) in enumerate(capacitors):
        lines.append(f"Cw{index} {a} {b} {farad:.6g}")
        network_capacitors.append({"name": f"Cw{index}", "a": a, "b": b, "farad": farad})
    lines.append(f".ends {cell}")
    spice = out / f"{cell}.spice"
    spice.write_text("\n".join(lines) + "\n")
    network = {"cell": cell, "ports": ports, "nodes": nodes, "wires": network_wires,
               "devices": network_devices, "capacitors": network_capacitors}
    (out / f"{cell}.json").write_text(json.dumps(network, indent=1) + "\n")
    return spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--schematics", default="netlists", help="folder of CELL.spice schematics")
    parser.add_argument("--out", default="build/extract")
    parser.add_argument("--itf", help="ITF file (default: the kit's typical stack)")
    parser.add_argument("--reduce", action="store_true",
                        help="inner nodes of up to MAX_DEGREE resistors eliminated (reduce_network)")
    arguments = parser.parse_args(argv)
    try:
        stack = kit.read_itf(arguments.itf) if arguments.itf else kit.read_itf()
    except kit.KitError as error:
        print(f"error: {error}")
        return 1
    status = 0
    for gds in arguments.gds:
        cell = Path(gds).stem
        try:
            spice = extract(gds, Path(arguments.schematics) / f"{cell}.spice", stack, arguments.out,
                            reduce=arguments.reduce)
        except (ExtractError, kit.KitError) as error:
            print(f"error: {gds}: {error}")
            status = 1
            continue
        print(f"{gds}: {spice}")
    return status


if __name__ == "__main__":
    sys.exit(main())
