import pytest

from genmatch import router, wiring


def pads(router_, placed):
    """Metal3 pad access of (net, i, j) units, each net added with one pin per pad."""
    access = [wiring.Access(net, (2, i, j), 0, 0, "bottom") for net, i, j in placed]
    for net in dict.fromkeys(net for net, _, _ in placed):
        router_.add_net(router.Net(net, 0.0, [[acc.node] for acc in access if acc.net == net]))
    return access


def lengths_and_vias(grid, access):
    routed = wiring.Routed(grid, access, {})
    return routed.length_and_vias("A"), routed.length_and_vias("B")


def test_twin_is_the_mirror_of_its_partner_about_the_centre():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 8))
    # rows A B B A over B A A B; the mirror about the horizontal axis exchanges them too, but
    # A has pads on both sides of that axis, so only the centre mirror can be drawn
    access = pads(grid, [("A", 3, 2), ("B", 4, 2), ("B", 5, 2), ("A", 6, 2),
                         ("B", 3, 5), ("A", 4, 5), ("A", 5, 5), ("B", 6, 5)])
    assert wiring.mirror_twins(grid, ("A", "B"), access)
    a, b = grid.nets["A"], grid.nets["B"]
    assert b.edges == {frozenset((layer, 9 - i, 7 - j) for layer, i, j in edge) for edge in a.edges}
    assert not a.nodes & b.nodes
    (length, vias), twin = lengths_and_vias(grid, access)
    assert (length, vias) == twin and vias > 0


def test_twin_is_the_mirror_of_its_partner_about_the_horizontal_axis():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 8))
    # the centre and the vertical axis map A's uneven row onto no twin
    access = pads(grid, [("A", 2, 2), ("A", 3, 2), ("A", 6, 2), ("B", 2, 5), ("B", 3, 5), ("B", 6, 5)])
    assert wiring.mirror_twins(grid, ("A", "B"), access)
    a, b = grid.nets["A"], grid.nets["B"]
    assert b.edges == {frozenset((layer, i, 7 - j) for layer, i, j in edge) for edge in a.edges}
    assert not a.nodes & b.nodes
    (length, vias), twin = lengths_and_vias(grid, access)
    assert (length, vias) == twin and length > 0


def test_twins_that_no_mirror_exchanges_are_refused():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 4))
    # one row A B B A: every mirror of the row maps A onto A
    access = pads(grid, [("A", 1, 2), ("B", 3, 2), ("B", 5, 2), ("A", 7, 2)])
    with pytest.raises(wiring.WiringError, match="twins: no mirror"):
        wiring.mirror_twins(grid, ("A", "B"), access)


def test_twins_on_both_sides_of_every_mirror_axis_are_refused():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 8))
    # rows A B over B A: A sits on both sides of the axes whose mirrors map it onto B
    access = pads(grid, [("B", 3, 2), ("A", 6, 2), ("A", 3, 5), ("B", 6, 5)])
    with pytest.raises(wiring.WiringError, match="on both sides of its axis"):
        wiring.mirror_twins(grid, ("A", "B"), access)


@pytest.mark.parametrize("mirror, nodes, straddles", [
    ((None, 7), [(2, 1, 3), (2, 5, 3)], False),
    ((None, 7), [(2, 1, 3), (2, 5, 4)], True),
    ((None, 7), [(2, 1, 4), (2, 5, 3)], True),
    ((9, None), [(2, 4, 1), (2, 4, 6)], False),
    ((9, None), [(2, 4, 1), (2, 5, 1)], True),
    ((9, 7), [(2, 4, 3), (2, 5, 4)], False),
])
def test_straddling_a_mirror_axis(mirror, nodes, straddles):
    assert wiring.straddles(mirror, nodes) is straddles


def test_wide_twins_are_refused():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 8))
    access = pads(grid, [("A", 2, 2), ("A", 6, 2), ("B", 2, 5), ("B", 6, 5)])
    grid.nets["A"].tracks = (1, 2, 1)
    with pytest.raises(wiring.WiringError, match="more than one track"):
        wiring.mirror_twins(grid, ("A", "B"), access)


def test_a_blocked_mirror_leaves_no_wire():
    grid = router.Router(router.Grid(0, 0, 500, 500, 10, 8))
    access = pads(grid, [("A", 2, 2), ("A", 6, 2), ("B", 2, 5), ("B", 6, 5)])
    # a wall on every layer between the twin's pads
    for layer in range(3):
        for j in range(8):
            grid.owner[(layer, 5, j)] = "#"
    assert not wiring.mirror_twins(grid, ("A", "B"), access)
    assert not grid.nets["A"].edges and not grid.nets["B"].edges
