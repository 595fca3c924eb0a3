import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from genmatch import checks, guard_ring, router, tech, wiring
from genmatch.leaves import MosLeaf
from genmatch.placement import DUMMY
from genmatch.request import RequestError, RequestLoader, load_request, parse_request, strip_current

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "request"


def layout_with(wires, cuts=()):
    """A cell of labelled wires: (net, layer, box) each, plus cut boxes (layer, box)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("cd")
    texts = {tech.METAL1: tech.METAL1_TEXT, tech.METAL2: tech.METAL2_TEXT, tech.METAL3: tech.METAL3_TEXT}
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
