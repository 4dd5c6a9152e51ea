"""Path resistance check: every path of the intent through the extracted network, matched within its group.

The intent's path_misses, where it has them, each excuse one group known to spread over the limit:
{"group": NAME, "spread": FRACTION, "reason": TEXT}. Such a group is printed as a listed miss while its
spread is at most the listed one and fails once it grows past it; a listed miss whose group keeps the
limit, or that names no group, fails too, so that the list is kept true.
"""

import argparse
import functools
import json
import math
import sys
from pathlib import Path

import numpy as np

from bout.checks import CheckError, check_files, read_layout, read_record, require_object

TERMINALS = {
    "npn13G2": ("C", "B", "E"),
    "rppd": ("1", "2"),
    "rsil": ("1", "2"),
    # a capacitor opens a path: its plates are ends, never a way through
    "cap_cmim": ("1", "2"),
}
# models with no substrate terminal
NO_SUBSTRATE = ("cap_cmim",)
RESISTORS = ("rppd", "rsil")
SUBSTRATE = "bn"
NETWORK_KEYS = ("cell", "ports", "nodes", "wires", "devices", "capacitors")

# largest spread of the total resistance within one group, as a fraction of the least
SPREAD_LIMIT = 0.01
# a spread of exactly 1 % in decimal comes out a few ulp over 0.01 in binary floating point
SPREAD_SLACK = 1e-9


# network file

def network_path(gds, network_dir=None):
    gds = Path(gds)
    folder = Path(network_dir) if network_dir is not None else gds.parent.parent / "extract"
    return folder / f"{gds.stem}.json"


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"network missing: {path}")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"network unreadable: {path}: {error}") from error
    try:
        return check_network(raw)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from error


def _text(value, what):
    if not isinstance(value, str) or not value:
        raise CheckError(f"{what} is not a name: {value!r}")
    return value


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _named_list(network, key):
    entries = network[key]
    if not isinstance(entries, list):
        raise CheckError(f"{key} is not a list")
    seen = set()
    for index, entry in enumerate(entries):
        name = _text(require_object(entry, ("name",), f"{key}[{index}]")["name"], f"name of {key}[{index}]")
        if name in seen:
            raise CheckError(f"{key} holds {name} twice")
        seen.add(name)
    return entries


def check_network(raw):
    """The network as read from JSON, refused unless every entry has the shape the extractor writes."""
    network = require_object(raw, NETWORK_KEYS, "the network")
    _text(network["cell"], "cell")

    nodes = network["nodes"]
    if not isinstance(nodes, dict) or not nodes:
        raise CheckError("nodes is not an object of nodes")
    for name, node in nodes.items():
        require_object(node, ("net", "xy"), f"node {name}")
        net = _text(node["net"], f"net of node {name}")
        if name != net and not name.startswith(f"{net}__"):
            raise CheckError(f"node {name} is neither its net {net} nor {net}__SUFFIX")
        place = node["xy"]
        if not isinstance(place, list) or len(place) != 2:
            raise CheckError(f"xy of node {name} is not a point [x, y]: {place!r}")
        for value in place:
            _number(value, f"xy of node {name}")

    def node(value, what):
        if _text(value, what) not in nodes:
            raise CheckError(f"{what} is {value}, which is not a node")
        return value

    ports = network["ports"]
    if not isinstance(ports, list):
        raise CheckError("ports is not a list")
    for port in ports:
        node(port, "a port")

    for wire in _named_list(network, "wires"):
        what = f"wire {wire['name']}"
        require_object(wire, ("a", "b", "ohm"), what)
        node(wire["a"], f"{what} end a")
        node(wire["b"], f"{what} end b")
        if _number(wire["ohm"], f"ohm of {what}") < 0:
            raise CheckError(f"{what} has a negative resistance: {wire['ohm']}")

    for device in _named_list(network, "devices"):
        what = f"device {device['name']}"
        require_object(device, ("model", "terminals"), what)
        model = device["model"]
        if model not in TERMINALS:
            raise CheckError(f"{what} has model {model!r}, not one of {', '.join(TERMINALS)}")
        terminals = device["terminals"]
        expected = set(TERMINALS[model]) | (set() if model in NO_SUBSTRATE else {SUBSTRATE})
        if not isinstance(terminals, dict) or set(terminals) != expected:
            names = sorted(terminals) if isinstance(terminals, dict) else terminals
            raise CheckError(f"{what} ({model}) has terminals {names}, not {sorted(expected)}")
        for terminal, value in terminals.items():
            node(value, f"terminal {terminal} of {what}")
        if model in RESISTORS:
            if "ohm" not in device:
                raise CheckError(f"{what} ({model}) has no ohm")
            if _number(device["ohm"], f"ohm of {what}") <= 0:
                raise CheckError(f"{what} ({model}) has no positive resistance: {device['ohm']}")

    for capacitor in _named_list(network, "capacitors"):
        what = f"capacitor {capacitor['name']}"
        require_object(capacitor, ("a", "b", "farad"), what)
        node(capacitor["a"], f"{what} end a")
        node(capacitor["b"], f"{what} end b")
        if _number(capacitor["farad"], f"farad of {what}") < 0:
            raise CheckError(f"{what} has a negative capacitance: {capacitor['farad']}")
    return network


