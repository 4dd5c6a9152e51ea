"""Parasitic symmetry check: the wiring capacitance of a block's differential pairs in its extracted netlist.

The pairs and limits come from intent.parasitic_symmetry of the record that the drawing script writes
beside the GDS. Four rules are judged on the Cw lines of the netlist, with parallel lines summed and net
names matched in any case:

- total: a pair's P and N nets carry the same wiring capacitance, to ground and to every other net.
- coupling_same: between any two pairs, C(P1, P2) agrees with C(N1, N2).
- coupling_crossed: between any two pairs, C(P1, N2) agrees with C(N1, P2).
- differential: for each pair of pairs in differential.between, D = C(P1, P2) + C(N1, N2) - C(P1, N2) -
  C(N1, P2) lies within limit_f of zero. Balanced couplings move only the common mode; D is the part
  that reaches the differential signal.

Two figures agree when they differ by no more than the rule's relative limit of the larger or its
absolute_f, whichever is larger.

Each entry of misses excuses one finding that is known and accepted:

    {"rule": "total", "pairs": ["e_a"], "figure_f": 14.3e-15, "reason": "why it is accepted"}

pairs names one pair for total and two for the other rules, in either order. figure_f is the judged
figure in farads: the difference for total and the couplings, |D| for differential. A finding of that
rule and those pairs is printed as a listed miss while its figure is at most figure_f, and fails once it
grows past it. A listed miss that no finding matches fails too, so that the list is kept true.
"""

import argparse
import functools
import itertools
import json
import math
import sys
from pathlib import Path

from bout.checks import CheckError, check_files, require_object

RULES = ("total", "coupling_same", "coupling_crossed", "differential")
SECTION_KEYS = ("pairs", "total", "coupling", "differential", "misses")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
FEMTO = 1e15

# a difference at its limit in decimal can come out a few ulp over it in binary floating point
SLACK = 1e-9


# netlist

def spice_number(text):
    lower = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * UNITS[suffix]
    return float(lower)


def read_netlist(path):
    """The subckt name and the (name, net, net, farad) of every C line; nets in lower case."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"netlist unreadable: {path}: {error}") from error

    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([number, line])

    cells, capacitors = [], []
    for number, line in cards:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            cells.append(words[1])
        elif keyword.startswith("c"):
            farad = None
            if len(words) == 4:
                try:
                    farad = spice_number(words[3])
                except ValueError:
                    pass
            if farad is None or not math.isfinite(farad) or farad < 0:
                raise CheckError(f"{path}:{number}: not a capacitor (name, two nets, one value): {line!r}")
            capacitors.append((words[0], words[1].lower(), words[2].lower(), farad))
    if len(cells) != 1:
        raise CheckError(f"{path}: expected one .subckt, found {len(cells)}")
    return cells[0], capacitors


def wiring(capacitors):
    """Total wiring capacitance of each net, and the summed Cw lines between each two nets."""
    totals, couplings = {}, {}
    for name, first, second, farad in capacitors:
        # both ends on one net, so it never charges
        if not name.lower().startswith("cw") or first == second:
            continue
        totals[first] = totals.get(first, 0.0) + farad
        totals[second] = totals.get(second, 0.0) + farad
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + farad
    if not couplings:
        raise CheckError("no wiring capacitor (Cw line) in the netlist")
    return totals, couplings


# intent

def _limit(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CheckError(f"{what} is not a number of zero or more: {value!r}")
    return float(value)


def _pair_names(value, pairs, count, what):
    if (not isinstance(value, list) or len(value) != count or len(set(map(str, value))) != count
            or not all(isinstance(name, str) and name in pairs for name in value)):
        raise CheckError(f"{what} is not {count} distinct pair name(s) of {', '.join(pairs)}: {value!r}")
    return value


def check_section(section):
    section = require_object(section, SECTION_KEYS, "parasitic_symmetry")

    pairs = section["pairs"]
    if not isinstance(pairs, dict) or not pairs:
        raise CheckError("pairs is not an object of pairs")
    seen = {}
    for name, nets in pairs.items():
        if not (isinstance(nets, list) and len(nets) == 2 and all(isinstance(net, str) and net for net in nets)):
            raise CheckError(f"pair {name} is not two nets [P, N]: {nets!r}")
        for net in nets:
            if net.lower() in seen:
                raise CheckError(f"net {net} is in pair {seen[net.lower()]} and in pair {name}")
            seen[net.lower()] = name

    for key in ("total", "coupling"):
        limits = require_object(section[key], ("relative", "absolute_f"), key)
        for field in ("relative", "absolute_f"):
            _limit(limits[field], f"{key}.{field}")
    differential = require_object(section["differential"], ("limit_f", "between"), "differential")
    _limit(differential["limit_f"], "differential.limit_f")
    between = differential["between"]
    if not isinstance(between, list) or not between:
        raise CheckError("differential.between is not a list of pairs of pairs")
    for index, entry in enumerate(between):
        _pair_names(entry, pairs, 2, f"differential.between[{index}]")

    misses = section["misses"]
    if not isinstance(misses, list):
        raise CheckError("misses is not a list")
    for index, miss in enumerate(misses):
        what = f"misses[{index}]"
        require_object(miss, ("rule", "pairs", "figure_f", "reason"), what)
        if miss["rule"] not in RULES:
            raise CheckError(f"{what} has rule {miss['rule']!r}, not one of {', '.join(RULES)}")
        _pair_names(miss["pairs"], pairs, 1 if miss["rule"] == "total" else 2, f"pairs of {what}")
        _limit(miss["figure_f"], f"figure_f of {what}")
        if not isinstance(miss["reason"], str) or not miss["reason"].strip():
            raise CheckError(f"{what} gives no reason")
    return section


def read_intent(path):
    """The cell named by the record and its parasitic_symmetry section, checked."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"intent missing: {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"intent unreadable: {path}: {error}") from error
    try:
        record = require_object(record, ("cell", "intent"), "the record")
        intent = require_object(record["intent"], (), "the intent")
        if "parasitic_symmetry" not in intent:
            raise CheckError("the intent has no parasitic_symmetry")
        return record["cell"], check_section(intent["parasitic_symmetry"])
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from error


