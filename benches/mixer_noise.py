"""DSB noise figure of ff_mixer at 2.4 GHz from a transient with gaussian noise sources.

ngspice 45 has no device noise in a transient, so the bench writes an instrumented copy of the
netlist in $SIGNOFF_DIR with a noise source for every resistor and junction current, runs the
bench circuit of benches/mixer_tone.sp and prints the figures as name = value.
"""

import ast
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bout import kit, spice  # noqa: E402
from bout.measure import MeasureError, coherent_spectrum, read_wrdata  # noqa: E402
from bout.measure.noise import (  # noqa: E402
    KELVIN,
    T0_K,
    band_density,
    nf_dsb_db,
    shot_density,
    source_amplitude,
    source_output_density,
    spread_db,
    thermal_current_density,
    thermal_voltage_density,
)

CELL = "ff_mixer"
PORTS = "vcc 0 rfp rfn lop lon ifp ifn iref"
STEP_S = 20e-12
LO_HZ = 2.3e9
USB_HZ = 2.405e9
LSB_HZ = 2.205e9
IF_USB_HZ = USB_HZ - LO_HZ
IF_LSB_HZ = LO_HZ - LSB_HZ
BAND_HZ = (50e6, 150e6)
# third-order products of the two IF tones, kept out of the band average
PRODUCTS_HZ = (2 * IF_USB_HZ - IF_LSB_HZ, 2 * IF_LSB_HZ - IF_USB_HZ)
# open-circuit peak of each tone across the 100 ohm differential source (-49 dBm available)
TONE_V = 2e-3
SOURCE_OHM = 100.0
SETTLE_S = 220e-9
WINDOW_S = 800e-9
# the sources start this long before a window opens, and post no breakpoints before
LEAD_S = 20e-9
# the modulation of a shot source keeps a floor under its current, so that sqrt() stays smooth at zero
CURRENT_FLOOR_A = 1e-12
SEED = 11
NF_OK_DB = 18.0
RECORD = "noise.txt"

GROUP_ORDER = ("source", "loads", "quad_a", "quad_b", "tails", "r_e", "lo_bias", "other")
GROUPS = (
    (re.compile(r"^xqa", re.I), "quad_a"),
    (re.compile(r"^xqb", re.I), "quad_b"),
    (re.compile(r"^x(t|qr)", re.I), "tails"),
    (re.compile(r"^xr[ab]", re.I), "r_e"),
    (re.compile(r"^x(rl|rf|qv|rv)", re.I), "lo_bias"),
)
MODELS = {"npn13g2": 4, "rppd": 3, "cap_cmim": 2}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NoiseBenchError(RuntimeError):
    pass


# netlist

