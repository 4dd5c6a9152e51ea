import importlib.util
import math
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "ff_mixer.spice"
TARGET = ROOT / "tests" / "cases" / "ff_mixer" / "target.spice"
PORTS = ["VCC", "GND", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IREF"]

# terminals in netlist order, the rppd body comes after the two pins
TERMINALS = {"npn13G2": 4, "rppd": 3, "cap_cmim": 2}
IDEAL = tuple("rclviegfhb")
RELATIVE = 1e-9

Netlist = namedtuple("Netlist", "ports devices problems")
Device = namedtuple("Device", "name model nets parameters")


def number(text):
    try:
        return float(text)
    except ValueError:
        return text


def read_netlist(path):
    """Ports, X devices and every line that is not a plain subcircuit of the three kit devices."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    devices = []
    problems = []
    if not lines or lines[-1].lower() != ".ends":
        problems.append("netlist does not end with .ends")
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            model = nets.pop() if nets else ""
            if model not in TERMINALS:
                problems.append(f"{words[0]}: model {model!r} is not npn13G2, rppd or cap_cmim")
            elif len(nets) != TERMINALS[model]:
                problems.append(f"{words[0]}: {len(nets)} terminals for {model}")
            devices.append(Device(words[0], model, tuple(nets), {key: number(value) for key, value in pairs}))
        elif head.startswith(IDEAL):
            problems.append(f"ideal element: {line}")
        else:
            problems.append(f"unparsed line: {line}")
    if ports is None:
        problems.append("no .subckt line")
    return Netlist(ports, devices, problems)


def same_value(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=RELATIVE, abs_tol=0.0)
    return first == second


def same_device(first, second):
    return (first.model == second.model and first.nets == second.nets
            and first.parameters.keys() == second.parameters.keys()
            and all(same_value(value, second.parameters[key]) for key, value in first.parameters.items()))


def multiplier_problems(devices):
    problems = []
    for device in devices:
        if "m" in device.parameters and (device.model != "rppd" or device.parameters["m"] != 1.0):
            problems.append(f"{device.name}: m={device.parameters['m']} on {device.model}")
    return problems


def differences(netlist_path, target_path=TARGET):
    """Every way the netlist differs from the target, empty when they are equivalent."""
    netlist = read_netlist(netlist_path)
    target = read_netlist(target_path)
    found = list(netlist.problems) + multiplier_problems(netlist.devices)
    found += [f"target: {problem}" for problem in target.problems]
    if netlist.ports != target.ports:
        found.append(f"ports {netlist.ports} against {target.ports}")

    unmatched = list(netlist.devices)
    for wanted in target.devices:
        match = next((device for device in unmatched if same_device(device, wanted)), None)
        if match is None:
            found.append(f"missing: {wanted.model} {' '.join(wanted.nets)} {wanted.parameters} ({wanted.name})")
        else:
            unmatched.remove(match)
    found += [f"extra: {device.model} {' '.join(device.nets)} {device.parameters} ({device.name})"
              for device in unmatched]
    return found


def edited_target(tmp_path, old, new, count=1):
    text = TARGET.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, count))
    return path


# committed netlist

def test_netlist_matches_target():
    assert differences(NETLIST) == []


def test_port_order():
    assert read_netlist(NETLIST).ports == PORTS


def test_only_kit_devices():
    netlist = read_netlist(NETLIST)
    assert netlist.problems == []
    assert {device.model for device in netlist.devices} == set(TERMINALS)


def test_multiplier_only_on_rppd():
    netlist = read_netlist(NETLIST)
    assert multiplier_problems(netlist.devices) == []
    assert all(device.parameters.get("m") == 1.0 for device in netlist.devices if device.model == "rppd")


def test_ends_with_ends():
    assert NETLIST.read_text().rstrip().splitlines()[-1] == ".ends"


def test_schematic_matches_generator(tmp_path):
    path = ROOT / "xschem" / "ff_mixer_sch.py"
    spec = importlib.util.spec_from_file_location("ff_mixer_sch", path)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.schematic() == (ROOT / "xschem" / "ff_mixer.sch").read_text()


# edited copies of the target, each must be reported

def test_target_against_itself():
    assert differences(TARGET) == []


def test_connection_changed(tmp_path):
    path = edited_target(tmp_path, "XQA1 IFP BP EAP", "XQA1 IFP BN EAP")
    assert any("missing: npn13G2 IFP BP EAP" in line for line in differences(path))


def test_rppd_terminals_swapped(tmp_path):
    path = edited_target(tmp_path, "XRB1 XBP MBP GND", "XRB1 MBP XBP GND")
    assert differences(path) != []


def test_parameter_changed(tmp_path):
    path = edited_target(tmp_path, "XTA1 EAP IREF GND GND npn13G2 Nx=1", "XTA1 EAP IREF GND GND npn13G2 Nx=2")
    assert any("extra: npn13G2" in line for line in differences(path))


def test_device_removed(tmp_path):
    path = edited_target(tmp_path, "XCI2 IFN GND cap_cmim w=18.26e-6 l=18.26e-6\n", "")
    assert differences(path) == ["missing: cap_cmim IFN GND {'w': 1.826e-05, 'l': 1.826e-05} (XCI2)"]


def test_ideal_resistor_added(tmp_path):
    path = edited_target(tmp_path, ".ends", "R1 VB GND 10k\n.ends")
    assert differences(path) == ["ideal element: R1 VB GND 10k"]


def test_ideal_capacitor_added_lower_case(tmp_path):
    path = edited_target(tmp_path, ".ends", "c1 IFP IFN 1p\n.ends")
    assert differences(path) == ["ideal element: c1 IFP IFN 1p"]


def test_other_model_added(tmp_path):
    path = edited_target(tmp_path, ".ends", "XR9 VB GND res_rpoly w=1e-6 l=1e-6\n.ends")
    found = differences(path)
    assert any("is not npn13G2, rppd or cap_cmim" in line for line in found)
    assert any(line.startswith("extra:") for line in found)


def test_multiplier_on_capacitor(tmp_path):
    path = edited_target(tmp_path, "XCV1 VB GND cap_cmim w=57.74e-6 l=57.74e-6",
                         "XCV1 VB GND cap_cmim w=57.74e-6 l=57.74e-6 m=1")
    assert any("XCV1: m=1.0 on cap_cmim" in line for line in differences(path))


def test_multiplier_two_on_rppd(tmp_path):
    path = edited_target(tmp_path, "XRV EV GND GND rppd w=2e-6 l=12.85e-6 m=1", "XRV EV GND GND rppd w=2e-6 l=12.85e-6 m=2")
    assert any("XRV: m=2.0 on rppd" in line for line in differences(path))


def test_port_order_changed(tmp_path):
    path = edited_target(tmp_path, "VCC GND RFP", "GND VCC RFP")
    assert any(line.startswith("ports ") for line in differences(path))


def test_ends_missing(tmp_path):
    path = edited_target(tmp_path, ".ends\n", "")
    assert "netlist does not end with .ends" in differences(path)


def test_garbled_line(tmp_path):
    path = edited_target(tmp_path, ".ends", ".include models.lib\n.ends")
    assert differences(path) == ["unparsed line: .include models.lib"]


def test_continuation_line(tmp_path):
    path = edited_target(tmp_path, "XQR IREF IREF GND GND npn13G2 Nx=1", "XQR IREF IREF GND\n+ GND npn13G2 Nx=1")
    assert differences(path) == []


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        differences(tmp_path / "absent.spice")


# the tolerance limit, in both directions

@pytest.mark.parametrize("factor", [1 + 2e-9, 1 - 2e-9])
def test_value_just_past_tolerance(tmp_path, factor):
    path = edited_target(tmp_path, "XRV EV GND GND rppd w=2e-6 l=12.85e-6", f"XRV EV GND GND rppd w=2e-6 l={12.85e-6 * factor!r}")
    assert any("extra: rppd EV GND" in line for line in differences(path))


@pytest.mark.parametrize("factor", [1 + 1e-10, 1 - 1e-10])
def test_value_within_tolerance(tmp_path, factor):
    path = edited_target(tmp_path, "XRV EV GND GND rppd w=2e-6 l=12.85e-6", f"XRV EV GND GND rppd w=2e-6 l={12.85e-6 * factor!r}")
    assert differences(path) == []