# paths of the intent

def read_paths(intent):
    if not isinstance(intent, dict):
        raise CheckError("the intent is not an object")
    paths = intent.get("paths")
    if paths is None:
        raise CheckError("the intent names no paths")
    return check_paths(paths)


def check_paths(paths):
    if not isinstance(paths, list):
        raise CheckError("paths of the intent is not a list")
    if not paths:
        raise CheckError("the intent has an empty list of paths")
    seen = set()
    for index, path in enumerate(paths):
        require_object(path, ("name", "from", "to", "group"), f"path {index}")
        for key in ("name", "from", "to", "group"):
            _text(path[key], f"{key} of path {index}")
        if path["name"] in seen:
            raise CheckError(f"the intent names path {path['name']} twice")
        seen.add(path["name"])
    return paths


def end_node(network, end, path):
    """The node that an end names: a node, or DEVICE.TERMINAL for that terminal's node."""
    if "." not in end:
        if end not in network["nodes"]:
            raise CheckError(f"path {path}: {end} is not a node of the network")
        return end
    device_name, terminal = end.split(".", 1)
    device = next((item for item in network["devices"] if item["name"] == device_name), None)
    if device is None:
        raise CheckError(f"path {path}: {end} names device {device_name}, which the network lacks")
    if terminal not in device["terminals"]:
        raise CheckError(f"path {path}: {end} names terminal {terminal}, which {device_name} "
                         f"({device['model']}) lacks")
    return device["terminals"][terminal]


# nodal analysis

