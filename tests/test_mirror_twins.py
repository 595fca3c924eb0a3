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


# EXCHANGED TWINS

def placed_pads(router_, placed):
    """Metal3 pad access of (net, row, i, j) units, each net added with one pin per pad."""
    access = [wiring.Access(net, (2, i, j), row, i, "bottom") for net, row, i, j in placed]
    for net in dict.fromkeys(net for net, _, _, _ in placed):
        router_.add_net(router.Net(net, 0.0, [[acc.node] for acc in access if acc.net == net]))
    return access


def test_one_row_abba_follows_the_exchange():
    grid = router.Router(router.Grid(0, 0, 500, 500, 12, 12))
    access = placed_pads(grid, [("A", 0, 2, 8), ("B", 0, 4, 8), ("B", 0, 6, 8), ("A", 0, 8, 8)])
    assert not wiring.twin_mirrors(("A", "B"), access)[0]
    assert wiring.exchanged_twins(grid, ("A", "B"), access)
    a, b = grid.nets["A"], grid.nets["B"]
    assert not a.nodes & b.nodes
    (length, vias), twin = lengths_and_vias(grid, access)
    assert (length, vias) == twin and vias == 4

    # spines, the first net's nearer the pads
    spine_a = {(i, j) for layer, i, j in a.nodes if layer == 2 and j != 8}
    spine_b = {(i, j) for layer, i, j in b.nodes if layer == 2 and j != 8}
    assert spine_a == {(i, 6) for i in range(2, 9)} and spine_b == {(i, 5) for i in range(2, 9)}

    # branches on to the farther spine
    for net, columns in ((a, (2, 8)), (b, (4, 6))):
        for i in columns:
            assert {(1, i, j) for j in range(5, 9)} <= net.nodes
            assert frozenset(((2, i, 8), (1, i, 8))) in net.edges


def test_cross_quad_rows_are_joined_by_mirrored_paths():
    grid = router.Router(router.Grid(0, 0, 500, 500, 14, 20))
    # rows A B over B A: every mirror that exchanges them has A on both sides of its axis
    access = placed_pads(grid, [("A", 0, 4, 7), ("B", 0, 9, 7), ("B", 1, 4, 16), ("A", 1, 9, 16)])
    found, drawable = wiring.twin_mirrors(("A", "B"), access)
    assert found and not drawable
    assert wiring.exchanged_twins(grid, ("A", "B"), access)
    a, b = grid.nets["A"], grid.nets["B"]
    assert not a.nodes & b.nodes
    (length, vias), twin = lengths_and_vias(grid, access)
    assert (length, vias) == twin

    # joins beside the combs, mirrored
    join_a = {(i, j) for layer, i, j in a.nodes if layer == 1 and not 4 <= i <= 9}
    join_b = {(i, j) for layer, i, j in b.nodes if layer == 1 and not 4 <= i <= 9}
    assert join_a and join_b == {(13 - i, j - 1) for i, j in join_a}


def test_wide_exchanged_twins_are_refused():
    grid = router.Router(router.Grid(0, 0, 500, 500, 12, 12))
    access = placed_pads(grid, [("A", 0, 2, 8), ("B", 0, 4, 8), ("B", 0, 6, 8), ("A", 0, 8, 8)])
    grid.nets["B"].tracks = (1, 2, 1)
    with pytest.raises(wiring.WiringError, match="more than one track"):
        wiring.exchanged_twins(grid, ("A", "B"), access)
