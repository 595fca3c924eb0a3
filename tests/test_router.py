import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from genmatch import router
from genmatch.request import load_request

ROOT = Path(__file__).resolve().parents[1]


def small_router(columns=8, rows=6):
    return router.Router(router.Grid(0, 0, 500, 500, columns, rows))


def net(name, *pins, current=0.0):
    return router.Net(name, current, [[pin] for pin in pins])


# SEARCH

def test_two_nets_take_their_shortest_paths():
    grid = small_router()
    grid.add_net(net("A", (1, 1, 1), (1, 1, 4)))
    grid.add_net(net("B", (1, 3, 1), (1, 6, 1)))
    router.route_all(grid, [("A",), ("B",)], lambda r, item: r.route_net(r.nets[item[0]]))
    # A: three vertical steps on Metal2
    assert grid.nets["A"].edges == {frozenset(((1, 1, j), (1, 1, j + 1))) for j in range(1, 4)}
    # B: up to Metal3, three steps across and down again, plus one step at each lone Metal2
    # pin, which Mn.d needs
    length = sum(1 for edge in grid.nets["B"].edges if len({node[0] for node in edge}) == 1)
    vias = len(grid.nets["B"].edges) - length
    assert (length, vias) == (3 + 2, 2)


def test_a_blocked_net_stops_naming_the_net():
    grid = small_router()
    grid.add_net(net("A", (1, 1, 1), (1, 6, 4)))
    # a wall of blockages on every layer across the grid
    for layer in range(3):
        for j in range(6):
            grid.owner[(layer, 3, j)] = "#"
    with pytest.raises(router.RoutingError, match="currents.A: net A cannot be routed"):
        router.route_all(grid, [("A",)], lambda r, item: r.route_net(r.nets[item[0]]))


def test_blocked_pin_stops_naming_the_net():
    grid = small_router()
    grid.reserved[(1, 1, 1)] = "#"
    with pytest.raises(router.RoutingError, match="A: its pin"):
        grid.add_net(net("A", (1, 1, 1), (1, 6, 4)))


def test_other_nets_keep_off_a_line_end():
    grid = router.Router(router.Grid(0, 0, 440, 500, 8, 4))
    grid.add_net(net("A", (0, 1, 1), (0, 3, 1)))
    assert grid.route_net(grid.nets["A"])
    # 440 nm tracks leave less than M1.b between pads on adjacent nodes
    assert not grid.free((0, 4, 1), "B")
    assert grid.free((0, 4, 2), "B")


@pytest.mark.parametrize("on_ring", [True, False])
def test_a_drop_between_two_others_needs_the_ring_to_be_long_enough(on_ring):
    # three drops land on neighbouring nodes of the top track, so the middle one cannot grow
    grid = small_router()
    ring = {(0, i, 5) for i in range(8)} if on_ring else set()
    record = router.Net("VSS", 0.0, [[(1, i, 1)] for i in (2, 3, 4)], ring)
    grid.add_net(record)
    for i in (2, 3, 4):
        grid.commit(record, [(1, i, j) for j in range(1, 6)] + [(0, i, 5)])
    if on_ring:
        grid.pad_out(record)
    else:
        with pytest.raises(router.RoutingError, match="VSS: a Metal1 run at 1500 2500 is too short"):
            grid.pad_out(record)


def test_a_failed_route_leaves_no_cell(tmp_path, monkeypatch):
    from genmatch import wiring
    from genmatch.build import build
    monkeypatch.setattr(router.Router, "search", lambda self, *args, **kwargs: None)
    monkeypatch.setattr(wiring, "comb", lambda *args: None)
    monkeypatch.setattr(wiring, "fed_comb", lambda *args: None)
    with pytest.raises(router.RoutingError, match="currents.TAIL"):
        build(load_request(ROOT / "cells" / "pair_n_abba.yaml"), tmp_path / "out", source="test")
    assert list(tmp_path.iterdir()) == []


# WIDTH FOR CURRENT

def test_tracks_for_0_8_mA_by_hand():
    grid = router.Grid(0, 0, 440, 500, 10, 10)
    # Metal1 needs 0.8 um: 210 nm tracks 500 nm apart give 0.71 um on two, 1.21 um on three
    # Metal2 needs 0.4 um: 200 nm tracks 440 nm apart give 0.64 um on two
    assert router.tracks_for(0.8e-3, grid) == (3, 2, 2)
    assert router.tracks_for(0.3e-3, grid) == (1, 1, 1)
    assert router.tracks_for(0.36e-3 + 1e-6, grid) == (2, 1, 1)