class Resistors:
    """Resistors between nodes, with zero-ohm ones merged into a single node before the solve."""

    def __init__(self, branches):
        self.parent = {}
        kept = []
        for a, b, ohm in branches:
            if ohm == 0:
                self._join(a, b)
            else:
                kept.append((a, b, ohm))
        self.branches = []
        for a, b, ohm in kept:
            a, b = self.root(a), self.root(b)
            # a resistor with both ends on one node carries no current
            if a != b:
                self.branches.append((a, b, 1.0 / ohm))
        self.neighbours = {}
        for a, b, _ in self.branches:
            self.neighbours.setdefault(a, set()).add(b)
            self.neighbours.setdefault(b, set()).add(a)

    def root(self, node):
        top = node
        while top in self.parent:
            top = self.parent[top]
        while node != top:
            self.parent[node], node = top, self.parent[node]
        return top

    def _join(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[a] = b

    def between(self, start, end):
        """Effective resistance from start to end in ohm; math.inf where nothing joins them."""
        start, end = self.root(start), self.root(end)
        if start == end:
            return 0.0

        # the part that start reaches
        reached, frontier = {start}, [start]
        while frontier:
            for other in self.neighbours.get(frontier.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        if end not in reached:
            return math.inf

        # reduced laplacian with end grounded and 1 A into start
        index = {node: number for number, node in enumerate(sorted(reached - {end}))}
        matrix = np.zeros((len(index), len(index)))
        for a, b, conductance in self.branches:
            if a not in reached:
                continue
            for near, far in ((a, b), (b, a)):
                if near in index:
                    matrix[index[near], index[near]] += conductance
                    if far in index:
                        matrix[index[near], index[far]] -= conductance
        current = np.zeros(len(index))
        current[index[start]] = 1.0
        return float(np.linalg.solve(matrix, current)[index[start]])


def network_resistors(network, shorted_wires=False):
    branches = [(wire["a"], wire["b"], 0.0 if shorted_wires else float(wire["ohm"]))
                for wire in network["wires"]]
    branches += [(device["terminals"]["1"], device["terminals"]["2"], float(device["ohm"]))
                 for device in network["devices"] if device["model"] in RESISTORS]
    return Resistors(branches)


def measure_paths(network, paths):
    """Total, device and wiring resistance of every path, in the order of the intent."""
    total, devices = network_resistors(network), network_resistors(network, shorted_wires=True)
    results = []
    for path in paths:
        start = end_node(network, path["from"], path["name"])
        end = end_node(network, path["to"], path["name"])
        value = total.between(start, end)
        if math.isinf(value):
            raise CheckError(f"path {path['name']}: no connection from {path['from']} ({start}) to "
                             f"{path['to']} ({end}) through the wires and resistors")
        alone = devices.between(start, end)
        results.append({**path, "total": value, "devices": alone, "wiring": value - alone})
    return results


def group_spreads(results):
    """Per group in order of first mention: its paths, the largest and least by total, and the spread."""
    groups = {}
    for result in results:
        groups.setdefault(result["group"], []).append(result)
    spreads = {}
    for group, members in groups.items():
        largest = max(members, key=lambda item: item["total"])
        least = min(members, key=lambda item: item["total"])
        if least["total"] > 0:
            spread = (largest["total"] - least["total"]) / least["total"]
        else:
            spread = 0.0 if largest["total"] == 0 else math.inf
        spreads[group] = {"paths": members, "largest": largest, "least": least, "spread": spread}
    return spreads


def check_misses(misses, paths):
    if not isinstance(misses, list):
        raise CheckError("path_misses of the intent is not a list")
    groups = {path["group"] for path in paths}
    listed = {}
    for index, miss in enumerate(misses):
        what = f"path_misses[{index}]"
        require_object(miss, ("group", "spread", "reason"), what)
        group = _text(miss["group"], f"group of {what}")
        if group not in groups:
            raise CheckError(f"{what} names group {group}, which no path of the intent is in")
        if group in listed:
            raise CheckError(f"{what} lists group {group} a second time")
        if _number(miss["spread"], f"spread of {what}") <= SPREAD_LIMIT:
            raise CheckError(f"{what} lists a spread of {miss['spread']}, which the limit allows")
        _text(miss["reason"], f"reason of {what}")
        listed[group] = miss
    return listed


def path_report(network, paths, misses=None):
    """Report lines and finding lines for the paths (intent entries) through network (the JSON as read)."""
    network = check_network(network)
    cell = network["cell"]
    listed = check_misses([] if misses is None else misses, check_paths(paths))
    results = measure_paths(network, paths)
    lines, findings = [], []
    for result in results:
        if result["devices"] > 0:
            share = f"wiring {result['wiring'] / result['devices'] * 100:.3f} % of the devices"
        else:
            share = "no device, wiring only"
        lines.append(f"{cell}: path {result['name']} {result['from']} to {result['to']}: total "
                     f"{result['total']:.4f} ohm, devices {result['devices']:.4f} ohm, wiring "
                     f"{result['wiring']:.4f} ohm, {share}")
    spreads = group_spreads(results)
    for group, entry in spreads.items():
        members = entry["paths"]
        if len(members) == 1:
            lines.append(f"{cell}: group {group}: one path ({members[0]['name']}), nothing to match")
            continue
        largest, least, spread = entry["largest"], entry["least"], entry["spread"]
        lines.append(f"{cell}: group {group}: {len(members)} paths, spread {spread * 100:.3f} % "
                     f"(limit {SPREAD_LIMIT * 100:g} %)")
        over = (f"{cell}: group {group} spreads {spread * 100:.3f} %, over {SPREAD_LIMIT * 100:g} %: "
                f"{largest['name']} {largest['total']:.4f} ohm against {least['name']} {least['total']:.4f} ohm")
        miss = listed.get(group)
        if spread <= SPREAD_LIMIT + SPREAD_SLACK:
            if miss is not None:
                findings.append(f"{cell}: group {group} is listed as a miss of {miss['spread'] * 100:.3f} % but "
                                f"spreads {spread * 100:.3f} %, within the limit: take it off the list")
        elif miss is None:
            findings.append(over)
        elif spread <= miss["spread"] * (1 + SPREAD_SLACK) + SPREAD_SLACK:
            lines.append(f"{cell}: listed miss: {over[len(cell) + 2:]}; {miss['reason']}")
        else:
            findings.append(f"{over}, more than the listed miss's {miss['spread'] * 100:.3f} %")
    for group in listed:
        if len(spreads[group]["paths"]) == 1:
            findings.append(f"{cell}: group {group} is listed as a miss but has one path")
    return lines, findings


# the check

def findings(gds, network_dir=None, echo=print):
    """Echo one line per path and group; return one line per group whose paths spread over the limit."""
    _, top = read_layout(gds)
    record = read_record(gds)
    network = read_network(network_path(gds, network_dir))
    if network["cell"] != top.name:
        raise CheckError(f"{gds}: the network is of cell {network['cell']}, the layout of {top.name}")
    try:
        intent = record["intent"]
        lines, found = path_report(network, read_paths(intent), intent.get("path_misses", []))
    except CheckError as error:
        raise CheckError(f"{gds}: {error}") from error
    for line in lines:
        echo(line)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--network-dir", help="folder of the extracted CELL.json files "
                                              "(default: build/extract beside the GDS folder)")
    arguments = parser.parse_args(argv)
    return check_files(functools.partial(findings, network_dir=arguments.network_dir), arguments.gds)


if __name__ == "__main__":
    sys.exit(main())
