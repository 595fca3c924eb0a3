import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from genmatch import block_placement, block_request
from genmatch import tech
from genmatch.block import build_layout, write_layout
from genmatch.fields import RequestError, RequestLoader
from test_legal_requests import CONFIG

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
TRIO = CASES / "adjacent_trio.yaml"
OUT = Path("build") / "adjacency"
TIGHT = Path("build") / "adjacency_tight"
CELLS = ["nmos_gate_020", "nmos_one_finger_abba", "pmos_short_gate_mirror_1to2", "pmos_odd_mirror", "caps_two_rows",
         "nmos_odd_1to4"]

# Each good block, with its pairs of neighbours: (low, high, axis, rule that sets the spacing, the
# rule's value in um from the kit's SG13G2 Layout Rules).
BLOCKS = {
    "adjacent_caps": [("pair", "caps", "x", "pSD.b", 0.31)],
    "adjacent_trio": [("pair", "pair2", "x", "pSD.b", 0.31), ("pair2", "load", "y", "NW.f", 0.24)],
    "adjacent_wells": [("pair", "load", "x", "NW.f", 0.24), ("load", "source", "x", "NW.b", 0.62)],
    "adjacent_wells_apart": [("pair", "load", "x", "NW.f", 0.24), ("load", "source", "x", "NW.b1", 1.8)],
}

BLOCK_CELL = """
[[cell]]
name = "{name}"
layout = "{out}/{name}.gds"
schematic = "{out}/{name}.spice"
"""


def trio_data():
    return yaml.load(TRIO.read_text(), Loader=RequestLoader)


def error_of(edit):
    data = trio_data()
    edit(data["instances"])
    with pytest.raises(RequestError) as caught:
        block_request.parse_block(data, CASES)
    return caught.value


# REQUEST

def test_adjacency_is_placed_from_the_origin_each_cell_after_its_neighbour():
    assert block_request.load_block(TRIO).order == ("pair", "pair2", "load")
    data = trio_data()
    data["instances"] = dict(reversed(list(data["instances"].items())))
    block = block_request.parse_block(data, CASES)
    assert block.order == ("pair", "pair2", "load")
    assert block.instances["load"].place == ("above", "pair2", "left") and block.instances["load"].slot is None
    assert block.instances["pair2"].place == ("beside", "pair", "bottom")
    assert block.instances["pair"].place == ("origin", None, None)


def test_slot_blocks_have_no_order():
    assert block_request.load_block(CASES / "amp.yaml").order == ()


def place(name, value):
    return lambda instances: instances[name].update(place=value)


def with_slot(name, value):
    return lambda instances: instances[name].update(slot=value)


@pytest.mark.parametrize("edit, field, words", [
    (place("load", {"above": "pair3"}), "instances.load.place", "no instance pair3"),
    (place("pair2", {"beside": "pair2"}), "instances.pair2.place", "beside itself"),
    (place("load", {"above": "load"}), "instances.load.place", "above itself"),
    (place("pair2", {"beside": "load"}), "instances.pair2.place", "pair2, load, pair2 form a cycle"),
    (place("pair", {"beside": "load"}), "instances.pair.place", "form a cycle"),
    (place("pair2", "origin"), "instances.pair2.place", "pair is at the origin already"),
    (place("pair2", "beside"), "instances.pair2.place", "must be origin"),
    (place("pair2", None), "instances.pair2.place", "must be origin"),
    (place("pair2", ["beside", "pair"]), "instances.pair2.place", "must be origin"),
    (place("pair2", {}), "instances.pair2.place", "must be origin"),
    (place("pair2", {"next": "pair"}), "instances.pair2.place", "must be origin"),
    (place("pair2", {"beside": "pair", "above": "pair"}), "instances.pair2.place", "must be origin"),
    (place("pair2", {"beside": 3}), "instances.pair2.place", "must be an identifier"),
    (place("pair2", {"beside": ["pair"]}), "instances.pair2.place", "must be an identifier"),
    (place("pair2", {"align": "top"}), "instances.pair2.place", "must be origin"),
    (place("pair2", {"beside": "pair", "align": "left"}), "instances.pair2.place",
     "align beside a neighbour must be bottom, middle, top, got 'left'"),
    (place("load", {"above": "pair2", "align": "top"}), "instances.load.place",
     "align above a neighbour must be left, middle, right, got 'top'"),
    (place("load", {"above": "pair2", "align": None}), "instances.load.place", "got None"),
    (with_slot("pair2", [0, 1]), "instances.pair2.place", "not both"),
    (lambda i: i["pair"].pop("place"), "instances.pair.slot", "give a slot or a place"),
    (lambda i: (i["pair"].pop("place"), i["pair"].update(slot=[0, 0])), "instances.pair2.place", "pair has a slot"),
])
def test_bad_place_is_refused_with_its_field(edit, field, words):
    error = error_of(edit)
    assert error.field == field
    assert words in str(error)


