"""Wire resistance and capacitance of one net, read from the extracted netlist that signoff simulates.

Run by signoff as a command bench with SIGNOFF_NETLIST set; prints its figures as name = value.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bout.checks import CheckError  # noqa: E402
from bout.checks.paths import Resistors  # noqa: E402
from bout.extract.rc import TERMINALS  # noqa: E402

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(RuntimeError):
    pass


def number(text):
    """A SPICE value with an optional scale suffix."""
    lower = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * UNITS[suffix]
    return float(lower)


def net_of(node):
    return node.split("__", 1)[0]


def read_netlist(path):
    """Wiring resistors, wiring capacitors and device terminals of the first subckt of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    resistors, capacitors, terminals, inside = [], [], {}, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or resistors or terminals:
                break
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends before .subckt")
            inside = False
            break
        elif not inside:
            continue
        elif keyword.startswith("rw") or keyword.startswith("cw"):
            if len(words) != 4:
                raise NetlistError(f"{path}: unread line {line!r}")
            try:
                value = number(words[3])
            except ValueError as error:
                raise NetlistError(f"{path}: unread value in {line!r}") from error
            (resistors if keyword.startswith("rw") else capacitors).append((words[1], words[2], value))
        elif keyword.startswith("x"):
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None:
                raise NetlistError(f"{path}: device of no known model in {line!r}")
            nodes = words[1:words.index(model)]
            terminals.update({(words[0][1:], name): node for name, node in zip(TERMINALS[model], nodes)})
        else:
            raise NetlistError(f"{path}: unread line {line!r}")
    if inside:
        raise NetlistError(f"{path}: .subckt without .ends")
    if not terminals:
        raise NetlistError(f"{path}: no subckt with devices")
    return resistors, capacitors, terminals


def resistance(resistors, terminals, net, end):
    """Wiring resistance from the port node of net to a device terminal (DEVICE.TERMINAL)."""
    device, _, terminal = end.partition(".")
    node = terminals.get((device, terminal))
    if node is None:
        raise NetlistError(f"no terminal {end} in the netlist")
    if net_of(node) != net:
        raise NetlistError(f"{end} lies on net {net_of(node)}, not on {net}")
    value = Resistors(resistors).between(net, node)
    if value == float("inf"):
        raise NetlistError(f"nothing joins {net} to {end}")
    return value


def capacitance(capacitors, net, other=None):
    """Wiring capacitance from every node of net to every node of other, or to every other net."""
    # a misspelt or repeated net would otherwise read as 0 fF
    if other == net:
        raise NetlistError(f"the capacitance of net {net} to itself")
    if other is not None and not any(other in (net_of(a), net_of(b)) for a, b, _ in capacitors):
        raise NetlistError(f"no capacitor on net {other}")
    total, found = 0.0, False
    for a, b, farad in capacitors:
        nets = (net_of(a), net_of(b))
        if net not in nets:
            continue
        found = True
        far = nets[1] if nets[0] == net else nets[0]
        if far != net and (other is None or far == other):
            total += farad
    if not found:
        raise NetlistError(f"no capacitor on net {net}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--net", required=True)
    parser.add_argument("--to", help="DEVICE.TERMINAL for the resistance from the net's port")
    parser.add_argument("--other", help="the net of the capacitance (default: every other net)")
    parser.add_argument("--length", type=float, help="um, to print the capacitance per um as well")
    parser.add_argument("--name", required=True, help="suffix of the printed figures")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("error: no netlist (SIGNOFF_NETLIST is not set)")
        return 1
    try:
        resistors, capacitors, terminals = read_netlist(arguments.netlist)
        if arguments.to:
            print(f"r_{arguments.name}_ohm = {resistance(resistors, terminals, arguments.net, arguments.to):.6g}")
        farad = capacitance(capacitors, arguments.net, arguments.other)
    except (NetlistError, CheckError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print(f"c_{arguments.name}_ff = {farad * 1e15:.6g}")
    if arguments.length:
        print(f"c_{arguments.name}_ff_per_um = {farad * 1e15 / arguments.length:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