def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise NoiseBenchError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_cell(path, cell=CELL):
    """Ports and elements of one subckt, each element a dict of name, kind, nodes, model and value.

    Kinds are npn13g2, rppd, cap_cmim, r and c; any other line fails, so that no noise goes missing.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseBenchError(f"netlist missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NoiseBenchError(f"{path}: continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NoiseBenchError(f"{path}: nested .subckt in {cell}")
            if len(words) > 1 and words[1].lower() == cell.lower():
                if ports is not None:
                    raise NoiseBenchError(f"{path}: {cell} defined twice")
                ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(read_element(path, words))
    if ports is None:
        raise NoiseBenchError(f"{path}: no .subckt {cell}")
    if inside:
        raise NoiseBenchError(f"{path}: .subckt {cell} has no .ends")
    if not elements:
        raise NoiseBenchError(f"{path}: {cell} holds no element")
    names = [element["name"].lower() for element in elements]
    if len(set(names)) != len(names):
        raise NoiseBenchError(f"{path}: repeated instance name in {cell}")
    return ports, elements


def read_element(path, words):
    name, kind = words[0], words[0][0].lower()
    if kind == "x":
        parameters = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            elif parameters:
                raise NoiseBenchError(f"{path}: unread word {word!r} in {name}")
            else:
                plain.append(word)
        if not plain or plain[-1].lower() not in MODELS:
            raise NoiseBenchError(f"{path}: {name} is of no device the noise bench knows")
        model = plain[-1].lower()
        nodes = plain[:-1]
        if len(nodes) != MODELS[model]:
            raise NoiseBenchError(f"{path}: {name} has {len(nodes)} terminals, {model} has {MODELS[model]}")
        element = {"name": name, "kind": model, "nodes": nodes, "model": plain[-1], "parameters": parameters}
        required = {"npn13g2": ("nx",), "rppd": ("w", "l"), "cap_cmim": ("w", "l")}[model]
        missing = [key for key in required if key not in parameters]
        if missing:
            raise NoiseBenchError(f"{path}: {name} sets no {', '.join(missing)}")
        if model == "npn13g2":
            nx = parameters["nx"]
            try:
                element["nx"] = number(nx)
            except NoiseBenchError:
                raise NoiseBenchError(f"{path}: {name} has an unread Nx {nx!r}") from None
            if element["nx"] != round(element["nx"]) or not 1 <= element["nx"] <= 10:
                raise NoiseBenchError(f"{path}: {name} has Nx {nx}, the model holds 1 to 10")
            if set(parameters) - {"nx"}:
                raise NoiseBenchError(f"{path}: {name} has parameters besides Nx: {sorted(parameters)}")
        if model != "cap_cmim" and parameters.get("m", "1") not in ("1", "1.0"):
            raise NoiseBenchError(f"{path}: {name} has m={parameters['m']}, which the noise bench does not scale")
        return element
    if kind in "rc":
        if len(words) != 4:
            raise NoiseBenchError(f"{path}: unread element {' '.join(words)!r}")
        text = words[3].split("=", 1)[1] if words[3].lower().startswith(("r=", "c=")) else words[3]
        value = number(text)
        if not value > 0 or not math.isfinite(value):
            raise NoiseBenchError(f"{path}: {name} has the value {words[3]!r}")
        return {"name": name, "kind": kind, "nodes": words[1:3], "value": value}
    raise NoiseBenchError(f"{path}: element {name} is of no kind the noise bench knows")


def group_of(name):
    for pattern, group in GROUPS:
        if pattern.match(name):
            return group
    return "other"


# kit model

def _evaluate(text, names):
    """A model expression of numbers, names, + - * / and **."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise NoiseBenchError(f"model expression {text!r} names {node.id}")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        operations = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                      ast.Div: float.__truediv__, ast.Pow: float.__pow__}
        if isinstance(node, ast.BinOp) and type(node.op) in operations:
            return operations[type(node.op)](walk(node.left), walk(node.right))
        raise NoiseBenchError(f"model expression {text!r} is not plain arithmetic")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise NoiseBenchError(f"model expression {text!r} does not parse") from None
    return walk(tree)


def models_dir():
    return kit.kit_dir() / "libs.tech" / "ngspice" / "models"