def test_request_naming_a_missing_neighbour_is_refused():
    with pytest.raises(RequestError) as caught:
        block_request.load_block(CASES / "adjacent_missing_neighbour.yaml")
    assert caught.value.field == "instances.load.place"
    assert "no instance pair3" in str(caught.value)


# SPACING

def outline(outer, width=20000, height=10000):
    """A stand-in for a read cell: only its size and the bounding boxes of its layers."""
    placed = block_placement.Placed(block_request.Instance("x", "x", None, ()), None, width, height, 0, {})
    placed.outer = {layer: db.Box(*box) for layer, box in outer.items()}
    return placed


PTAP = {"Activ": (100, 100, 19900, 9900), "pSD": (0, 0, 20000, 10000), "P+Activ": (100, 100, 19900, 9900),
        "Metal1": (100, 100, 19900, 9900)}
NTAP = {"Activ": (400, 400, 19600, 9600), "NWell": (0, 0, 20000, 10000), "Metal1": (400, 400, 19600, 9600)}


class Nets:
    """A block that puts the ports of each instance on one net, by instance."""

    def __init__(self, nets):
        self.nets = nets

    def net_of(self, instance, port):
        return self.nets[instance]


def spacing(low, high, axis="x", nets=("VDD", "VDD")):
    low, high = outline(low), outline(high)
    low.instance = block_request.Instance("low", "x", None, ())
    high.instance = block_request.Instance("high", "x", None, ())
    low.wells = high.wells = frozenset({"VDD"})
    return block_placement.ring_spacing(Nets(dict(zip(("low", "high"), nets))), low, high, axis)


def test_ring_spacing_by_kind_of_ring_in_both_orders():
    assert spacing(PTAP, PTAP) == (310, "pSD.b")
    assert spacing(PTAP, NTAP) == spacing(NTAP, PTAP) == (140, "NW.f")
    assert spacing(NTAP, NTAP) == (620, "NW.b")
    assert spacing(NTAP, NTAP, nets=("VDD", "VDDB")) == (1800, "NW.b1")
    assert spacing(PTAP, NTAP, "y") == spacing(NTAP, PTAP, "y") == (140, "NW.f")


def test_ring_spacing_takes_the_wider_metal_beyond_the_tap():
    wide = dict(PTAP, Metal1=(0, 0, 20000, 10000))
    assert spacing(wide, wide) == (310, "pSD.b")
    top = dict(PTAP, TopMetal1=(0, 0, 19000, 10000))
    assert spacing(top, top) == (1640 - 1000, "TM1.b")
    assert spacing(PTAP, top) == (310, "pSD.b")


def test_ring_spacing_reads_the_far_side_of_the_low_cell_only():
    lopsided = dict(PTAP, pSD=(-500, 0, 19800, 10000))
    assert spacing(lopsided, PTAP) == (110, "pSD.b")
    assert spacing(PTAP, lopsided) == (310 + 500, "pSD.b")


def at(outer, name, x, y):
    placed = outline(outer)
    placed.instance, placed.x, placed.y = block_request.Instance(name, "x", None, ()), x, y
    return placed


@pytest.mark.parametrize("x, y, found", [
    (20310, 0, (310, 310, "pSD.b")),
    (20305, 0, (305, 310, "pSD.b")),
    (20000, 0, (0, 310, "pSD.b")),
    (20100, 10400, (400, 310, "pSD.b")),
    (20400, 10100, (400, 310, "pSD.b")),
    (20100, 10200, (200, 310, "pSD.b")),
    (20200, 10100, (200, 310, "pSD.b")),
    (19000, 9000, (-1000, 0, None)),
    (19000, 9500, (-500, 0, None)),
])
def test_clearance_takes_the_axis_that_lies_apart_by_most_in_both_orders(x, y, found):
    one, other = at(PTAP, "one", 0, 0), at(PTAP, "other", x, y)
    block = Nets({"one": None, "other": None})
    assert block_placement.clearance(block, one, other) == block_placement.clearance(block, other, one) == found


