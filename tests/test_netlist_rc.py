import importlib.util
import subprocess
import sys

import pytest

from bout import kit, spice
from bout.extract import rc
from conftest import ROOT, draw_structure

spec = importlib.util.spec_from_file_location("netlist_rc", ROOT / "benches" / "netlist_rc.py")
netlist_rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_rc)

# IN reaches R1.1 through 10 ohm, then 30 ohm and 60 ohm in parallel: 10 + 20 = 30 ohm
NETLIST = """\
* small extracted netlist
.subckt cell IN OUT GND
XR1 IN__R1_1 OUT__R1_2 GND rsil w=1e-6 l=6e-6 m=1 b=0
Rw0 IN IN__n1 10
Rw1 IN__n1 IN__R1_1 30
Rw2 IN__n1 IN__R1_1 0.06k
Rw3 OUT OUT__R1_2 5
Cw0 IN GND 1f
Cw1 IN__n1 OUT 2e-15
Cw2 OUT__R1_2 IN__R1_1 0.5f
Cw3 IN IN__n1 7f
Cw4 GND OUT 4f
.ends cell
"""
SERIES_PARALLEL_OHM = 10 + 1 / (1 / 30 + 1 / 60)


def write(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def run(capsys, *arguments):
    status = netlist_rc.main(list(arguments))
    return status, capsys.readouterr().out


# reading

def test_resistance_series_and_parallel(tmp_path):
    resistors, _, terminals = netlist_rc.read_netlist(write(tmp_path))
    assert netlist_rc.resistance(resistors, terminals, "IN", "R1.1") == pytest.approx(SERIES_PARALLEL_OHM, rel=1e-12)
    assert netlist_rc.resistance(resistors, terminals, "OUT", "R1.2") == pytest.approx(5, rel=1e-12)


def test_capacitance_to_every_other_net_and_to_one(tmp_path):
    _, capacitors, _ = netlist_rc.read_netlist(write(tmp_path))
    # Cw3 joins two nodes of IN and counts for neither
    assert netlist_rc.capacitance(capacitors, "IN") == pytest.approx(3.5e-15, rel=1e-12)
    assert netlist_rc.capacitance(capacitors, "IN", "OUT") == pytest.approx(2.5e-15, rel=1e-12)
    assert netlist_rc.capacitance(capacitors, "OUT", "IN") == pytest.approx(2.5e-15, rel=1e-12)
    assert netlist_rc.capacitance(capacitors, "IN", "GND") == pytest.approx(1e-15, rel=1e-12)
    assert netlist_rc.capacitance(capacitors, "OUT") == pytest.approx(6.5e-15, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("2.5p", 2.5e-12), ("3MEG", 3e6), ("4m", 4e-3),
                                         ("0.06k", 60.0), ("1e-15", 1e-15), ("7", 7.0)])
def test_number(text, value):
    assert netlist_rc.number(text) == pytest.approx(value, rel=1e-12)


def test_main_prints_the_figures(tmp_path, capsys):
    status, out = run(capsys, "--net", "IN", "--to", "R1.1", "--name", "x", "--length", "2",
                      "--netlist", str(write(tmp_path)))
    assert status == 0
    assert out.splitlines() == ["r_x_ohm = 30", "c_x_ff = 3.5", "c_x_ff_per_um = 1.75"]