# rules

def _judged(rule, pairs, figure, allowed, **figures):
    return {"rule": rule, "pairs": pairs, "figure": figure, "allowed": allowed,
            "over": figure > allowed * (1 + SLACK), **figures}


def _agree(limits, first, second):
    return max(limits["relative"] * max(first, second), limits["absolute_f"])


def measure(capacitors, section):
    """Every judgement of the four rules, in the order of the intent."""
    totals, couplings = wiring(capacitors)
    pairs = {name: (positive.lower(), negative.lower()) for name, (positive, negative) in section["pairs"].items()}
    absent = [f"{net} of pair {name}" for name, nets in section["pairs"].items() for net in nets
              if net.lower() not in totals]
    if absent:
        raise CheckError(f"no wiring capacitor touches net {', '.join(absent)}")

    def coupling(first, second):
        return couplings.get(frozenset((first, second)), 0.0)

    results = []
    for name, (positive, negative) in pairs.items():
        p, n = totals[positive], totals[negative]
        results.append(_judged("total", (name,), abs(p - n), _agree(section["total"], p, n), p=p, n=n))

    for one, two in itertools.combinations(pairs, 2):
        (p1, n1), (p2, n2) = pairs[one], pairs[two]
        for rule, first, second in (("coupling_same", coupling(p1, p2), coupling(n1, n2)),
                                    ("coupling_crossed", coupling(p1, n2), coupling(n1, p2))):
            results.append(_judged(rule, (one, two), abs(first - second),
                                   _agree(section["coupling"], first, second), first=first, second=second))

    for one, two in section["differential"]["between"]:
        (p1, n1), (p2, n2) = pairs[one], pairs[two]
        terms = {"pp": coupling(p1, p2), "nn": coupling(n1, n2), "pn": coupling(p1, n2), "np": coupling(n1, p2)}
        signed = terms["pp"] + terms["nn"] - terms["pn"] - terms["np"]
        results.append(_judged("differential", (one, two), abs(signed), section["differential"]["limit_f"],
                               signed=signed, **terms))
    return results


def _excuse(result, misses):
    """The listed miss of the result's rule and pairs, or None."""
    for miss in misses:
        if miss["rule"] == result["rule"] and set(miss["pairs"]) == set(result["pairs"]):
            return miss
    return None


# report

def _ff(farad):
    return f"{farad * FEMTO:.2f}"


def _signed_ff(farad):
    return f"{farad * FEMTO:+.2f}"


