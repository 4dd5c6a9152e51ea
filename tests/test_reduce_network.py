"""The own extractor's reduction of inner nodes (bout.extract.rc.reduce_network)."""

import pytest

from bout.extract import rc


def nodes_of(**nets):
    """Nodes by net: nodes_of(N=["N", "N__n1"]) gives each a place."""
    return {name: {"net": net, "xy": [0.0, 0.0]} for net, names in nets.items() for name in names}


def resistor(wires, a, b):
    found = [ohm for x, y, ohm in wires if {x, y} == {a, b}]
    assert len(found) == 1, (a, b, wires)
    return found[0]


def capacitor(capacitors, a, b):
    return sum(farad for x, y, farad in capacitors if {x, y} == {a, b})


def test_a_chain_becomes_its_sum():
    # hand: 1 + 2 + 3 ohm
    nodes = nodes_of(N=["N", "N__dev_1", "N__n1", "N__n2"], X=["X"])
    wires = [("N", "N__n1", 1.0), ("N__n1", "N__n2", 2.0), ("N__n2", "N__dev_1", 3.0)]
    kept, reduced, capacitors = rc.reduce_network(nodes, wires, [("N__n1", "X", 6e-15)])
    assert set(kept) == {"N", "N__dev_1", "X"}
    assert reduced == [("N", "N__dev_1", pytest.approx(6.0))]
    assert capacitors == [("N", "X", pytest.approx(6e-15))]


def test_the_capacitance_goes_to_the_more_strongly_joined_port_in_both_orders():
    nodes = nodes_of(N=["N", "N__dev_1", "N__n1"], X=["X"])
    for near, far in (("N", "N__dev_1"), ("N__dev_1", "N")):
        wires = [(near, "N__n1", 1.0), ("N__n1", far, 3.0)]
        _, _, capacitors = rc.reduce_network(nodes, wires, [("N__n1", "X", 4e-15)])
        assert capacitor(capacitors, near, "X") == pytest.approx(4e-15)
        assert capacitor(capacitors, far, "X") == 0


def test_a_capacitor_between_two_inner_nodes_follows_both():
    nodes = nodes_of(N=["N", "N__n1"], M=["M", "M__n1"])
    wires = [("N", "N__n1", 1.0), ("M", "M__n1", 1.0)]
    _, _, capacitors = rc.reduce_network(nodes, wires, [("N__n1", "M__n1", 2e-15), ("N", "M", 1e-15)])
    assert capacitors == [("M", "N", pytest.approx(3e-15))]


def star():
    nodes = nodes_of(N=["N", "N__a_1", "N__b_1", "N__n1"])
    wires = [("N", "N__n1", 1.0), ("N__a_1", "N__n1", 2.0), ("N__b_1", "N__n1", 3.0)]
    return nodes, wires


def test_a_star_becomes_its_delta():
    # hand: the star-delta transform, R_ab = (RaRb + RbRc + RcRa) / Rc = 11 / Rc
    _, reduced, _ = rc.reduce_network(*star(), [])
    assert resistor(reduced, "N", "N__a_1") == pytest.approx(11 / 3)
    assert resistor(reduced, "N__a_1", "N__b_1") == pytest.approx(11 / 1)
    assert resistor(reduced, "N", "N__b_1") == pytest.approx(11 / 2)


def test_a_node_of_one_resistor_more_than_the_limit_stays():
    kept, reduced, _ = rc.reduce_network(*star(), [], max_degree=2)
    assert "N__n1" in kept and len(reduced) == 3
    kept, reduced, _ = rc.reduce_network(*star(), [], max_degree=3)
    assert "N__n1" not in kept and len(reduced) == 3


def test_a_net_of_ports_alone_keeps_its_resistors():
    nodes = nodes_of(N=["N", "N__a_1"], X=["X"])
    _, reduced, capacitors = rc.reduce_network(nodes, [("N", "N__a_1", 2.5)], [("N", "X", 1e-15)])
    assert reduced == [("N", "N__a_1", pytest.approx(2.5))]
    assert capacitors == [("N", "X", 1e-15)]


@pytest.mark.parametrize("nodes, wires, capacitors, message", [
    (nodes_of(N=["N", "N__n1", "N__n2"]), [("N__n1", "N__n2", 1.0)], [], "reach no port"),
    (nodes_of(N=["N__n1", "N__n2"]), [("N__n1", "N__n2", 1.0)], [], "no port"),
    (nodes_of(N=["N"], M=["M"]), [("N", "M", 1.0)], [], "joins nets N and M"),
    (nodes_of(N=["N", "N__n1"]), [("N", "N__n1", 0.0)], [], "0.0 ohm"),
    (nodes_of(N=["N", "N__n1"]), [("N", "N__n9", 1.0)], [], "not both nodes"),
    (nodes_of(N=["N", "N__n1"]), [("N", "N__n1", 1.0)], [("N__n1", "Y", 1e-15)], "not both nodes"),
    (nodes_of(N=["N", "N__n1"]), [("N", "N__n1", 1.0)], [("N__n1", "N", 1e-15)], "of one net"),
])
def test_a_network_that_cannot_be_reduced_fails(nodes, wires, capacitors, message):
    with pytest.raises(rc.ExtractError, match=message):
        rc.reduce_network(nodes, wires, capacitors)