@pytest.mark.parametrize("routed_for, passed", [(0.8e-3, True), (0.3e-3, False)])
def test_wide_net_meets_the_current_density_check(routed_for, passed):
    """Routed for 0.8 mA, the net passes the check at 0.8 mA; routed for 0.3 mA, it fails there."""
    from genmatch import checks, tech
    grid = router.Router(router.Grid(0, 0, 440, 500, 12, 10))
    wide = net("X", (1, 2, 1), (1, 8, 6), current=routed_for)
    wide.tracks = router.tracks_for(routed_for, grid.grid)
    grid.add_net(wide)
    assert grid.route_net(wide)
    layout = db.Layout()
    cell = layout.create_cell("wide")
    router.draw(layout, cell, grid, wide)
    box = router.node_box(grid.grid, (1, 2, 1), wide.tracks[1], 290)
    cell.shapes(layout.layer(*tech.METAL2_TEXT)).insert(db.Text("X", db.Trans(box.center().x, box.center().y)))
    result = checks.current_density(checks.Nets(layout, cell), {"X": 0.8e-3})
    assert result.passed is passed, result.text


# TWINS

@pytest.fixture(scope="module", params=["pair_n_abba", "pair_p_2d"])
def pair(request, tmp_path_factory):
    name = request.param
    out = tmp_path_factory.mktemp(name) / name
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", f"cells/{name}.yaml", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return name, json.loads((out / f"{name}.json").read_text())


def test_twin_paths_have_equal_length_and_vias(pair):
    name, record = pair
    assert record["twins"]
    for twin in record["twins"]:
        a, b = twin["nets"]
        assert record["routes"][a]["length"] == record["routes"][b]["length"]
        assert record["routes"][a]["vias"] == record["routes"][b]["vias"]


def test_twin_branches_follow_the_pattern(pair):
    """Each branch of a twin leaves the partner unit at the same offset, one pitch apart."""
    name, record = pair
    units = {(u["row"], u["col"]): u for u in record["units"]}
    pitch = record["routing_grid"]["pitch_x"]
    for twin in record["twins"]:
        a, b = twin["nets"]
        for row, col_a, col_b in twin["units"]:
            pins_a = sorted(acc["node"][1] for acc in record["access"]
                            if acc["net"] == a and acc["row"] == row and acc["col"] == col_a)
            pins_b = sorted(acc["node"][1] for acc in record["access"]
                            if acc["net"] == b and acc["row"] == row and acc["col"] == col_b)
            shift = (units[(row, col_b)]["x"] - units[(row, col_a)]["x"]) // pitch
            assert pins_a and [i + shift for i in pins_a] == pins_b


def test_same_request_routes_the_same(pair, tmp_path):
    name, record = pair
    out = tmp_path / name
    subprocess.run([sys.executable, "-m", "genmatch", "build", f"cells/{name}.yaml", str(out)],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    assert json.loads((out / f"{name}.json").read_text())["routes"] == record["routes"]


# EXTRACTED TWIN CAPACITANCE

@pytest.mark.parametrize("bench", ["pair_abba", "pair_2d"])
def test_twin_capacitances_match_within_two_percent(bench):
    """Each twin net's capacitance on Magic's extraction, from the pair bench at tt."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", bench, "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{bench} tt:"))
    figures = {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    for first, second in (("cinp_ff", "cinn_ff"), ("coutn_ff", "coutp_ff")):
        a, b = figures[first], figures[second]
        assert abs(a - b) <= 0.02 * min(a, b), (first, a, second, b)


# VIA BLOCKS

def test_via_block_for_two_cuts_keeps_other_nets_away():
    grid = router.Router(router.Grid(0, 0, 440, 500, 12, 10))
    x = net("X", (1, 2, 2), (1, 8, 7), current=0.45e-3)
    x.junction = router.junction_size(0.45e-3, grid.grid)
    grid.add_net(x)
    assert x.junction == 2 and grid.route_net(x)
    vias = [sorted(edge) for edge in x.edges if len({node[0] for node in edge}) == 2]
    assert vias
    for a, b in vias:
        block = router.junction(a, b, x)
        assert len(block) == 8
        for layer, i, j in block:
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                near = (layer, i + di, j + dj)
                if near not in block and grid.grid.inside(i + di, j + dj):
                    assert not grid.free(near, "Y")


def test_gaps_between_a_nets_own_via_blocks_are_filled():
    from genmatch import tech
    grid = router.Router(router.Grid(0, 0, 440, 500, 12, 10))
    x = router.Net("X", 0.45e-3, [], junction=2)
    # two vias two columns apart: their blocks of two by two nodes would be 150 apart
    path = [(1, 1, 6), (1, 1, 5), (1, 1, 4), (0, 1, 4), (0, 2, 4), (0, 3, 4), (1, 3, 4), (1, 3, 5), (1, 3, 6)]
    grid.nets["X"] = x
    grid.commit(x, path)
    layout = db.Layout()
    cell = layout.create_cell("blocks")
    router.draw(layout, cell, grid, x)
    for layer, space in ((tech.METAL1, tech.M1_SPACE), (tech.METAL2, tech.MN_SPACE)):
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        assert drawn.space_check(space).is_empty() and drawn.notch_check(space).is_empty()
    assert db.Region(cell.begin_shapes_rec(layout.layer(*tech.VIA1))).count() == 4
