import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from genmatch import block_request, checks, guard_ring, router, tech, wiring
from genmatch.fields import RequestError, RequestLoader
from genmatch.leaves import MosLeaf
from genmatch.placement import DUMMY
from genmatch.request import load_request, parse_request, strip_current

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "request"


def layout_with(wires, cuts=()):
    """A cell of labelled wires: (net, layer, box) each, plus cut boxes (layer, box)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("cd")
    texts = {drawing: text for _, drawing, text in checks.METALS}
    for net, layer, box in wires:
        top.shapes(layout.layer(*layer)).insert(box)
        if net:
            top.shapes(layout.layer(*texts[layer])).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    for layer, box in cuts:
        top.shapes(layout.layer(*layer)).insert(box)
    return checks.Nets(layout, top)


def judged(wires, currents, cuts=()):
    return checks.current_density(layout_with(wires, cuts), currents)


# WIDTH BY HAND: 0.8 mA at 1 mA/um on Metal1 and 2 mA/um on Metal2

@pytest.mark.parametrize("layer, width, passed", [
    (tech.METAL1, 800, True), (tech.METAL1, 795, False),
    (tech.METAL2, 400, True), (tech.METAL2, 395, False),
])
def test_width_for_0_8_mA(layer, width, passed):
    result = judged([("X", layer, db.Box(0, 0, 20000, width))], {"X": 0.8e-3})
    assert result.passed is passed, result.text
    if not passed:
        assert f"X has {'Metal1' if layer == tech.METAL1 else 'Metal2'} {width} wide" in result.text


def test_narrow_lines_carry_their_own_limit():
    # Metal2 up to 0.3 um carries 0.6 mA, so 0.6 mA needs only the minimum width
    assert judged([("X", tech.METAL2, db.Box(0, 0, 20000, 200))], {"X": 0.6e-3}).passed
    assert not judged([("X", tech.METAL2, db.Box(0, 0, 20000, 200))], {"X": 0.61e-3}).passed


def test_worse_net_first_in_both_orders():
    # X misses 10 % of 400 nm and Y 20 %
    wires = [("X", tech.METAL2, db.Box(0, 0, 20000, 360)), ("Y", tech.METAL2, db.Box(0, 2000, 20000, 2320))]
    for order in (("X", "Y"), ("Y", "X")):
        currents = {name: 0.8e-3 for name in order}
        result = judged(wires, currents)
        assert not result.passed
        assert result.text.index("Y has") < result.text.index("X has")
    wires = [("X", tech.METAL2, db.Box(0, 0, 20000, 320)), ("Y", tech.METAL2, db.Box(0, 2000, 20000, 2360))]
    result = judged(wires, {"X": 0.8e-3, "Y": 0.8e-3})
    assert result.text.index("X has") < result.text.index("Y has")


def test_via_junction_cuts():
    # 0.8 mA at 0.4 mA a cut needs two Via1 cuts
    m1 = ("X", tech.METAL1, db.Box(0, 0, 2000, 800))
    m2 = (None, tech.METAL2, db.Box(0, 0, 2000, 800))
    one = [(tech.VIA1, db.Box(100, 100, 290, 290))]
    two = one + [(tech.VIA1, db.Box(510, 100, 700, 290))]
    result = judged([m1, m2], {"X": 0.8e-3}, one)
    assert not result.passed and "1 Via1 cuts" in result.text
    assert judged([m1, m2], {"X": 0.8e-3}, two).passed


def test_net_without_declared_current_fails():
    result = judged([("X", tech.METAL1, db.Box(0, 0, 20000, 800)), ("Z", tech.METAL1, db.Box(0, 2000, 20000, 2800))],
                    {"X": 0.8e-3})
    assert not result.passed and "Z has no declared current" in result.text


def test_declared_net_without_label_fails():
    result = judged([("X", tech.METAL1, db.Box(0, 0, 20000, 800))], {"X": 0.8e-3, "W": 1e-6})
    assert not result.passed and "W has a declared current but no label" in result.text


def test_cell_without_wires_fails():
    result = judged([], {})
    assert not result.passed


def test_narrowest_width_is_reported_in_both_orders():
    narrow = [("X", tech.METAL1, db.Box(0, 0, 5000, 250)), ("X", tech.METAL1, db.Box(0, 250, 300, 3000)),
              ("X", tech.METAL1, db.Box(300, 2700, 5000, 3000))]
    for boxes in (narrow, narrow[::-1]):
        result = judged(boxes, {"X": 0.8e-3})
        assert not result.passed and "X has Metal1 250 wide where" in result.text


# METAL4 TO TOPMETAL1

def test_metal4_leg_with_one_via3_at_0_8_mA_fails():
    # a Metal3 run wide enough, a 0.2 um Metal4 leg off it and one Via3 cut between them
    wires = [("X", tech.METAL3, db.Box(0, 0, 20000, 400)), (None, tech.METAL4, db.Box(0, 0, 200, 20000))]
    result = judged(wires, {"X": 0.8e-3}, [(tech.VIA3, db.Box(5, 105, 195, 295))])
    assert not result.passed
    assert result.text.split("; ") == ["X has 1 Via3 cuts at 100 200 where 0.8 mA needs 2",
                                       "X has Metal4 200 wide where 0.8 mA needs 400"]


@pytest.mark.parametrize("layer, name, current, need", [
    (tech.METAL4, "Metal4", 0.8e-3, 400),
    (tech.METAL5, "Metal5", 0.8e-3, 400),
    (tech.TOPMETAL1, "TopMetal1", 30e-3, 2000),
])
@pytest.mark.parametrize("narrower", [0, 5])
def test_wire_at_its_width_and_one_step_narrower(layer, name, current, need, narrower):
    width = need - narrower
    result = judged([("X", layer, db.Box(0, 0, 40000, width))], {"X": current})
    assert result.passed is (narrower == 0), result.text
    if narrower:
        assert result.text == f"X has {name} {width} wide where {current * 1e3:.4g} mA needs {need}"
    else:
        assert name in result.text


def test_topmetal1_takes_its_minimum_width_up_to_24_6_mA():
    # 1.64 um at 15 mA/um (TM1.a, JMAXM6)
    assert tech.wire_width("TopMetal1", 0.0) == tech.wire_width("TopMetal1", 24.6e-3) == 1640
    assert tech.wire_width("TopMetal1", 24.6e-3 + 1e-6) == 1645
    assert judged([("X", tech.TOPMETAL1, db.Box(0, 0, 40000, 1640))], {"X": 24.6e-3}).passed
    result = judged([("X", tech.TOPMETAL1, db.Box(0, 0, 40000, 1635))], {"X": 1e-6})
    assert result.text == "X has TopMetal1 1635 wide where 0.001 mA needs 1640"


def junction(lower, upper, cut, size, space, count):
    """Two wide plates joined by `count` cuts in a row, `space` apart."""
    wires = [("X", lower, db.Box(0, 0, 8000, 8000)), (None, upper, db.Box(0, 0, 8000, 8000))]
    cuts = [(cut, db.Box(1000 + k * (size + space), 1000, 1000 + k * (size + space) + size, 1000 + size))
            for k in range(count)]
    return wires, cuts


@pytest.mark.parametrize("lower, upper, cut, name, size, space, current", [
    (tech.METAL3, tech.METAL4, tech.VIA3, "Via3", 190, 220, 0.8e-3),
    (tech.METAL4, tech.METAL5, tech.VIA4, "Via4", 190, 220, 0.8e-3),
    (tech.METAL5, tech.TOPMETAL1, tech.TOPVIA1, "TopVia1", 420, 420, 2.8e-3),
])
@pytest.mark.parametrize("count", [2, 1])
def test_junction_with_just_enough_cuts_and_one_fewer(lower, upper, cut, name, size, space, current, count):
    wires, cuts = junction(lower, upper, cut, size, space, count)
    result = judged(wires, {"X": current}, cuts)
    assert result.passed is (count == 2), result.text
    if count == 1:
        centre = 1000 + size // 2
        assert result.text == f"X has 1 {name} cuts at {centre} {centre} where {current * 1e3:.4g} mA needs 2"


def test_topvia1_cuts_farther_apart_than_tv1_b_are_two_junctions():
    # 1.4 mA a cut: each lone cut carries 1.4 mA, so 1.5 mA fails at both
    wires, cuts = junction(tech.METAL5, tech.TOPMETAL1, tech.TOPVIA1, 420, 425, 2)
    assert judged(wires, {"X": 1.4e-3}, cuts).passed
    result = judged(wires, {"X": 1.5e-3}, cuts)
    assert result.text.count("X has 1 TopVia1 cuts") == 2


@pytest.mark.parametrize("table, name", [
    ("LINE_CURRENT", "Metal4"), ("LINE_CURRENT", "Metal5"), ("LINE_CURRENT", "TopMetal1"),
    ("CUT_CURRENT", "Via3"), ("CUT_CURRENT", "Via4"), ("CUT_CURRENT", "TopVia1"),
])
def test_layer_without_a_limit_cannot_be_judged(monkeypatch, table, name):
    stack = [(tech.METAL3, tech.METAL4, tech.VIA3), (tech.METAL4, tech.METAL5, tech.VIA4),
             (tech.METAL5, tech.TOPMETAL1, tech.TOPVIA1)]
    wires, cuts = [], []
    for k, (lower, upper, cut) in enumerate(stack):
        plates, joined = junction(lower, upper, cut, 420 if cut == tech.TOPVIA1 else 190, 420, 1)
        wires += plates if k == 0 else plates[1:]
        cuts += joined
    assert judged(wires, {"X": 1e-6}, cuts).passed
    monkeypatch.delitem(getattr(tech, table), name)
    result = judged(wires, {"X": 1e-6}, cuts)
    assert not result.passed and result.text == f"cannot judge X on {name}"


def test_topmetal2_has_no_limit_and_cannot_be_judged():
    result = judged([("X", tech.TOPMETAL2, db.Box(0, 0, 40000, 4000))], {"X": 1e-6})
    assert not result.passed and result.text == "cannot judge X on TopMetal2"


@pytest.mark.parametrize("via_cuts, metal4, first", [(1, 360, "Via3"), (3, 300, "Metal4")])
def test_worse_layer_first_in_both_orders(via_cuts, metal4, first):
    # at 1.6 mA Metal4 needs 800 and Via3 4 cuts: one cut misses 75 %, three 25 %;
    # 360 nm misses 55 %, 300 nm 62.5 %
    wires = [("X", tech.METAL3, db.Box(0, 0, 20000, 1200)), (None, tech.METAL4, db.Box(0, 0, metal4, 20000))]
    cuts = [(tech.VIA3, db.Box(0, 100 + k * 410, 190, 290 + k * 410)) for k in range(via_cuts)]
    result = judged(wires, {"X": 1.6e-3}, cuts)
    assert not result.passed
    assert result.text.startswith(f"X has {via_cuts} Via3" if first == "Via3" else f"X has Metal4 {metal4}")


def test_pass_names_the_judged_layers():
    wires, cuts = junction(tech.METAL3, tech.METAL4, tech.VIA3, 190, 220, 2)
    result = judged(wires, {"X": 0.8e-3}, cuts)
    assert result.text == "1 nets wide enough for their declared currents, strips for their shares, " \
                          "on Metal3 to Metal4, Via3"


def test_label_on_no_metal_fails():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("cd")
    top.shapes(layout.layer(*tech.METAL4)).insert(db.Box(0, 0, 20000, 400))
    top.shapes(layout.layer(*tech.METAL4_TEXT)).insert(db.Text("X", db.Trans(100, 5000)))
    result = checks.current_density(checks.Nets(layout, top), {"X": 0.1e-3})
    assert not result.passed and result.text == "X has its label at 100 5000 on no metal"


# SHARES BY HAND

MIRROR = CASES / "mirror_1to8_450ua.yaml"


def request_with(**changes):
    data = yaml.load(MIRROR.read_text(), Loader=RequestLoader)
    data.update(changes)
    return parse_request(data)


def test_mirror_1to8_shares_by_hand():
    request = load_request(MIRROR)
    # VSS 450 uA over the sources of 9 units, each over two outer strips of one gate each
    assert strip_current(request, "A", "s", 1, 2) == pytest.approx(25e-6)
    assert strip_current(request, "B", "s", 1, 2) == pytest.approx(25e-6)
    # the diode's drain strip borders both gates and carries IREF, each output drain OUT / 8
    assert strip_current(request, "A", "d", 2, 2) == pytest.approx(50e-6)
    assert strip_current(request, "B", "d", 2, 2) == pytest.approx(400e-6 / 8)
    assert strip_current(request, "A", "g", 0, 2) == 0.0
    assert strip_current(request, "B", "g", 0, 2) == 0.0
    assert strip_current(request, DUMMY, "s", 1, 2) == 0.0
    assert 9 * 2 * strip_current(request, "A", "s", 1, 2) == pytest.approx(450e-6)


@pytest.mark.parametrize("fingers, bordered, terminals", [
    (2, [1, 2, 1], "sds"),
    (3, [1, 2, 2, 1], "sdsd"),
])
def test_strips_share_a_unit_by_their_gates(fingers, bordered, terminals):
    strip = db.Box(0, 0, 160, 1000)
    leaf = MosLeaf(db.Box(0, 0, 1000, 1000), [strip] * fingers, [strip] * (fingers + 1), 1000, [3] * (fingers + 1))
    assert [leaf.bordered(k) for k in range(fingers + 1)] == bordered
    assert "".join(leaf.terminal_of_strip(k) for k in range(fingers + 1)) == terminals
    request = request_with(w=1.0 * fingers, fingers=fingers, currents={"IREF": 0.0, "OUT": 0.0, "VSS": 90e-6})
    shares = [strip_current(request, "B", "s", leaf.bordered(k), fingers)
              for k in range(fingers + 1) if terminals[k] == "s"]
    # 10 uA for each of the 9 units; ng = 3 gives the source strips 1/3 and 2/3 of it
    expected = {2: [5e-6, 5e-6], 3: [10e-6 / 3, 20e-6 / 3]}[fingers]
    assert shares == pytest.approx(expected)
    assert sum(shares) == pytest.approx(10e-6)


def test_net_on_sources_and_drains():
    request = request_with(devices={"A": {"d": "N", "g": "G", "s": "VSS"}, "B": {"d": "OUT", "g": "G", "s": "N"}},
                           ratio={"A": 2, "B": 4}, fingers=1, currents={"N": 1e-3, "OUT": 0.0, "VSS": 0.0, "G": 0.0})
    assert strip_current(request, "B", "s", 1, 1) == pytest.approx(1e-3 / 4)
    assert strip_current(request, "A", "d", 1, 1) == pytest.approx(1e-3 / 2)
    # a strip on N could be either terminal where the labels do not tell; the larger share counts
    for choices in (("d", "s"), ("s", "d")):
        assert checks.terminal_current(request, "A", choices, {"N"}, 1, 1) == pytest.approx(1e-3 / 2)
        assert checks.terminal_current(request, "B", choices, {"N"}, 1, 1) == pytest.approx(1e-3 / 4)
    assert checks.terminal_current(request, "B", ("d", "s"), {"OTHER"}, 1, 1) is None
    assert checks.terminal_current(request, None, ("d", "s"), {"N"}, 1, 1) is None


def test_missing_current_shares_nothing_and_garbled_strip_fails():
    request = request_with(currents={"IREF": 50e-6, "OUT": 400e-6})
    assert strip_current(request, "A", "s", 1, 2) == 0.0
    with pytest.raises(ValueError):
        strip_current(request, "A", "d", 3, 2)
    with pytest.raises(RequestError, match="currents.VSS"):
        request_with(currents={"IREF": 50e-6, "OUT": 400e-6, "VSS": "450 uA"})


# STRIPS DRAWN BY HAND

def strip_cell(current, share, width=500, via_cuts=1, second_via=False):
    """A strip with two contacts and its stub down to Via1 cuts under a labelled Metal2 wire."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("strip")

    def put(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    put(tech.METAL1, db.Box(0, 0, width, 3000))
    contacts = [db.Box(100, 2000 + k * 400, 260, 2160 + k * 400) for k in range(2)]
    for box in contacts:
        put(tech.CONT, box)
    for k in range(via_cuts):
        put(tech.VIA1, db.Box(100, 100 + k * 410, 290, 290 + k * 410))
    put(tech.METAL2, db.Box(0, -5000, 600, 1000))
    top.shapes(layout.layer(*tech.METAL2_TEXT)).insert(db.Text("X", db.Trans(300, -4000)))
    if second_via:
        put(tech.METAL1, db.Box(0, 3000, width, 6000))
        put(tech.VIA1, db.Box(100, 5500, 290, 5690))
        put(tech.METAL2, db.Box(0, 5000, 600, 9000))
    terminal = checks.Terminal(db.Region(contacts), share, "strip")
    return checks.current_density(checks.Nets(layout, top), {"X": current}, [terminal])


@pytest.mark.parametrize("share, cuts, passed", [
    (0.4e-3, 1, True), (0.401e-3, 1, False), (0.401e-3, 2, True),
])
def test_stub_via_cuts_carry_the_share(share, cuts, passed):
    result = strip_cell(0.401e-3, share, via_cuts=cuts)
    assert result.passed is passed, result.text
    if not passed:
        assert "X has 1 Via1 cuts" in result.text and "the strips' share of 0.401 mA needs 2" in result.text


@pytest.mark.parametrize("share, passed", [(0.36e-3, True), (0.3605e-3, False)])
def test_strip_metal_carries_the_share(share, passed):
    result = strip_cell(0.9e-3, share, width=160)
    assert result.passed is passed, result.text
    if not passed:
        assert result.text == "X has Metal1 160 wide at 80 1500 where the strips' share of 0.3605 mA needs 365"


@pytest.mark.parametrize("share, passed", [(0.6e-3, True), (0.601e-3, False)])
def test_strip_contacts_carry_the_share(share, passed):
    result = strip_cell(0.9e-3, share, width=700, via_cuts=2)
    assert result.passed is passed, result.text
    if not passed:
        assert "X has 2 Cont cuts" in result.text and "the strip's share of 0.601 mA needs 3" in result.text


def test_metal_with_two_ways_out_carries_the_whole_current():
    result = strip_cell(0.8e-3, 0.1e-3, second_via=True)
    assert not result.passed
    assert "X has Metal1 500 wide where 0.8 mA needs 800" in result.text


def test_unknown_strip_carries_the_whole_current():
    result = strip_cell(0.8e-3, None)
    assert not result.passed and "X has Metal1 500 wide where 0.8 mA needs 800" in result.text


# RING AND DUMMIES

def ring_cell(current, ring_width, dummy_share=0.0):
    """A ring's Metal1 around a hole, with a dummy strip tied to it by a bar."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("ring")
    hole = db.Box(2000, 2000, 12000, 12000)
    m1 = layout.layer(*tech.METAL1)
    top.shapes(m1).insert(db.Polygon(hole.enlarged(ring_width, ring_width)).insert_hole(
        [db.Point(p.x, p.y) for p in db.Polygon(hole).each_point_hull()]))
    top.shapes(m1).insert(db.Box(1900, 4000, 4160, 4300))
    top.shapes(m1).insert(db.Box(4000, 4000, 4160, 8000))
    contacts = [db.Box(4000, 6000 + k * 400, 4160, 6160 + k * 400) for k in range(2)]
    for box in contacts:
        top.shapes(layout.layer(*tech.CONT)).insert(box)
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text("VSS", db.Trans(7000, 2000 - ring_width // 2)))
    terminal = checks.Terminal(db.Region(contacts), dummy_share, "strip")
    return checks.current_density(checks.Nets(layout, top), {"VSS": current}, [terminal], db.Region(hole))


@pytest.mark.parametrize("width, passed", [(450, True), (445, False), (360, False)])
def test_ring_metal_carries_the_bulk_current(width, passed):
    result = ring_cell(0.45e-3, width)
    assert result.passed is passed, result.text
    if not passed:
        assert result.text == f"VSS has Metal1 {width} wide where 0.45 mA needs 450"


def test_dummy_metal_carries_nothing():
    assert ring_cell(0.9e-3, 900).passed
    result = ring_cell(0.9e-3, 900, dummy_share=None)
    assert not result.passed and "VSS has Metal1 160 wide where 0.9 mA needs 900" in result.text


def test_ring_metal_widens_outward():
    assert [guard_ring.metal_width(current) for current in (0.0, 0.36e-3, 0.3601e-3, 0.45e-3, 0.9e-3)] == \
        [360, 360, 365, 450, 900]
    layout = db.Layout()
    top = layout.create_cell("ring")
    inner = db.Box(0, 0, 10000, 10000)
    metal1 = guard_ring.draw_ring(layout, top, inner, "ptap", metal=450)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*tech.ACTIV)))
    assert activ.bbox() == inner.enlarged(360, 360)
    assert metal1.bbox() == inner.enlarged(450, 450)
    assert (metal1 & db.Region(inner)).is_empty()
    assert metal1.width_check(450).is_empty() and not metal1.width_check(455).is_empty()


@pytest.mark.parametrize("order", [1, -1])
def test_innermost_hole_of_nested_rings(order):
    layout = db.Layout()
    top = layout.create_cell("rings")
    holes = [db.Box(1000, 1000, 9000, 9000), db.Box(3000, 3000, 7000, 7000)][::order]
    for hole in holes:
        polygon = db.Polygon(hole.enlarged(360, 360))
        polygon.insert_hole([p for p in db.Polygon(hole).each_point_hull()])
        top.shapes(layout.layer(*tech.ACTIV)).insert(polygon)
    top.shapes(layout.layer(*tech.ACTIV)).insert(db.Box(4000, 4000, 6000, 6000))
    top.shapes(layout.layer(*tech.GATPOLY)).insert(db.Box(4900, 3800, 5100, 6200))
    assert checks.ring_hole(layout, top).bbox() == db.Box(3000, 3000, 7000, 7000)


# ACCESS STUBS

def test_stub_cuts_step_at_0_4_mA():
    metal1, cuts, metal2 = wiring.stub(0, 0, 1500, 0.4e-3)
    assert len(cuts) == 1 and metal2 is None and metal1.width() == 400
    metal1, cuts, metal2 = wiring.stub(0, 0, 1500, 0.4e-3 + 1e-9)
    assert len(cuts) == 2 and cuts[1].bottom - cuts[0].top == tech.VIA_SPACE
    for box in cuts:
        assert metal1.enlarged(-tech.VIA_M1_ENC, -tech.VIA_M1_ENC).contains(box.p1)
        assert metal2.contains(box.p1) and metal2.contains(box.p2)
    # below a pin, the cuts stack upwards; above one, downwards
    assert wiring.stub(0, 2000, 0, 0.5e-3)[1][1].top < 2000
    # the Metal2 over the cuts carries the net's whole current, as the routed Metal2 does
    assert wiring.stub(0, 0, 1500, 0.5e-3, 0.5e-3)[2].width() == 200
    assert wiring.stub(0, 0, 1500, 0.5e-3, 1e-3)[2].width() == 500


def test_stub_widens_for_its_share():
    assert wiring.stub(0, 0, 1500, 0.36e-3)[0].width() == 260
    assert wiring.stub(0, 0, 1500, 0.5e-3)[0].width() == 500
    # three cuts reach 0.82 um beyond the node, past a pin 0.6 um away
    assert wiring.stub(0, 0, 600, 1.2e-3 + 1e-9) is None


def test_via_block_size_for_its_cuts():
    grid = router.Grid(0, 0, 440, 500, 10, 10)
    assert [router.junction_size(current, grid) for current in (0.4e-3, 0.45e-3, 1.6e-3, 1.6e-3 + 1e-9)] == [1, 2, 2, 3]


# BUILD AND CHECK AT EACH STRIP LIMIT

LIMITS = ["nmos_strip_metal", "nmos_strip_contact"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "genmatch", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def under(tmp_path_factory):
    folder = tmp_path_factory.mktemp("limits")
    built = {}
    for name in LIMITS:
        result = run("build", CASES / f"{name}_under.yaml", folder / name)
        assert result.returncode == 0, result.stderr
        built[name] = folder / name
    return built


@pytest.mark.parametrize("name", LIMITS)
def test_share_just_under_the_strip_limit_builds_and_passes(under, name):
    result = run("check", under[name], "--only", "current_density")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("name, text", [
    ("nmos_strip_metal", "a drain strip of device A carries 0.3605 mA, more than its 0.16 um of Metal1 and 3 contacts "
                         "carry (0.36 mA); more fingers would carry it"),
    ("nmos_strip_contact", "a drain strip of device A carries 0.3003 mA, more than its 0.16 um of Metal1 and 1 contact "
                           "carry (0.3 mA); more fingers would carry it"),
])
def test_share_just_over_the_strip_limit_is_refused(tmp_path, name, text):
    result = run("build", CASES / f"{name}_over.yaml", tmp_path / name)
    assert result.returncode == 2, result.stderr
    assert result.stderr.strip() == f"error: currents.DA: {text}"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, problem", [
    ("nmos_strip_metal", "DA has Metal1 160 wide at .* where the strips' share of 0.3605 mA needs 365"),
    ("nmos_strip_contact", "DA has 1 Cont cuts at .* where the strip's share of 0.3003 mA needs 2"),
])
def test_share_just_over_the_strip_limit_fails_the_check(under, tmp_path, name, problem):
    folder = tmp_path / name
    shutil.copytree(under[name], folder)
    shutil.copy(CASES / f"{name}_over.yaml", folder / "request.yaml")
    result = run("check", folder, "--only", "current_density")
    assert result.returncode == 1
    line = result.stdout.strip()
    assert line.startswith("FAIL current_density: ")
    problems = line.removeprefix("FAIL current_density: ").split("; ")
    # both A units' middle drain strips, and nothing else
    assert len(problems) == 2 and all(re.fullmatch(problem, text) for text in problems), problems


@pytest.mark.parametrize("currents, text", [
    ("{DA: 0.719e-3, DB: 10e-6, GA: 0, GB: 0, VSS: 0}", "FAIL current_density: S has no declared current"),
    ("{DA: 0.719e-3, DB: 10e-6, S: 0.73 mA, GA: 0, GB: 0, VSS: 0}",
     "FAIL current_density: cannot run: request.yaml: currents.S: must be a current"),
])
def test_missing_or_garbled_current_fails_the_check(under, tmp_path, currents, text):
    folder = tmp_path / "cell"
    shutil.copytree(under["nmos_strip_metal"], folder)
    request = (folder / "request.yaml").read_text()
    line = next(line for line in request.splitlines() if line.startswith("currents:"))
    (folder / "request.yaml").write_text(request.replace(line, f"currents: {currents}"))
    result = run("check", folder, "--only", "current_density")
    assert result.returncode == 1 and result.stdout.startswith(text), result.stdout


# BLOCK WIRING

LOAD = ROOT / "tests" / "cases" / "current_density" / "load.yaml"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The small block `load`, laid out from freshly built cells."""
    folder = tmp_path_factory.mktemp("block")
    for cell in ("pair_n_abba", "res_pair"):
        result = run("build", ROOT / "cells" / f"{cell}.yaml", folder / "cells" / cell)
        assert result.returncode == 0, result.stderr
    result = run("block", "--layout", LOAD, folder)
    assert result.returncode == 0, result.stderr
    return folder


def block_copy(block, tmp_path, edit):
    """A copy of the block folder with its GDS changed by `edit(layout, top, nets)`."""
    folder = tmp_path / "load"
    shutil.copytree(block, folder)
    layout = db.Layout()
    layout.read(str(folder / "load.gds"))
    top = layout.cell("load")
    edit(layout, top, checks.Nets(layout, top, own_labels=True))
    layout.write(str(folder / "load.gds"))
    return folder


def check_block(folder, request=LOAD):
    result = run("check-block", request, folder)
    return result.returncode, result.stdout.strip()


def own_shape(layout, top, nets, layer, name, net):
    """The top cell's own shape on `layer` of the net labelled `net`."""
    found = [shape for shape in top.shapes(layout.layer(*layer)).each()
             if net in nets.probe((name,), shape.polygon).names]
    assert len(found) == 1
    return found[0]


def test_block_wiring_passes(block):
    code, line = check_block(block)
    assert code == 0, line
    assert line.startswith("PASS current_density: load: 7 nets of block wiring wide enough for their "
                           "declared currents, on ")
    assert "Metal4" in line and "Via3" in line
    assert line.endswith("; judged at 0 A, since the request gives them no current: INN, INP")


# INNER NETS, NAMED BY THE CELLS' PORTS

INNER = ROOT / "tests" / "cases" / "current_density" / "load_inner.yaml"


@pytest.fixture(scope="module")
def inner(block, tmp_path_factory):
    """The block `load_inner`, whose OUTN carries no label of the top cell."""
    folder = tmp_path_factory.mktemp("inner")
    shutil.copytree(block / "cells", folder / "cells")
    result = run("block", "--layout", INNER, folder)
    assert result.returncode == 0, result.stderr
    return folder


def test_inner_net_is_named_by_its_cells_and_judged(inner):
    code, line = check_block(inner, INNER)
    assert code == 0, line
    # TAIL joins one cell only, but its pin's access bar is block wiring, so it is judged too
    assert line.startswith("PASS current_density: load_inner: 7 nets of block wiring wide enough for their "
                           "declared currents, on ")
    assert line.endswith("; judged at 0 A, since the request gives them no current: INN, INP")


def inner_copy(inner, tmp_path, edit):
    """A copy of the block folder of `load_inner` with its GDS changed by `edit(layout, top, nets)`, the nets
    named by the cells' ports."""
    folder = tmp_path / "load_inner"
    shutil.copytree(inner, folder)
    layout = db.Layout()
    layout.read(str(folder / "load_inner.gds"))
    top = layout.cell("load_inner")
    nets = checks.Nets(layout, top, own_labels=True)
    checks.name_from_cells(nets, layout, top, block_request.load_block(INNER), {"OUTN", "TAIL"})
    edit(layout, top, nets)
    layout.write(str(folder / "load_inner.gds"))
    return folder


def test_inner_net_wire_narrowed_fails(inner, tmp_path):
    def edit(layout, top, nets):
        shape = own_shape(layout, top, nets, tech.METAL4, "Metal4", "OUTN")
        box = shape.bbox()
        shape.box = db.Box(box.left, box.bottom, box.right - 5, box.top)

    code, line = check_block(inner_copy(inner, tmp_path, edit), INNER)
    assert code == 1 and line == "FAIL current_density: OUTN has Metal4 195 wide where 0.03 mA needs 200"


def test_net_inside_one_cell_without_block_wiring_is_named(inner, tmp_path):
    def edit(layout, top, nets):
        for layer, name in ((tech.METAL3, "Metal3"), (tech.VIA2, None)):
            for shape in list(top.shapes(layout.layer(*layer)).each()):
                probed = nets.probe((name or "Metal3",), shape.polygon) if name else None
                if probed is not None and "TAIL" in probed.names:
                    shape.delete()

    code, line = check_block(inner_copy(inner, tmp_path, edit), INNER)
    assert code == 0 and line.endswith("; inside one cell with no block wiring: TAIL"), line


def test_routed_inner_net_without_block_wiring_fails(inner, tmp_path):
    def edit(layout, top, nets):
        circuit = nets.extractor.netlist().top_circuit()
        outn = [net for net in circuit.each_net() if "OUTN" in nets.names.get(net.cluster_id, ())]
        for name, drawing, _ in checks.METALS + checks.CUTS:
            region = nets.layers[name] if name in nets.layers else nets.cut_layers[name]
            traced = db.Region()
            for net in outn:
                traced += nets.extractor.shapes_of_net(net, region, True)
            for shape in list(top.shapes(layout.layer(*drawing)).each()):
                if not traced.interacting(db.Region(shape.polygon)).is_empty():
                    shape.delete()

    code, line = check_block(inner_copy(inner, tmp_path, edit), INNER)
    assert code == 1 and line == "FAIL current_density: OUTN has no block wiring to judge"


def test_unnamed_block_wiring_fails(block, tmp_path):
    def edit(layout, top, nets):
        top.shapes(layout.layer(*tech.METAL4)).insert(db.Box(-20000, -20000, -19000, -15000))

    code, line = check_block(block_copy(block, tmp_path, edit))
    assert code == 1 and line.startswith("FAIL current_density: 1 pieces of block wiring belong to no net of the "
                                         "request, so they are not judged; load: 7 nets"), line


def test_cells_do_not_name_block_nets(block):
    # the resistor cell labels its RC, which the block joins to VDD
    layout = db.Layout()
    layout.read(str(block / "load.gds"))
    top = layout.cell("load")
    assert "RC" in set().union(*checks.Nets(layout, top).names.values())
    assert "RC" not in set().union(*checks.Nets(layout, top, own_labels=True).names.values())


@pytest.mark.parametrize("narrower", [0, 5])
def test_block_wire_at_its_width_and_narrowed(block, tmp_path, narrower):
    def edit(layout, top, nets):
        shape = own_shape(layout, top, nets, tech.METAL4, "Metal4", "OUTN")
        box = shape.bbox()
        shape.box = db.Box(box.left, box.bottom, box.right - narrower, box.top)

    code, line = check_block(block_copy(block, tmp_path, edit))
    if narrower:
        assert code == 1 and line == "FAIL current_density: OUTN has Metal4 195 wide where 0.03 mA needs 200"
    else:
        assert code == 0, line


def test_block_wire_is_judged_at_the_block_current(block, tmp_path):
    # the same layout judged with OUTN declared at 0.8 mA, where its 0.2 um Metal3 and Metal4 and single Via3 cuts fail
    data = yaml.safe_load(LOAD.read_text())
    data["cells"] = str(ROOT / "cells")
    data["nets"]["OUTN"]["current"] = 0.8e-3
    request = tmp_path / "load.yaml"
    request.write_text(yaml.safe_dump(data))
    code, line = check_block(block, request)
    assert code == 1
    problems = line.removeprefix("FAIL current_density: ").split("; ")
    assert len(problems) == 4 and all(problem.startswith("OUTN has ") for problem in problems), problems
    assert problems[-1] == "OUTN has Metal4 200 wide where 0.8 mA needs 400"
    assert sum(re.fullmatch(r"OUTN has 1 Via3 cuts at \d+ \d+ where 0.8 mA needs 2", p) is not None
               for p in problems) == 2


def test_labelled_net_without_block_wiring_fails(block, tmp_path):
    # TAIL's label stays on the cell's pin once the block's pad under it is gone
    def edit(layout, top, nets):
        own_shape(layout, top, nets, tech.METAL3, "Metal3", "TAIL").delete()

    code, line = check_block(block_copy(block, tmp_path, edit))
    assert code == 1 and line == "FAIL current_density: TAIL has no block wiring to judge"


def test_label_of_an_undeclared_net_fails(block, tmp_path):
    def edit(layout, top, nets):
        box = own_shape(layout, top, nets, tech.METAL4, "Metal4", "VSS").bbox()
        top.shapes(layout.layer(*tech.METAL4_TEXT)).insert(db.Text("STRAY", db.Trans(box.center().x, box.center().y)))

    code, line = check_block(block_copy(block, tmp_path, edit))
    assert code == 1 and line == "FAIL current_density: STRAY has no declared current"


def texts(layout, top, name):
    return [shape for shape in top.shapes(layout.layer(*tech.METAL3_TEXT)).each() if shape.text.string == name]


def test_port_without_label_fails(block, tmp_path):
    def edit(layout, top, nets):
        texts(layout, top, "INN")[0].delete()

    code, line = check_block(block_copy(block, tmp_path, edit))
    assert code == 1 and line == "FAIL current_density: INN has no label"


def test_label_on_no_block_metal_fails(block, tmp_path):
    def edit(layout, top, nets):
        texts(layout, top, "INN")[0].text = db.Text("INN", db.Trans(-5000, -5000))

    code, line = check_block(block_copy(block, tmp_path, edit))
    assert code == 1 and line == "FAIL current_density: INN has its label at -5000 -5000 on no metal"


def test_missing_block_gds_fails(block, tmp_path):
    folder = tmp_path / "load"
    shutil.copytree(block, folder)
    (folder / "load.gds").unlink()
    code, line = check_block(folder)
    assert code == 1 and line == f"FAIL current_density: cannot run: no load.gds in {folder}"


def test_garbled_block_gds_fails(block, tmp_path):
    folder = tmp_path / "load"
    shutil.copytree(block, folder)
    (folder / "load.gds").write_bytes((block / "load.gds").read_bytes()[:300])
    code, line = check_block(folder)
    assert code == 1 and line.startswith("FAIL current_density: cannot run: load.gds does not read as a layout")


@pytest.mark.parametrize("text, problem", [
    ("name: load\nports: [A\n", "file: "), ("", "file: the block request is empty"), (None, "file: no such file"),
])
def test_missing_or_garbled_block_request_fails(block, tmp_path, text, problem):
    request = tmp_path / "load.yaml"
    if text is not None:
        request.write_text(text)
    code, line = check_block(block, request)
    assert code == 1 and line.startswith(f"FAIL current_density: cannot run: {request}: {problem}"), line


def test_routed_inner_net_that_no_cell_names_fails(inner, tmp_path):
    def edit(layout, top, nets):
        for cell, port in (("pair_n_abba", "OUTN"), ("res_pair", "RA")):
            for _, _, text_layer in checks.METALS:
                index = layout.find_layer(*text_layer)
                if index is not None:
                    for shape in list(layout.cell(cell).shapes(index).each()):
                        if shape.is_text() and shape.text.string == port:
                            shape.delete()

    code, line = check_block(inner_copy(inner, tmp_path, edit), INNER)
    assert code == 1 and line == "FAIL current_density: no block wiring found for nets that join two or more cells: OUTN"
