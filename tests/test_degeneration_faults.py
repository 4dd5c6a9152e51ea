import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))
import degeneration_faults as study  # noqa: E402
from bout.checks.paths import Resistors  # noqa: E402

UNIT = 164.6
NETLIST = """.subckt ff_mixer VCC GND RFP RFN
X1 ean xan GND rppd l=1u w=2u b=0
X2 xap eap GND rppd l=1u w=2u b=0
X3 eap xap GND rppd l=1u w=2u b=0
X4 ean xan GND rppd l=1u w=2u b=0
X5 eap xap GND rppd l=1u w=2u b=0
X6 xan ean GND rppd l=1u w=2u b=0
X7 eap xap GND rppd l=1u w=2u b=0
X8 ean xan GND rppd l=1u w=2u b=0
X9 xbp net_7 GND rppd l=1u w=2u b=0
X10 net_7 ebp GND rppd l=1u w=2u b=0
X11 ebn net_9 GND rppd l=1u w=2u b=0
X12 net_9 xbn GND rppd l=1u w=2u b=0
X13 GND GND GND rppd l=12.85u w=2u b=0
X14 RFP xap cap_cmim l=57.74u w=57.74u
.ends ff_mixer
"""


def side_ohm(text, start, end):
    branches = [(words[1], words[2], UNIT) for words in (line.split() for line in text.splitlines())
                if len(words) > 4 and words[4] == "rppd" and "l=1u" in words]
    return Resistors(branches).between(start, end)


@pytest.mark.parametrize("quad, sides, single", [
    ("r_ea", (("xap", "eap"), ("xan", "ean")), UNIT / 4),
    ("r_eb", (("xbp", "ebp"), ("xbn", "ebn")), 2 * UNIT),
])
def test_each_side_doubles_whichever_way_its_units_are_written(quad, sides, single):
    # hand: R_EA four units in parallel, R_EB two in series, each side twice that once doubled
    text = study.doubled(NETLIST, quad)
    for start, end in sides:
        assert side_ohm(NETLIST, start, end) == pytest.approx(single)
        assert side_ohm(text, start, end) == pytest.approx(2 * single)
    other = (("xbp", "ebp"), ("xap", "eap"))[quad == "r_eb"]
    assert side_ohm(text, *other) == pytest.approx(side_ohm(NETLIST, *other))


def test_the_dummy_and_the_capacitors_stay():
    text = study.doubled(NETLIST, "r_ea")
    assert "X13 GND GND GND rppd l=12.85u" in text and "X14 RFP xap cap_cmim" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X8 ean xan GND rppd l=1u w=2u b=0\n", ""), "side N has 3 rppd units"),
    (lambda text: text.replace("X2 xap eap", "X2 xap2 eap2"), "side P has 3 rppd units"),
    (lambda text: text.replace("X3 eap xap GND rppd l=1u w=2u b=0", "X3 eap xap GND rppd\n+ l=1u w=2u b=0"),
     "continued lines"),
])
def test_a_netlist_without_the_quads_units_fails(change, message):
    with pytest.raises(study.NetlistError, match=message):
        study.doubled(change(NETLIST), "r_ea")
