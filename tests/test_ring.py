from pathlib import Path

import klayout.db as db
import pytest
import yaml

from genmatch import checks, guard_ring, tech

CASES = Path(__file__).resolve().parent / "cases" / "rings"


def drawn(case):
    """The layout a ring case describes, with the checks' net tracing over it."""
    spec = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(case)

    def put(layer, box):
        top.shapes(layout.layer(*layer)).insert(box if isinstance(box, db.Box) else db.Box(*box))

    rings = [spec] + ([spec["outer"]] if "outer" in spec else [])
    for ring in rings:
        for side in ring["sides"]:
            put(tech.ACTIV, side)
            put(tech.METAL1, side)
            if ring["kind"] == "ptap":
                put(tech.PSD, db.Box(*side).enlarged(100, 100))
        for x, y, dx, dy, count in ring["contact_rows"]:
            for k in range(count):
                put(tech.CONT, (x + k * dx, y + k * dy, x + k * dx + 160, y + k * dy + 160))
        for name, x, y in ring["labels"]:
            top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text(name, db.Trans(x, y)))
    for left, bottom, right, top_edge in spec["devices"]:
        put(tech.ACTIV, (left, bottom, right, top_edge))
        middle = (left + right) // 2
        put(tech.GATPOLY, (middle - 100, bottom - 200, middle + 100, top_edge + 200))
        if spec["kind"] == "ntap":
            put(tech.PSD, db.Box(left, bottom, right, top_edge).enlarged(100, 100))
    for box in spec.get("wells", []):
        put(tech.NWELL, box)
    wanted = [(ring["kind"], ring["net"]) for ring in rings]
    return checks.rings(layout, top, checks.Nets(layout, top), wanted)


def test_closed_ring_passes():
    problems, notes = drawn("closed")
    assert problems == []
    # 55 + 55 contacts along the 20 um sides and 42 + 42 along the 16 um sides
    assert notes == ["ptap ring on VSS: closed, 194 contacts on 4 sides"]


@pytest.mark.parametrize("case, problem", [
    ("gap", "no closed ptap ring"),
    ("bare_side", "the ptap ring has no contacts on its left side"),
    ("other_label", "the ptap ring's Metal1 reaches no VSS label"),
    ("device_outside", "a device at 22900 7000 lies outside the ptap ring"),
])
def test_broken_ring_fails(case, problem):
    problems, _ = drawn(case)
    assert problem in problems


# CONTACT REACH

@pytest.mark.parametrize("case, expected", [
    ("reach_6000", []),
    ("reach_6005", [f"the ptap ring at 9500 0 is over {checks.TIE_REACH} from a contact"]),
])
def test_tap_reach_from_a_contact(case, expected):
    # the bottom row's contacts end at x 3500 and start again 12.000 or 12.010 um further on
    assert checks.TIE_REACH == 6000
    problems, notes = drawn(case)
    assert problems == expected
    if not expected:
        assert notes == ["ptap ring on VSS: closed, 161 contacts on 4 sides"]


# WELLS

@pytest.mark.parametrize("case, notes", [
    ("ntap_closed", ["ntap ring on VDD: closed, 194 contacts on 4 sides, in NWell with its hole"]),
    ("double", ["ptap ring on VSS: closed, 194 contacts on 4 sides",
                "ntap ring on VDD: closed, 226 contacts on 4 sides, in NWell"]),
])
def test_ring_in_its_well_passes(case, notes):
    problems, found = drawn(case)
    assert problems == []
    assert found == notes


@pytest.mark.parametrize("case, expected", [
    ("double_no_well", ["the ntap ring at -1360 -1360 lies outside NWell"]),
    ("double_well_over_hole", ["an NMOS gate at 9900 7000 lies in NWell", "the ptap ring at 0 0 lies in NWell"]),
    ("ntap_well_ring_only", ["a PMOS gate at 9900 7000 lies outside NWell",
                             "the ntap ring's hole at 600 600 lies outside NWell"]),
    # NW.e is 240: 5 nm short on one side, then 230 and 235 on two sides in both orders
    ("ntap_well_235", ["NWell encloses the ntap ring by 235 at 0 8000 where NW.e needs 240"]),
    ("ntap_well_230_left", ["NWell encloses the ntap ring by 230 at 0 8000 where NW.e needs 240"]),
    ("ntap_well_230_bottom", ["NWell encloses the ntap ring by 230 at 10000 0 where NW.e needs 240"]),
])
def test_ring_out_of_its_well_fails(case, expected):
    problems, _ = drawn(case)
    assert problems == expected


def test_generated_ntap_ring_covers_its_hole():
    layout = db.Layout()
    top = layout.create_cell("ntap")
    inner = db.Box(0, 0, 20000, 16000)
    device = db.Box(9000, 7000, 11000, 9000)
    top.shapes(layout.layer(*tech.ACTIV)).insert(device)
    top.shapes(layout.layer(*tech.PSD)).insert(device.enlarged(100, 100))
    top.shapes(layout.layer(*tech.GATPOLY)).insert(db.Box(9900, 6800, 10100, 9200))
    ring = guard_ring.draw_ring(layout, top, inner, "ntap")
    point = ring.bbox().p1 + db.Vector(guard_ring.RING_WIDTH // 2, guard_ring.RING_WIDTH // 2)
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text("VDD", db.Trans(point.x, point.y)))
    problems, notes = checks.rings(layout, top, checks.Nets(layout, top), [("ntap", "VDD")])
    assert problems == [], problems
    assert notes[0].endswith("in NWell with its hole")


def test_contacts_on_one_side_by_hand():
    # a 10 um side: 0.1 um Activ at each end, 0.16 um contacts every 0.36 um
    # floor((10 - 0.2 - 0.16) / 0.36) + 1 = 27
    boxes = guard_ring.side_contacts(0, 10000, 180, False)
    assert len(boxes) == 27
    assert boxes[0].left >= guard_ring.CONT_ENCLOSURE and boxes[-1].right <= 10000 - guard_ring.CONT_ENCLOSURE
    assert all(b.left - a.left == guard_ring.CONT_PITCH for a, b in zip(boxes, boxes[1:]))


def test_double_ring_nests_the_ptap_ring_in_the_ntap_ring():
    layout = db.Layout()
    top = layout.create_cell("double")
    inner = db.Box(0, 0, 20000, 16000)
    top.shapes(layout.layer(*tech.ACTIV)).insert(db.Box(9000, 7000, 11000, 9000))
    top.shapes(layout.layer(*tech.GATPOLY)).insert(db.Box(9900, 6800, 10100, 9200))
    ring, outer, hole = guard_ring.draw_double(layout, top, inner)
    for region, net in ((ring, "VSS"), (outer, "VDD")):
        point = region.bbox().p1 + db.Vector(guard_ring.RING_WIDTH // 2, guard_ring.RING_WIDTH // 2)
        top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text(net, db.Trans(point.x, point.y)))
    problems, notes = checks.rings(layout, top, checks.Nets(layout, top), [("ptap", "VSS"), ("ntap", "VDD")])
    assert problems == [], problems
    assert len(notes) == 2 and notes[1].endswith("in NWell")
    # the well is a ring of its own, clear of the hole
    well = db.Region(top.begin_shapes_rec(layout.layer(*tech.NWELL)))
    assert (well & db.Region(inner)).is_empty()