# BUILT BLOCKS

def build_cell(name):
    return subprocess.run([sys.executable, "-m", "genmatch", "build", str(CASES.parent / "request" / f"{name}.yaml"),
                           str(OUT / "cells" / name)], cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def cells():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(build_cell, CELLS))
    for name, result in zip(CELLS, results):
        if result.returncode != 0:
            pytest.fail(f"{name} does not build: {result.stderr[-2000:]}")
    return ROOT / OUT / "cells"


@pytest.fixture(scope="module")
def built(cells):
    for name in BLOCKS:
        result = subprocess.run([sys.executable, "-m", "genmatch", "block", "--layout", str(CASES / f"{name}.yaml"),
                                 str(OUT)], cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            pytest.fail(f"{name} does not build: {result.stderr[-2000:]}")
    return ROOT / OUT


def instance_regions(path, block):
    """Each instance's outline and its regions on the ring layers, in the block's frame, by instance."""
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    names = {instance.cell: name for name, instance in block.instances.items()}
    for instance in layout.cell(block.name).each_inst():
        cell, trans = instance.cell, instance.trans

        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().transformed(trans)

        activ, psd, well = region(tech.ACTIV), region(tech.PSD), region(tech.NWELL)
        found[names[cell.name]] = {"outline": cell.bbox().transformed(trans), "pSD": psd, "NWell": well,
                                   "P+Activ": (activ & psd) - well}
    return found


def distance(one, other):
    """The least distance between two regions, on the 5 nm grid, found by separation checks."""
    for space in range(0, 5000, tech.GRID):
        if not one.separation_check(other, space + tech.GRID).is_empty():
            return space
    raise AssertionError("the regions lie 5 um or more apart")


RULE_LAYERS = {"pSD.b": ("pSD", "pSD"), "NW.f": ("P+Activ", "NWell"), "NW.b": ("NWell", "NWell"),
               "NW.b1": ("NWell", "NWell")}


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_each_cell_sits_at_the_ring_spacing_from_its_neighbour(built, name):
    block = block_request.load_block(CASES / f"{name}.yaml")
    placed = block_placement.place_cells(block, built / "cells")
    drawn = instance_regions(built / f"{name}.gds", block)
    origin = block.order[0]
    for instance, p in placed.items():
        assert p.x % tech.GRID == 0 and p.y % tech.GRID == 0
        assert drawn[instance]["outline"].p1 - drawn[origin]["outline"].p1 == db.Vector(
            p.x - placed[origin].x, p.y - placed[origin].y)
        assert 0 <= p.shift < block_placement.PITCH
    for low, high, axis, rule, value in BLOCKS[name]:
        space, found = block_placement.ring_spacing(block, placed[low], placed[high], axis)
        assert found == rule
        one, other = drawn[low]["outline"], drawn[high]["outline"]
        gap = other.left - one.right if axis == "x" else other.bottom - one.top
        assert placed[high].shift == 0, "the case no longer lands on the block grid unshifted"
        assert gap == space + placed[high].shift
        first, second = RULE_LAYERS[rule]
        measured = min(distance(drawn[low][a], drawn[high][b]) for a, b in ((first, second), (second, first))
                       if not drawn[low][a].is_empty() and not drawn[high][b].is_empty())
        assert measured == round(value / tech.DBU), (low, high, rule, measured)


@pytest.mark.parametrize("name, value, axis, offset", [
    ("pair2", {"beside": "pair", "align": "middle"}, "y", lambda one, other: (one.height - other.height) // 2),
    ("pair2", {"beside": "pair", "align": "top"}, "y", lambda one, other: one.height - other.height),
    ("load", {"above": "pair2", "align": "middle"}, "x", lambda one, other: (one.width - other.width) // 2),
    ("load", {"above": "pair2", "align": "right"}, "x", lambda one, other: one.width - other.width),
])
def test_align_moves_a_cell_along_its_neighbour(built, name, value, axis, offset):
    data = trio_data()
    data["instances"][name]["place"] = value
    block = block_request.parse_block(data, CASES)
    placed = block_placement.place_cells(block, built / "cells")
    cell, neighbour = placed[name], placed[block.instances[name].place[1]]
    moved = getattr(cell, axis) - getattr(neighbour, axis) - offset(neighbour, cell)
    assert moved in (range(0, block_placement.PITCH, tech.GRID) if axis == "y"
                     else range(-block_placement.SHIFT, block_placement.SHIFT, tech.GRID))
    assert offset(neighbour, cell) != 0


def signoff_items(config_path, out, names, only):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    config = ROOT / config_path
    config.write_text(CONFIG.format(cells=", ".join(f'"{n}"' for n in names), out=(OUT / "cells").as_posix(),
                                    first=names[0])
                      + "".join(BLOCK_CELL.format(name=n, out=out.as_posix()) for n in names))
    result = subprocess.run(["signoff", "run", str(config_path), "--only", only], cwd=ROOT, capture_output=True,
                            text=True, timeout=1200)
    report = ROOT / "build" / "signoff" / config.stem / "report.json"
    if not report.is_file():
        pytest.fail(f"signoff wrote no report: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    checks = json.loads(report.read_text())["checks"]
    items = []
    for check in only.split(","):
        if check not in checks:
            pytest.fail(f"signoff report has no {check} section")
        items += [(check, item) for item in checks[check]["items"]]
    return items


def test_adjacent_blocks_are_drc_and_lvs_clean(built):
    names = sorted(BLOCKS)
    items = signoff_items(OUT / "adjacency.toml", OUT, names, "drc,lvs")
    for check in ("drc", "lvs"):
        assert {item["name"].split("/")[0] for c, item in items if c == check} == set(names), check
    failed = [f"{check} {item['name']}: {item['text']}" for check, item in items if item["status"] != "pass"]
    assert not failed, "\n".join(failed)


def test_one_grid_step_closer_fails_drc_on_the_rule_that_set_the_spacing(built, monkeypatch):
    """Beside neighbours moved 5 nm closer than the spacing; the track grid takes an above neighbour back."""
    ring_spacing = block_placement.ring_spacing

    def closer(block, low, high, axis):
        space, rule = ring_spacing(block, low, high, axis)
        return (space - tech.GRID if axis == "x" else space), rule

    monkeypatch.setattr(block_placement, "ring_spacing", closer)
    names = sorted(BLOCKS)
    for name in names:
        block = block_request.load_block(CASES / f"{name}.yaml")
        placed = block_placement.place_cells(block, built / "cells")
        assert all(p.shift == 0 for p in placed.values())
        write_layout(block, built / "cells", ROOT / TIGHT, "tests/test_block_placement.py")
        shutil.copy(built / f"{name}.spice", ROOT / TIGHT / f"{name}.spice")
    items = signoff_items(TIGHT / "adjacency_tight.toml", TIGHT, names, "drc")
    failed = {item["name"] for _, item in items if item["status"] != "pass"}
    assert failed == {f"{name}/{rule}" for name in names for _, _, axis, rule, _ in BLOCKS[name] if axis == "x"}


@pytest.mark.parametrize("case, field, words", [
    ("adjacent_overlap", "instances.load.place", "load overlaps pair2"),
    ("adjacent_too_close", "instances.source.place",
     "source comes within 0.115 um of pair2, whose rings need 0.14 um (NW.f)"),
    ("adjacent_caps_facing", "instances.left.place", "the access to its pin TOP comes within 1.64 um of "
                                                     "TopMetal1 of right"),
])
def test_cells_that_overlap_come_too_close_or_reach_a_neighbour_are_refused(built, tmp_path, case, field, words):
    with pytest.raises(RequestError) as caught:
        build_layout(block_request.load_block(CASES / f"{case}.yaml"), built / "cells")
    assert caught.value.field == field
    assert words in str(caught.value)

    out = tmp_path / "out"
    shutil.copytree(built / "cells", out / "cells")
    result = subprocess.run([sys.executable, "-m", "genmatch", "block", "--layout", str(CASES / f"{case}.yaml"),
                             str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"error: {field}:"), result.stderr
    assert not list(out.glob("*.gds")) and not list(out.glob("*.spice"))


# A legal cell whose Metal3 pins do not share one track grid cannot join a block yet.
@pytest.mark.xfail(reason="listed miss: the block reads nmos_odd_1to4 and refuses it with its Metal3 pins not on "
                          "one track grid, though the cell builds and signs off on its own", raises=AssertionError,
                   strict=True)
def test_a_legal_cell_with_pins_on_two_grids_joins_a_block(cells):
    try:
        build_layout(block_request.load_block(CASES / "adjacent_odd_mirror.yaml"), ROOT / OUT / "cells")
    except RequestError as error:
        raise AssertionError(f"refused: {error}") from None