def corner_factors(section, path=None):
    """The vbic_* factors of one section of the kit's cornerHBT.lib."""
    path = Path(path or models_dir() / "cornerHBT.lib")
    if not path.is_file():
        raise NoiseBenchError(f"kit file missing: {path}")
    factors, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            inside = words[1].lower() == section.lower()
        elif words and words[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(r"^\.param\s+(vbic_\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
            if match:
                factors[match.group(1).lower()] = number(match.group(2))
    for name in ("vbic_rbx", "vbic_re"):
        if name not in factors:
            raise NoiseBenchError(f"{path}: section {section} sets no {name}")
    return factors


def hbt_resistances(nx, temperature_k, factors, path=None):
    """rbx, rbi and re of npn13G2 at Nx and temperature, from the kit's VBIC model card."""
    path = Path(path or models_dir() / "sg13g2_hbt_mod.lib")
    if not path.is_file():
        raise NoiseBenchError(f"kit file missing: {path}")
    card, inside, model = {}, False, False
    for line in path.read_text(encoding="latin-1").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "npn13g2"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == ".model":
            model = words[1].lower() == "npn13g2_nx_vbic"
        elif inside and model and words[0] == "+":
            match = re.match(r"^\+\s*(\w+)\s*=\s*'?([^']+?)'?\s*$", line)
            if not match:
                raise NoiseBenchError(f"{path}: unread model line {line!r}")
            card[match.group(1).lower()] = match.group(2)
        elif inside and model:
            model = False
    names = {"nx": float(nx), **factors}
    values = {}
    for name in ("rbx", "rbi", "re", "xrb", "xre", "tnom"):
        if name not in card:
            raise NoiseBenchError(f"{path}: npn13G2 sets no {name}")
        values[name] = _evaluate(card[name], names)
    ratio = temperature_k / (values["tnom"] + KELVIN)
    return {"rbx": values["rbx"] * ratio ** values["xrb"], "rbi": values["rbi"] * ratio ** values["xrb"],
            "re": values["re"] * ratio ** values["xre"]}


# instrumented netlist

class Sources:
    """Gaussian unit sources and the elements that they drive, with the group of each.

    Every source starts at start_s. A group outside active gets no source, so that its elements
    are noiseless; active None covers every group.
    """

    def __init__(self, start_s, active=None, step_s=STEP_S):
        self.step = step_s
        self.start = start_s
        self.active = None if active is None else set(active)
        self.lines = []
        self.groups = set()
        self.count = 0

    def covers(self, group):
        return self.active is None or group in self.active

    def unit(self, group):
        """A new unit source of rms 1 per step, as an expression."""
        if not self.covers(group):
            raise NoiseBenchError(f"the group {group} has no sources in this run")
        self.count += 1
        self.groups.add(group)
        node = f"nz_u{self.count}"
        self.lines.append(f"VNZU{self.count} {node} 0 dc 0 trrandom(2 {self.step:g} {self.start:.6e} 1 0)")
        return f"v({node})"

    def scale(self, density):
        return f"{source_amplitude(density, self.step):.6e}"

    def thermal(self, name, node_a, node_b, resistance, temperature_k, group):
        """A resistor's noise as a current in parallel."""
        if node_a == node_b or not self.covers(group):
            return
        density = thermal_current_density(resistance, temperature_k)
        self.lines.append(f"BNZ{name} {node_a} {node_b} I={{{self.scale(density)}*{self.unit(group)}}}")


def instrument_npn(sources, element, point, resistances, temperature_k, group):
    """npn13G2 with collector and base shot noise after the collector current, and rb and re noise.

    The shot sources sit between the terminals, so the drop that the internal sources make across
    rb and re is added to the series sources: -rb i_b at the base and re (i_c + i_b) at the emitter.
    """
    name = element["name"]
    collector, base, emitter, bulk = element["nodes"]
    inner = [f"nz_c_{name}", f"nz_b_{name}", f"nz_e_{name}"]
    beta = point["ic"] / point["ib"]
    if not beta > 0 or point["gx"] <= 0:
        raise NoiseBenchError(f"{name}: operating point ic {point['ic']:g} A, ib {point['ib']:g} A, "
                              f"gx {point['gx']:g} S does not hold a forward device")
    rb = resistances["rbx"] + 1.0 / point["gx"]
    re_ohm = resistances["re"]
    current = f"(abs(i(VNZC{name}))+{CURRENT_FLOOR_A:g})"
    shot_unit = math.sqrt(shot_density(1.0) / (2.0 * sources.step))
    collector_noise = f"sqrt({shot_unit ** 2:.6e}*{current})*{sources.unit(group)}"
    base_noise = f"sqrt({shot_unit ** 2 / beta:.6e}*{current})*{sources.unit(group)}"
    rb_noise = f"{sources.scale(thermal_voltage_density(rb, temperature_k))}*{sources.unit(group)}"
    re_noise = f"{sources.scale(thermal_voltage_density(re_ohm, temperature_k))}*{sources.unit(group)}"
    return [
        f"VNZC{name} {collector} {inner[0]} 0",
        f"BNZB{name} {inner[1]} {base} V={{{rb_noise}-{rb:.6g}*{base_noise}}}",
        f"BNZE{name} {inner[2]} {emitter} V={{{re_noise}+{re_ohm:.6g}*({collector_noise}+{base_noise})}}",
        f"{name} {inner[0]} {inner[1]} {inner[2]} {bulk} {element['model']} Nx={element['nx']:g}",
        f"BNZIC{name} {collector} {emitter} I={{{collector_noise}}}",
        f"BNZIB{name} {base} {emitter} I={{{base_noise}}}",
    ]


def instrument(path, points, temperature_k, factors, sources, cell=CELL, grouping=group_of):
    """The instrumented subckt of cell, with its noise elements added to sources.

    points maps each npn13G2 instance (lower case) to its ic, ib and gx, and each rppd instance to
    its r_dc, from an operating point of the plain netlist.
    """
    ports, elements = read_cell(path, cell)
    first = len(sources.lines)
    body = []
    used = {node.lower() for element in elements for node in element["nodes"]} | {port.lower() for port in ports}
    clash = sorted(node for node in used if node.startswith("nz_"))
    if clash:
        raise NoiseBenchError(f"{path}: nodes {clash} clash with the noise sources' names")
    for element in elements:
        name, kind = element["name"], element["kind"]
        group = grouping(name)
        if kind == "npn13g2" and not sources.covers(group):
            body.append(f"{name} {' '.join(element['nodes'])} {element['model']} Nx={element['nx']:g}")
        elif kind == "npn13g2":
            point = _point(points, name, ("ic", "ib", "gx"))
            resistances = hbt_resistances(element["nx"], temperature_k, factors)
            body += instrument_npn(sources, element, point, resistances, temperature_k, group)
        elif kind == "rppd":
            body.append(" ".join([name] + element["nodes"] + [element["model"]]
                                 + [f"{key}={value}" for key, value in element["parameters"].items()]))
            if element["nodes"][0] != element["nodes"][1]:
                point = _point(points, name, ("r_dc",))
                sources.thermal(name, *element["nodes"][:2], point["r_dc"], temperature_k, group)
        elif kind == "cap_cmim":
            body.append(" ".join([name] + element["nodes"] + [element["model"]]
                                 + [f"{key}={value}" for key, value in element["parameters"].items()]))
        elif kind == "r":
            body.append(f"{name} {element['nodes'][0]} {element['nodes'][1]} {element['value']:.9g}")
            sources.thermal(name, *element["nodes"], element["value"], temperature_k, group)
        else:
            body.append(f"{name} {element['nodes'][0]} {element['nodes'][1]} {element['value']:.9g}")
    text = [f".subckt {cell} {' '.join(ports)}"] + body + sources.lines[first:] + [f".ends {cell}"]
    del sources.lines[first:]
    return "\n".join(text) + "\n"


def _point(points, name, keys):
    point = points.get(name.lower())
    if point is None or any(key not in point or not math.isfinite(point[key]) for key in keys):
        raise NoiseBenchError(f"operating point lacks {', '.join(keys)} of {name}")
    return point


# operating point

def point_requests(path, instance, cell=CELL):
    """ngspice print lines for the operating point of every device that the bench instruments."""
    _, elements = read_cell(path, cell)
    lines = []
    for element in elements:
        device = f"{instance}.{element['name']}".lower()
        if element["kind"] == "npn13g2":
            lines += [f"print @q.{device}.qnpn13g2[{key}]" for key in ("ic", "ib", "gx")]
        elif element["kind"] == "rppd" and element["nodes"][0] != element["nodes"][1]:
            lines.append(f"print @n.{device}.nr1[r_dc]")
    return lines


def read_points(log, instance):
    """Device operating points from the print lines of point_requests."""
    points = {}
    pattern = re.compile(rf"^@[qn]\.{re.escape(instance.lower())}\.(\w+)\.(?:qnpn13g2|nr1)\[(\w+)\]\s*=\s*(\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip().lower())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise NoiseBenchError(f"unread operating point line {line!r}") from None
            points.setdefault(match.group(1), {})[match.group(2)] = value
    return points


# bench

def bench_noise(sources, temperature_k):
    """Noise of the bench's resistors: the RF source at T0, the loads and the LO ports at the run's temperature."""
    sources.thermal("Rsp", "sp", "rfp", 50.0, T0_K, "source")
    sources.thermal("Rsn", "sn", "rfn", 50.0, T0_K, "source")
    sources.thermal("Rlp", "vcc", "ifp", 470.0, temperature_k, "loads")
    sources.thermal("Rln", "vcc", "ifn", 470.0, temperature_k, "loads")
    sources.thermal("Rlop", "slp", "lop", 50.0, temperature_k, "lo_bias")
    sources.thermal("Rlon", "sln", "lon", 50.0, temperature_k, "lo_bias")


def bench_circuit():
    return f"""X1 {PORTS} {CELL}
Vdd vcc 0 {{vdd}}
Rlp vcc ifp 470
Llp vcc ifp 10u
Clp ifp 0 0.2p
Rln vcc ifn 470
Lln vcc ifn 10u
Cln ifn 0 0.2p
Iref vcc iref 0.21m
Vsp sp sp1 sin(0 {TONE_V / 2:g} {USB_HZ:g})
Vsp1 sp1 0 sin(0 {TONE_V / 2:g} {LSB_HZ:g})
Vsn sn sn1 sin(0 {-TONE_V / 2:g} {USB_HZ:g})
Vsn1 sn1 0 sin(0 {-TONE_V / 2:g} {LSB_HZ:g})
Rsp sp rfp 50
Rsn sn rfn 50
Vlp slp 0 sin(0 0.1765 {LO_HZ:g})
Vln sln 0 sin(0 -0.1765 {LO_HZ:g})
Rlop slp lop 50
Rlon sln lon 50
"""


def deck(header, cell, lines, settle_s=SETTLE_S, window_s=WINDOW_S):
    # ngspice 45 keeps the first .option seed that it reads and warns of the later ones, so the
    # bench's seed goes ahead of the header to fix the draw whatever seed the header sets
    text = ["* ff_mixer: transient noise, LO 2.3 GHz, tones 2.405 and 2.205 GHz",
            f".option seed={SEED}", f".include {header}", f".include {cell}"]
    text += lines
    text.append(bench_circuit().rstrip())
    text += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt = 12",
             f"tran {STEP_S:g} {settle_s + window_s:.6e} {settle_s:.6e} {STEP_S:g}",
             "linearize", "let vif = v(ifp) - v(ifn)", f"wrdata {RECORD} vif", "rusage all", ".endc", ".end"]
    return "\n".join(text) + "\n"


def run_ngspice(folder, name, text):
    """One ngspice batch run of text as NAME.sp in folder; returns its log and CPU time."""
    (folder / f"{name}.sp").write_text(text)
    try:
        return spice.batch(folder, f"{name}.sp")
    except spice.SpiceError as error:
        raise NoiseBenchError(str(error)) from None


def header_facts(header):
    """Temperature in K and the HBT section of signoff's header."""
    text = Path(header).read_text()
    temperature = re.search(r"^\s*\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    section = re.search(r"^\s*\.lib\s+\S*cornerHBT\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not temperature or not section:
        raise NoiseBenchError(f"{header} names no .temp or no cornerHBT.lib section")
    return number(temperature.group(1)) + KELVIN, section.group(1)


def operating_point(folder, header, netlist):
    """Device operating points of the plain netlist, and the run's log."""
    lines = ["* ff_mixer: operating point of the devices that the noise bench instruments",
             f".include {header}", f".include {netlist}", bench_circuit().rstrip(),
             ".control", "op"] + point_requests(netlist, "x1") + ["rusage all", ".endc", ".end"]
    run = run_ngspice(folder, "noise_op", "\n".join(lines) + "\n")
    return read_points(run.log, "x1"), run


def prepare(folder, header, netlist):
    """Temperature, the corner's HBT factors and the operating points, and the operating point's run."""
    spice.write_spiceinit(folder / ".spiceinit")
    temperature_k, section = header_facts(header)
    factors = corner_factors(section.replace("_mismatch", ""))
    points, run = operating_point(folder, header, netlist)
    return {"temperature_k": temperature_k, "factors": factors, "points": points}, run


def noise_run(folder, header, netlist, setup, active=None, settle_s=SETTLE_S, window_s=WINDOW_S):
    """One transient with the sources of the groups in active (None: all), in folder; returns its run."""
    sources = Sources(settle_s - LEAD_S, active)
    cell = instrument(netlist, setup["points"], setup["temperature_k"], setup["factors"], sources)
    (folder / "noise_cell.spice").write_text(cell)
    bench_noise(sources, setup["temperature_k"])
    if active is not None and set(active) - sources.groups:
        raise NoiseBenchError(f"no element of the groups {sorted(set(active) - sources.groups)}")
    return run_ngspice(folder, "noise", deck(header, folder / "noise_cell.spice", sources.lines,
                                             settle_s, window_s))


def analysis_seconds(*logs):
    """Analysis time of ngspice sessions. A session's figure is cumulative over its analyses, so the
    last one of each log counts.
    """
    total = 0.0
    for log in logs:
        values = re.findall(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)
        if not values:
            raise NoiseBenchError("an ngspice log holds no analysis time")
        total += float(values[-1])
    return total


def window_spectrum(time, values, start, stop, tones):
    """The coherent spectrum of the samples from start to stop inclusive."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    first = int(round((start - time[0]) / step))
    last = int(round((stop - time[0]) / step))
    if first < 0 or last >= len(time) or last - first < 3:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the record")
    return coherent_spectrum(time[first:last + 1], values[first:last + 1], tones)


def read_run(folder, settle_s=SETTLE_S, window_s=WINDOW_S):
    """Output density of a noise run in V^2/Hz, its bin count, and the voltage gains at the two sidebands."""
    time, columns = read_wrdata(folder / RECORD)
    if "vif" not in columns:
        raise MeasureError(f"{RECORD} has no vif")
    tones = (IF_USB_HZ, IF_LSB_HZ) + PRODUCTS_HZ
    spectrum = window_spectrum(time, columns["vif"], settle_s, settle_s + window_s, tones)
    total, bins = band_density(spectrum, *BAND_HZ, exclude=tones)
    return total, bins, spectrum.amplitude(IF_USB_HZ) / TONE_V, spectrum.amplitude(IF_LSB_HZ) / TONE_V


def measure(folder, settle_s=SETTLE_S, window_s=WINDOW_S):
    """The figures of a noise run as name = value lines, and the output density in V^2/Hz."""
    total, bins, gain_usb, gain_lsb = read_run(folder, settle_s, window_s)
    source = thermal_voltage_density(SOURCE_OHM, T0_K)
    figure = nf_dsb_db(total, source, gain_usb, gain_lsb)
    source_share = source_output_density(source, (gain_usb, gain_lsb))
    lines = [
        f"nf_dsb_db = {figure:.3f}",
        f"nf_ok = {int(figure <= NF_OK_DB)}",
        f"out_density_nv = {math.sqrt(total) * 1e9:.3f}",
        f"source_share_nv = {math.sqrt(source_share) * 1e9:.3f}",
        f"gain_usb_db = {20 * math.log10(gain_usb):.3f}",
        f"gain_lsb_db = {20 * math.log10(gain_lsb):.3f}",
        f"band_bins = {bins}",
        f"spread_db = {spread_db(bins):.3f}",
    ]
    return lines, total


def signoff_paths(environment):
    """Run folder, header and netlist from signoff's variables."""
    if environment.get("SIGNOFF_SEED", "").strip():
        raise NoiseBenchError("the bench runs at corners only, because its own seed would replace a sample's")
    paths = []
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name, "").strip():
            raise NoiseBenchError(f"{name} is not set")
        paths.append(Path(environment[name]).resolve())
    folder, header, netlist = paths
    if not folder.is_dir():
        raise NoiseBenchError(f"{folder} is missing")
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseBenchError(f"{path} is missing")
    return folder, header, netlist


def main():
    folder, header, netlist = signoff_paths(os.environ)
    setup, point = prepare(folder, header, netlist)
    run = noise_run(folder, header, netlist, setup)
    lines, _ = measure(folder)
    lines.append(f"cpu_s = {point.cpu_s + run.cpu_s:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (NoiseBenchError, MeasureError, kit.KitError) as error:
        raise SystemExit(f"noise bench: {error}")