def test_main_reads_signoff_netlist(tmp_path, monkeypatch):
    """As signoff runs the bench: a script in its own process, the netlist named by SIGNOFF_NETLIST."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path)))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "netlist_rc.py"), "--net", "IN",
                             "--other", "OUT", "--name", "x"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["c_x_ff = 2.5"]


# refusals

BROKEN = {
    "missing": (None, "netlist missing"),
    "no_ends": (NETLIST.replace(".ends cell\n", ""), "without .ends"),
    "garbled_value": (NETLIST.replace("Rw3 OUT OUT__R1_2 5", "Rw3 OUT OUT__R1_2 5.x"), "unread value"),
    "unknown_model": (NETLIST.replace(" rsil ", " rhigh "), "device of no known model"),
    "no_devices": ("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("XR1")),
                   "no subckt with devices"),
    "extra_words": (NETLIST.replace("Rw3 OUT OUT__R1_2 5", "Rw3 OUT OUT__R1_2 5 tc=1"), "unread line"),
    "other_element": (NETLIST.replace("Rw3 OUT", "L3 OUT"), "unread line"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_netlist(tmp_path, capsys, case):
    text, message = BROKEN[case]
    path = tmp_path / "cell.spice" if text is None else write(tmp_path, text)
    with pytest.raises(netlist_rc.NetlistError, match=message):
        netlist_rc.read_netlist(path)
    status, out = run(capsys, "--net", "IN", "--to", "R1.1", "--name", "x", "--netlist", str(path))
    assert status == 1
    assert out.startswith("error:") and message in out
    assert "r_x_ohm" not in out and "c_x_ff" not in out


@pytest.mark.parametrize("net, end, message", [
    ("OUT", "R1.1", "R1.1 lies on net IN, not on OUT"),
    ("IN", "R2.1", "no terminal R2.1"),
    ("IN", "R1.C", "no terminal R1.C"),
])
def test_bad_terminal(tmp_path, capsys, net, end, message):
    resistors, _, terminals = netlist_rc.read_netlist(write(tmp_path))
    with pytest.raises(netlist_rc.NetlistError, match=message):
        netlist_rc.resistance(resistors, terminals, net, end)
    status, out = run(capsys, "--net", net, "--to", end, "--name", "x", "--netlist", str(write(tmp_path)))
    assert status == 1 and message in out


def test_terminal_joined_to_nothing(tmp_path):
    resistors, _, terminals = netlist_rc.read_netlist(write(tmp_path, NETLIST.replace("Rw3 OUT OUT__R1_2 5\n", "")))
    with pytest.raises(netlist_rc.NetlistError, match="nothing joins OUT to R1.2"):
        netlist_rc.resistance(resistors, terminals, "OUT", "R1.2")


@pytest.mark.parametrize("net, other, message", [
    ("NONE", None, "no capacitor on net NONE"),
    ("IN", "OUTT", "no capacitor on net OUTT"),
    ("IN", "IN", "net IN to itself"),
])
def test_net_without_capacitor(tmp_path, capsys, net, other, message):
    arguments = ["--net", net, "--name", "x", "--netlist", str(write(tmp_path))]
    status, out = run(capsys, *arguments, *(["--other", other] if other else []))
    assert status == 1 and message in out
    assert "c_x_ff" not in out


def test_signoff_netlist_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status, out = run(capsys, "--net", "IN", "--name", "x")
    assert status == 1
    assert out.startswith("error:") and "SIGNOFF_NETLIST" in out


# against a second simulation

DECK = """\
XW in 0 ts_wire_m3_l300
XREF ref 0 0 rsil w=2e-6 l=12e-6 m=1 b=0
Iw 0 in 1m
Iref 0 ref 1m
.control
op
let r_path = (v(in) - v(ref)) / 1e-3
let r_in = (v(in) - v(xw.in__rt_1)) / 1e-3
print r_path r_in
.endc
.end
"""


@pytest.fixture(scope="module")
def extracted_wire(tmp_path_factory):
    out = tmp_path_factory.mktemp("wire")
    draw_structure("ts_wire_m3_l300.py", out)
    gds = out / "ts_wire_m3_l300.gds"
    return rc.extract(gds, ROOT / "netlists" / "ts_wire_m3_l300.spice", kit.read_itf(), out / "extract")


def test_resistance_against_ngspice(extracted_wire, tmp_path):
    """1 mA into the wire and into a bare rsil unit of the same size; the difference is the wiring."""
    figures = spice.run(DECK, tmp_path, netlists=[extracted_wire])
    resistors, _, terminals = netlist_rc.read_netlist(extracted_wire)
    wire = netlist_rc.resistance(resistors, terminals, "IN", "RT.1")
    # the current returns over the GND bar as well, from the unit's lower pad to the GND label
    bar = netlist_rc.resistance(resistors, terminals, "GND", "RT.2")
    assert wire + bar == pytest.approx(figures["r_path"], rel=0.005)
    assert wire == pytest.approx(figures["r_in"], rel=0.005)