def describe(result, nets):
    rule, pairs = result["rule"], result["pairs"]
    if rule == "total":
        positive, negative = nets[pairs[0]]
        return (f"total of {pairs[0]}: {positive} {_ff(result['p'])} fF against {negative} {_ff(result['n'])} fF, "
                f"{_ff(result['figure'])} fF apart, {_ff(result['allowed'])} fF allowed")
    (p1, n1), (p2, n2) = nets[pairs[0]], nets[pairs[1]]
    if rule == "differential":
        return (f"differential coupling of {pairs[0]} and {pairs[1]}: {_signed_ff(result['signed'])} fF "
                f"(PP {_ff(result['pp'])}, NN {_ff(result['nn'])}, PN {_ff(result['pn'])}, NP {_ff(result['np'])}), "
                f"{_ff(result['allowed'])} fF allowed")
    sense, first, second = (("same-sense", f"{p1}-{p2}", f"{n1}-{n2}") if rule == "coupling_same"
                            else ("crossed", f"{p1}-{n2}", f"{n1}-{p2}"))
    return (f"{sense} coupling of {pairs[0]} and {pairs[1]}: {first} {_ff(result['first'])} fF against {second} "
            f"{_ff(result['second'])} fF, {_ff(result['figure'])} fF apart, {_ff(result['allowed'])} fF allowed")


def _state(result, misses):
    if not result["over"]:
        return "ok"
    miss = _excuse(result, misses)
    return "listed miss" if miss and result["figure"] <= miss["figure_f"] * (1 + SLACK) else "over"


def symmetry_report(cell, capacitors, section):
    """Report lines (the tables and the listed misses) and finding lines."""
    results = measure(capacitors, section)
    nets = section["pairs"]
    misses = section["misses"]
    lines, found = [], []

    # tables
    lines.append(f"{cell}: wiring capacitance of each pair, fF (within {section['total']['relative'] * 100:g} % "
                 f"of the larger or {_ff(section['total']['absolute_f'])} fF)")
    lines.append(f"  {'pair':<8} {'P net':<6} {'N net':<6} {'P':>8} {'N':>8} {'apart':>7} {'allowed':>8}")
    for result in results:
        if result["rule"] == "total":
            name = result["pairs"][0]
            lines.append(f"  {name:<8} {nets[name][0]:<6} {nets[name][1]:<6} {_ff(result['p']):>8} "
                         f"{_ff(result['n']):>8} {_ff(result['figure']):>7} {_ff(result['allowed']):>8}  "
                         f"{_state(result, misses)}")
    lines.append(f"{cell}: differential coupling, fF: D = PP + NN - PN - NP (within "
                 f"{_ff(section['differential']['limit_f'])} fF)")
    lines.append(f"  {'pairs':<12} {'PP':>7} {'NN':>7} {'PN':>7} {'NP':>7} {'D':>7}")
    for result in results:
        if result["rule"] == "differential":
            lines.append(f"  {' '.join(result['pairs']):<12} {_ff(result['pp']):>7} {_ff(result['nn']):>7} "
                         f"{_ff(result['pn']):>7} {_ff(result['np']):>7} {_signed_ff(result['signed']):>7}  "
                         f"{_state(result, misses)}")
    couplings = [result for result in results if result["rule"].startswith("coupling")]
    lines.append(f"{cell}: {len(couplings)} couplings compared (within {section['coupling']['relative'] * 100:g} % "
                 f"of the larger or {_ff(section['coupling']['absolute_f'])} fF), "
                 f"{sum(result['over'] for result in couplings)} apart by more")

    # findings and listed misses
    used = set()
    for result in results:
        if not result["over"]:
            continue
        miss = _excuse(result, misses)
        if miss is not None:
            used.add(id(miss))
        if _state(result, misses) == "listed miss":
            lines.append(f"{cell}: listed miss: {describe(result, nets)}; {miss['reason']}")
        elif miss is not None:
            found.append(f"{cell}: {describe(result, nets)}, more than the listed miss's "
                         f"{_ff(miss['figure_f'])} fF")
        else:
            found.append(f"{cell}: {describe(result, nets)}")
    for miss in misses:
        if id(miss) not in used:
            found.append(f"{cell}: listed miss {miss['rule']} of {' and '.join(miss['pairs'])} matches no "
                         f"finding; take it off the list")
    return lines, found


# the check

def findings(netlist, intent, echo=print):
    """Echo the tables and listed misses; return one line per finding that fails."""
    cell, capacitors = read_netlist(netlist)
    intended_cell, section = read_intent(intent)
    if cell.lower() != str(intended_cell).lower():
        raise CheckError(f"{netlist}: the netlist is of cell {cell}, the intent {intent} of {intended_cell}")
    try:
        lines, found = symmetry_report(cell, capacitors, section)
    except CheckError as error:
        raise CheckError(f"{netlist}: {error}") from error
    for line in lines:
        echo(line)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", help="the extracted netlist, as signoff extract writes it")
    parser.add_argument("intent", help="the record that the drawing script writes beside the GDS")
    arguments = parser.parse_args(argv)
    return check_files(functools.partial(findings, intent=arguments.intent), [arguments.netlist])


if __name__ == "__main__":
    sys.exit(main())
