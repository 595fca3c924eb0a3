import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from genmatch import block_placement, block_request, block_routing
from genmatch import router as grid_router
from genmatch import tech
from genmatch.block import write_layout
from genmatch.fields import RequestError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DESIGN = ROOT / "designs" / "discriminator" / "discriminator.yaml"
CELLS = BUILD / "designs" / "discriminator" / "cells"
GDS = BUILD / "designs" / "discriminator" / "discriminator.gds"
LEF = BUILD / "designs" / "discriminator" / "discriminator.lef"
HASHES = ROOT / "tests" / "cases" / "blocks" / "cell_gds_sha256.txt"


def built_block():
    if not GDS.is_file() or not LEF.is_file():
        pytest.fail("the discriminator layout is not built; run make first")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("discriminator")


# CELLS UNCHANGED BY THE LAYER STACK

def test_every_cell_builds_as_before_the_layer_stack():
    lines = [line.split() for line in HASHES.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 32
    for digest, name in lines:
        path = BUILD / name
        if not path.is_file():
            pytest.fail(f"{path} is not built; run make first")
        assert hashlib.sha256(path.read_bytes()).hexdigest() == digest, name


# BLOCK LAYOUT

def test_block_build_is_deterministic(tmp_path):
    """Once by the command as make runs it, once in this process; both equal the GDS that make built."""
    block = block_request.load_block(DESIGN)
    if not (CELLS / "disc_caps" / "disc_caps.gds").is_file():
        pytest.fail("the discriminator's cells are not built; run make first")
    first = tmp_path / "first"
    shutil.copytree(CELLS, first / "cells")
    result = subprocess.run([sys.executable, "-m", "genmatch", "block", "--layout", str(DESIGN), str(first)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    second = write_layout(block, CELLS, tmp_path / "second", f"{DESIGN} by python3 -m genmatch block")
    assert (first / "discriminator.gds").read_bytes() == second.read_bytes() == GDS.read_bytes()
    lef = [(folder / "discriminator.lef").read_text().splitlines()[1:] for folder in (first, tmp_path / "second")]
    assert lef[0] == lef[1]


def test_cells_sit_in_their_slots_on_the_grid_unchanged():
    layout, top = built_block()
    block = block_request.load_block(DESIGN)
    placed = {}
    for instance in top.each_inst():
        trans = instance.trans
        assert trans.rot == 0 and not trans.is_mirror()
        assert trans.disp.x % tech.GRID == 0 and trans.disp.y % tech.GRID == 0
        placed[instance.cell.name] = (trans.disp, instance.cell)
    assert sorted(placed) == sorted(i.cell for i in block.instances.values())
    for instance in block.instances.values():
        own = db.Layout()
        own.read(str(CELLS / instance.cell / f"{instance.cell}.gds"))
        cell = placed[instance.cell][1]
        assert cell.bbox() == own.cell(instance.cell).bbox()
        for layer in (tech.METAL1, tech.METAL3, tech.MIM, tech.TOPMETAL1):
            mine = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
            theirs = db.Region(own.cell(instance.cell).begin_shapes_rec(own.layer(*layer)))
            assert (mine ^ theirs).is_empty(), (instance.cell, layer)

    # rows bottom to top, columns left to right, each row centred within the pin shift
    rows = {}
    for instance in block.instances.values():
        disp, cell = placed[instance.cell]
        rows.setdefault(instance.slot[0], []).append((instance.slot[1], disp, cell.bbox()))
    axis = None
    bottoms = []
    for row in sorted(rows):
        cells = sorted(rows[row], key=lambda c: c[0])
        xs = [disp.x for _, disp, _ in cells]
        assert xs == sorted(xs)
        left, right = cells[0][1].x, cells[-1][1].x + cells[-1][2].width()
        axis = axis if axis is not None else (left + right) / 2
        assert abs((left + right) / 2 - axis) <= 2 * block_placement.SHIFT
        bottoms.append(min(disp.y for _, disp, _ in cells))
    assert bottoms == sorted(bottoms)


def test_lef_has_every_port_and_probed_net_and_the_block_size():
    layout, top = built_block()
    text = LEF.read_text()
    block = block_request.load_block(DESIGN)
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()
    assert [round(float(v) / tech.DBU) for v in size] == [top.bbox().width(), top.bbox().height()]
    assert top.bbox().left == 0 and top.bbox().bottom == 0
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == list(block.ports) + list(block.labels)
    labels = set()
    for layer in (tech.METAL3_TEXT, tech.METAL4_TEXT, tech.METAL5_TEXT):
        for shape in top.shapes(layout.layer(*layer)).each():
            labels.add(shape.text.string)
    assert labels == set(pins)


def test_top_plate_straps_leave_the_mim_with_a_topvia1_on_metal5():
    layout, top = built_block()
    vias = db.Region(top.shapes(layout.layer(*tech.TOPVIA1)))
    landings = db.Region(top.shapes(layout.layer(*tech.METAL5)))
    mim = db.Region(top.begin_shapes_rec(layout.layer(*tech.MIM)))
    # FILT, PLATEP, PLATEN, INV1 and HOLDDELAY from the capacitor cell, RSTDELAY from the reset delay's cell
    assert vias.count() == 6
    assert (vias - landings.sized(-tech.TOPVIA1_M5_ENC)).is_empty()
    assert vias.interacting(mim).is_empty()


# ROUTING PIECES

def small_router():
    grid = grid_router.Grid(0, 0, block_placement.PITCH, block_placement.PITCH, 10, 10)
    return grid_router.Router(grid, grid_router.BLOCK_STACK)


def test_reserve_gives_overlapping_nodes_to_the_owner_and_near_ones_to_no_net():
    router = small_router()
    block_routing.reserve(router, 0, db.Region(db.Box(1900, 1900, 3100, 2100)), "A")
    assert router.reserved[(0, 4, 4)] == "A"
    assert router.reserved[(0, 6, 4)] == "A"
    assert (0, 4, 5) not in router.reserved


def test_reserve_at_the_spacing_and_just_inside_it():
    # the pad of node 7 starts at 3355
    router = small_router()
    block_routing.reserve(router, 0, db.Region(db.Box(1900, 1900, 3145, 2100)), "A")
    assert (0, 7, 4) not in router.reserved
    router = small_router()
    block_routing.reserve(router, 0, db.Region(db.Box(1900, 1900, 3150, 2100)), "A")
    assert router.reserved[(0, 7, 4)] == "#"


def test_two_owners_near_one_node_leave_it_to_no_net():
    for first, second in (("A", "B"), ("B", "A")):
        router = small_router()
        block_routing.reserve(router, 0, db.Region(db.Box(1900, 1900, 2100, 2100)), first)
        block_routing.reserve(router, 0, db.Region(db.Box(2300, 1900, 2500, 2100)), second)
        assert router.reserved[(0, 4, 4)] == "#"
        assert router.reserved[(0, 5, 4)] == second


def test_net_order_puts_twins_first_then_larger_currents():
    class Block:
        nets = {"A": [], "B": [], "C": [], "D": []}
        twins = [("B", "D")]
        quiet = ()
    for high, low in (("A", "C"), ("C", "A")):
        Block.currents = {high: 2e-3, low: 1e-6, "B": 1e-4, "D": 0.0}
        assert block_routing.order_of(Block) == ["B", "D", high, low]


def test_net_order_puts_quiet_nets_after_twins_before_larger_currents():
    class Block:
        nets = {"A": [], "B": [], "C": [], "D": [], "E": []}
        twins = [("B", "D")]
        quiet = ("E",)
        currents = {"A": 2e-3, "B": 1e-4, "C": 1e-3, "D": 0.0, "E": 1e-6}
    assert block_routing.order_of(Block) == ["B", "D", "E", "A", "C"]


def twin_router():
    router = block_routing.BlockRouter(grid_router.Grid(0, 0, block_placement.PITCH, block_placement.PITCH, 20, 20),
                                       grid_router.BLOCK_STACK)
    router.twin = {"P": "N", "N": "P"}
    router.owner[(0, 4, 4)] = "P"
    router.owner[(1, 6, 6)] = "X"
    return router


def test_twin_keeps_its_quiet_tracks_from_other_nets_on_each_layer():
    quiet = block_request.QUIET_TRACKS
    router = twin_router()
    assert router.free((0, 4, 3), "P")
    # horizontal layer: rows apart, at the limit and one past it
    assert not router.free((0, 4, 4 + quiet), "X") and not router.free((0, 4, 4 - quiet), "Y")
    assert router.free((0, 4, 4 + quiet + 1), "X") and router.free((0, 5, 5), "X")
    # vertical layer: columns apart, the twin net near another net either way
    assert not router.free((1, 6 + quiet, 6), "P") and not router.free((1, 6 - quiet, 6), "N")
    assert router.free((1, 6 + quiet + 1, 6), "P") and router.free((1, 6, 7), "P")
    assert router.free((1, 7, 6), "Y")


def test_twins_keep_their_quiet_tracks_from_each_other_off_their_pins():
    quiet = block_request.QUIET_TRACKS
    router = twin_router()
    assert not router.free((0, 4, 5), "N") and not router.free((0, 4, 4 - quiet), "N")
    assert router.free((0, 4, 4 + quiet + 1), "N")
    router.reserved[(0, 4, 5)] = "N"
    assert router.free((0, 4, 5), "N")


def test_twin_keeps_its_quiet_tracks_from_pins_of_other_nets():
    quiet = block_request.QUIET_TRACKS
    router = twin_router()
    router.reserved[(0, 10, 10)] = "X"
    router.reserved[(1, 14, 14)] = "#"
    for net in ("P", "N"):
        assert not router.free((0, 10, 10 + quiet), net) and not router.free((0, 10, 10 - quiet), net)
        assert router.free((0, 10, 10 + quiet + 1), net) and router.free((0, 11, 11), net)
        assert router.free((1, 15, 14), net)
    assert router.free((0, 10, 11), "Y")
    router.reserved[(0, 10, 12)] = "P"
    assert router.free((0, 10, 12), "P") and not router.free((0, 10, 13), "P")


def test_quiet_net_keeps_its_quiet_tracks_from_every_other_net():
    quiet = block_request.QUIET_TRACKS
    router = twin_router()
    router.quiet = frozenset({"Q"})
    router.owner[(0, 10, 10)] = "Q"
    for net in ("X", "P"):
        assert not router.free((0, 10, 10 + quiet), net) and router.free((0, 10, 10 + quiet + 1), net)
    router.owner[(2, 10, 10)] = "X"
    assert not router.free((2, 10, 10 - quiet), "Q") and router.free((2, 10, 10 - quiet - 1), "Q")
    assert router.free((2, 10, 10 - quiet), "Y")


def plain_router():
    return block_routing.BlockRouter(grid_router.Grid(0, 0, block_placement.PITCH, block_placement.PITCH, 20, 20),
                                     grid_router.BLOCK_STACK)


def test_shield_keeps_other_nets_off_a_quiet_net_wiring_on_every_layer():
    router = plain_router()
    router.reserved[(0, 4, 6)] = "X"
    block_routing.shield(router, db.Region(db.Box(1900, 1900, 2100, 3100)), "Q")
    margin = block_routing.SHIELD_MARGIN // block_placement.PITCH
    for layer in range(3):
        assert not router.free((layer, 4, 5), "Y") and router.free((layer, 4, 5), "Q")
        assert not router.free((layer, 4 + margin, 4), "Y")
        assert router.free((layer, 4 + margin + 1, 4), "Y") and router.free((layer, 4, 6 + margin + 1), "Y")
    # a pin keeps its owner, and a node that two quiet nets claim is for both
    assert (0, 4, 6) not in router.shield
    block_routing.shield(router, db.Region(db.Box(1900, 1900, 2100, 2100)), "R")
    assert router.free((1, 4, 4), "Q") and router.free((1, 4, 4), "R") and not router.free((1, 4, 4), "Y")


def test_shield_of_a_wide_net_covers_its_whole_footprint():
    router = plain_router()
    block_routing.shield(router, db.Region(db.Box(1900, 1900, 2100, 2100)), "Q")
    record = grid_router.Net("Y", 0.0, [])
    record.tracks = (2, 2, 2)
    router.add_net(record)
    assert not router.free((1, 2, 4), "Y") and router.free((1, 1, 4), "Y")


def test_cell_wiring_reads_routes_and_access_nodes(tmp_path):
    record = {"routing_grid": {"x0": 100, "y0": 200, "pitch_x": 440, "pitch_y": 500},
              "routes": {"G": {"edges": [[[1, 2, 3], [1, 2, 5]]]}},
              "access": [{"net": "H", "node": [0, 1, 1]}]}
    path = tmp_path / "cell.json"
    path.write_text(__import__("json").dumps(record))
    wiring = block_placement.cell_wiring(path)
    half = max(grid_router.TRACK_WIDTH) // 2
    assert wiring["G"].bbox() == db.Box(980 - half, 1700 - half, 980 + half, 2700 + half)
    assert wiring["H"].bbox() == db.Box(540 - half, 700 - half, 540 + half, 700 + half)


def test_cell_wiring_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RequestError, match="no route record"):
        block_placement.cell_wiring(tmp_path / "none.json")
    path = tmp_path / "cell.json"
    path.write_text('{"routing_grid": {"x0": 0}}')
    with pytest.raises(RequestError, match="garbled route record"):
        block_placement.cell_wiring(path)


def routed_twins(lengths):
    """P and N on Metal4 column 5 and 15 from row 2, of the given lengths in pitches."""
    router = block_routing.BlockRouter(grid_router.Grid(0, 0, block_placement.PITCH, block_placement.PITCH, 20, 20),
                                       grid_router.BLOCK_STACK)
    router.twin = {"P": "N", "N": "P"}
    for net, column, length in zip(("P", "N"), (5, 15), lengths):
        record = grid_router.Net(net, 0.0, [[(1, column, 2)]])
        router.add_net(record)
        router.commit(record, [(1, column, 2 + k) for k in range(length + 1)])
    return router


def test_balance_gives_the_shorter_twin_as_much_wire_either_way_round():
    for lengths in ((3, 7), (7, 3)):
        router = routed_twins(lengths)
        block_routing.balance(router, "P", "N")
        assert block_routing.run_lengths(router.nets["P"]) == block_routing.run_lengths(router.nets["N"]) == {1: 7}


def test_stretch_reports_the_pitches_it_found_no_room_for():
    router = routed_twins((3, 3))
    router.reserved[(1, 5, 10)] = "#"
    for layer in (0, 2):
        for column in range(20):
            router.reserved[(layer, column, 5)] = "#"
            for row in range(20):
                router.reserved.setdefault((layer, column, row), "#")
    # P runs rows 2 to 5 and may grow down to row 0 and up to row 9: six pitches, the seventh has no room
    assert block_routing.stretch(router, router.nets["P"], 1, 6) == 0
    assert block_routing.run_lengths(router.nets["P"]) == {1: 9}
    assert block_routing.stretch(router, router.nets["P"], 1, 1) == 1


def test_lef_pins_read_layers_and_boxes():
    text = ("  PIN A\n    PORT\n      LAYER Metal3 ;\n        RECT 0.1 0.2 1.5 0.4 ;\n    END\n  END A\n"
            "  PIN B\n    PORT\n      LAYER TopMetal1 ;\n        RECT 1 2 3 4 ;\n        RECT 5 6 7 8 ;\n    END\n  END B\n")
    pins = block_placement.lef_pins(text)
    assert pins["A"] == ("Metal3", [db.Box(100, 200, 1500, 400)])
    assert pins["B"][0] == "TopMetal1" and len(pins["B"][1]) == 2


def test_lef_pin_on_two_layers_fails():
    text = ("  PIN A\n    PORT\n      LAYER Metal3 ;\n        RECT 0 0 1 1 ;\n      LAYER Metal2 ;\n"
            "        RECT 0 0 1 1 ;\n    END\n  END A\n")
    with pytest.raises(RequestError):
        block_placement.lef_pins(text)


def test_missing_cell_layout_fails(tmp_path):
    block = block_request.load_block(DESIGN)
    with pytest.raises(RequestError) as caught:
        write_layout(block, tmp_path, tmp_path / "out", "test")
    assert "is not built" in str(caught.value)
    assert not (tmp_path / "out" / "discriminator.gds").exists()

