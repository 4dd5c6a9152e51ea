import klayout.db as db
import pytest

from bout import draw
from bout.checks import read_record
from bout.primitives.guard_ring import CONT_ENCLOSURE, CONT_SPACE, guard_ring
from conftest import assert_ports_labelled, flat


@pytest.mark.parametrize("width", ["0p6", "1p2"])
def test_ring_ports_on_metal_and_labelled(ring_layouts, width):
    assert_ports_labelled(ring_layouts / f"ts_guard_ring_w{width}.gds")


@pytest.mark.parametrize("width, microns", [("0p6", 0.6), ("1p2", 1.2)])
def test_ring_is_closed_and_encloses_the_device(ring_layouts, width, microns):
    gds = ring_layouts / f"ts_guard_ring_w{width}.gds"
    intent = read_record(gds)["intent"]["rings"][0]
    active = flat(gds, "Activ")
    # the npn13G2 PCell draws an Activ frame of its own inside the ring
    ring = sorted((polygon for polygon in active.each() if polygon.holes() == 1),
                  key=lambda polygon: polygon.bbox().area())[-1:]
    assert len(ring) == 1, "one Activ polygon with one hole"
    hole = db.Region(ring[0].bbox()) - db.Region(ring[0])
    assert draw.box_um(ring[0].bbox()) == tuple(intent["outer_um"])
    assert draw.box_um(hole.bbox()) == tuple(intent["inner_um"])
    assert ring[0].bbox().width() - hole.bbox().width() == 2 * draw.dbu(microns)
    emitter = flat(gds, "EmWind")
    assert (emitter - hole).is_empty(), "the device lies inside the ring"
    assert intent["encloses"] == ["Q1"]
    assert not (flat(gds, "Metal1") & db.Region(ring[0])).is_empty()


@pytest.mark.parametrize("width", ["0p6", "1p2"])
def test_ring_contacts_keep_the_kit_rules(ring_layouts, width):
    gds = ring_layouts / f"ts_guard_ring_w{width}.gds"
    contacts = flat(gds, "Cont")
    active = flat(gds, "Activ")
    ring = db.Region(sorted((polygon for polygon in active.each() if polygon.holes() == 1),
                            key=lambda polygon: polygon.bbox().area())[-1])
    on_ring = contacts & ring
    assert on_ring.count() > 20
    assert (on_ring - ring.sized(-draw.dbu(CONT_ENCLOSURE))).is_empty(), "Activ encloses each contact"
    assert on_ring.space_check(draw.dbu(CONT_SPACE)).is_empty(), "contacts keep their spacing"
    # no part of the tie lies farther than 6 um from a contact (LU.d1)
    assert (ring - on_ring.sized(draw.dbu(6.0))).is_empty()
    corner = db.Box(ring.bbox().left, ring.bbox().bottom, ring.bbox().left + draw.dbu(2.0),
                    ring.bbox().bottom + draw.dbu(2.0))
    assert not (ring - (on_ring & db.Region(corner)).sized(draw.dbu(6.0))).is_empty(), \
        "a ring with contacts in one corner only fails"


def test_ring_too_narrow_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="contact"):
        guard_ring(None, db.Box(0, 0, 1000, 1000), width=0.25)


@pytest.mark.parametrize("width", ["0p6", "1p2"])
def test_ring_alone_has_nothing_to_match(ring_layouts, width):
    from bout.checks import CheckError, centroid

    with pytest.raises(CheckError, match="nothing to match"):
        centroid.findings(ring_layouts / f"ts_guard_ring_w{width}.gds")


def test_bench_difference_takes_the_wide_ring_first(tmp_path):
    """V_BE(1.2 um) - V_BE(0.6 um), as the row's about says: twice the current in the wide ring reads positive.

    Doubling the current adds V_T ln 2 = 17.9 mV at 27 C, and the emitter and base resistance add a few mV more.
    """
    from bout import spice
    from conftest import ROOT

    deck = (ROOT / "benches" / "guard_ring.sp").read_text()
    assert "Ie12 e12 0 0.3m\n" in deck
    netlists = [ROOT / "netlists" / f"ts_guard_ring_w{width}.spice" for width in ("0p6", "1p2")]
    even = spice.run(deck, tmp_path / "even", netlists)
    assert abs(even["vbe_difference_mv"]) < 1e-6
    doubled = spice.run(deck.replace("Ie12 e12 0 0.3m\n", "Ie12 e12 0 0.6m\n"), tmp_path / "doubled", netlists)
    assert 17.9 < doubled["vbe_difference_mv"] < 30.0
