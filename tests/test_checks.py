import random
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from genmatch import checks, guard_ring, tech
from genmatch.request import load_request

ROOT = Path(__file__).resolve().parents[1]
NAME = "pair_n_abba"


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    out = tmp_path_factory.mktemp("checks") / NAME
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", f"cells/{NAME}.yaml", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return out


def check(folder, *only, applicable=False):
    command = [sys.executable, "-m", "genmatch", "check", str(folder)]
    if only:
        command += ["--only", ",".join(only)]
    if applicable:
        command.append("--applicable")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines()


def edited(pair, tmp_path, edit):
    """A copy of the built cell with its GDS changed by `edit(layout, top)`."""
    folder = tmp_path / NAME
    shutil.copytree(pair, folder)
    layout = db.Layout()
    layout.read(str(folder / f"{NAME}.gds"))
    top = layout.cell(NAME)
    edit(layout, top)
    layout.write(str(folder / f"{NAME}.gds"))
    return folder


def columns(top):
    return sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)


def result(folder, name):
    return checks.run(folder, [name])[0]


def figures(line):
    """(letter, dx, dy) of each group in the order the check reports them."""
    return re.findall(r"\b([A-Z]) at \S+ \S+ dx (-?[0-9.]+) dy (-?[0-9.]+)", line)


def positions(pair):
    """Unit origins x from left to right, the row's y and the pitch."""
    layout = db.Layout()
    layout.read(str(pair / f"{NAME}.gds"))
    units = columns(layout.cell(NAME))
    xs = [unit.trans.disp.x for unit in units]
    return xs, units[0].trans.disp.y, xs[1] - xs[0]


# HAND CHECK

def test_pair_passes_every_check(pair):
    code, lines = check(pair)
    assert code == 0, lines
    assert [line.split(":")[0] for line in lines] == [f"PASS {name}" for name in checks.CHECKS]


def test_centroid_by_hand(pair):
    layout = db.Layout()
    layout.read(str(pair / f"{NAME}.gds"))
    top = layout.cell(NAME)
    units = columns(top)
    assert "".join(unit.property(1) for unit in units) == "DABBAD"
    xs = [unit.trans.disp.x for unit in units]
    pitch = xs[1] - xs[0]
    assert all(b - a == pitch for a, b in zip(xs, xs[1:]))
    cell = units[0].cell
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
             & db.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))).bbox()
    x0 = xs[0] + Fraction(gates.left + gates.right, 2)
    y0 = units[0].trans.disp.y + Fraction(gates.bottom + gates.top, 2)

    # A in columns 1 and 4, B in 2 and 3, six columns 0 to 5
    centre = x0 + Fraction(0 + 5, 2) * pitch
    a = x0 + Fraction(1 + 4, 2) * pitch
    b = x0 + Fraction(2 + 3, 2) * pitch
    assert a == b == centre

    found = result(pair, "centroid")
    assert found.passed, found.text
    assert found.figures["A"]["centroid"] == (a, y0)
    assert found.figures["B"]["centroid"] == (b, y0)
    assert found.figures["A"]["offset"] == found.figures["B"]["offset"] == (0, 0)
    assert f"A at {a} {y0} dx 0 dy 0, B at {b} {y0} dx 0 dy 0" in found.text


# CENTROID

@pytest.mark.parametrize("move, offset", [(10, "5"), (5, "2.5"), (0, "0")])
def test_one_unit_moved(pair, tmp_path, move, offset):
    def edit(layout, top):
        columns(top)[1].transform(db.Trans(move, 0))

    code, lines = check(edited(pair, tmp_path, edit), "centroid")
    assert {letter: (dx, dy) for letter, dx, dy in figures(lines[0])} == {"A": (offset, "0"), "B": ("0", "0")}
    if move:
        assert code == 1 and lines[0].startswith("FAIL centroid: off the centre: A;")
    else:
        assert code == 0 and lines[0].startswith("PASS centroid:")


@pytest.mark.parametrize("move_a, move_b, expected", [
    (20, 10, [("A", "10", "0"), ("B", "5", "0")]),
    (10, 20, [("B", "10", "0"), ("A", "5", "0")]),
])
def test_worse_group_first(pair, tmp_path, move_a, move_b, expected):
    def edit(layout, top):
        units = columns(top)
        units[1].transform(db.Trans(move_a, 0))
        units[2].transform(db.Trans(move_b, 0))

    found = result(edited(pair, tmp_path, edit), "centroid")
    assert not found.passed
    assert f"off the centre: {expected[0][0]}, {expected[1][0]};" in found.text
    assert figures(found.text) == expected


def test_swapped_wiring_fails(pair, tmp_path):
    # the routed wiring of columns 1 and 2 changes places over units that stay, so the nets say DBABAD
    def edit(layout, top):
        units = columns(top)
        pitch = units[2].trans.disp.x - units[1].trans.disp.x
        moves = []
        for unit, shift in ((units[1], pitch), (units[2], -pitch)):
            # the routed branches above the unit's access vias: Metal2 down from the spines
            span = unit.bbox()
            for layer in (tech.METAL2, tech.VIA2):
                for shape in top.shapes(layout.layer(*layer)).each():
                    box = shape.bbox()
                    if span.left <= box.left and box.right <= span.right:
                        moves.append((shape, shift))
        for shape, shift in moves:
            shape.transform(db.Trans(shift, 0))

    code, lines = check(edited(pair, tmp_path, edit), "centroid")
    xs, y, pitch = positions(pair)
    assert code == 1
    assert f"unit at {xs[1]} {y} carries A but its nets make it B" in lines[0]
    assert f"unit at {xs[2]} {y} carries B but its nets make it A" in lines[0]
    assert "off the centre: A, B;" in lines[0]
    # A in columns 2 and 4, B in 1 and 3, centre at 2.5
    a = checks.number(Fraction((2 + 4) - (0 + 5), 2) * pitch)
    b = checks.number(Fraction((1 + 3) - (0 + 5), 2) * pitch)
    assert figures(lines[0]) == [("A", a, "0"), ("B", b, "0")]


def test_swapped_units_fail_on_their_property(pair, tmp_path):
    # identical units exchanged: the nets still say DABBAD, the properties DBABAD
    def edit(layout, top):
        units = columns(top)
        shift = units[2].trans.disp.x - units[1].trans.disp.x
        units[1].transform(db.Trans(shift, 0))
        units[2].transform(db.Trans(-shift, 0))

    found = result(edited(pair, tmp_path, edit), "centroid")
    xs, y, _ = positions(pair)
    assert not found.passed
    assert f"unit at {xs[1]} {y} carries B but its nets make it A" in found.text
    assert f"unit at {xs[2]} {y} carries A but its nets make it B" in found.text
    assert found.figures["A"]["offset"] == found.figures["B"]["offset"] == (0, 0)


def test_cut_gate_matches_no_device(pair, tmp_path):
    def edit(layout, top):
        span = columns(top)[1].bbox()
        vias = top.shapes(layout.layer(*tech.VIA1))
        # the gate stub's cut, just above the unit; a shield's cut on the ring lies farther up
        gate = [shape for shape in vias.each()
                if span.left <= shape.bbox().left and shape.bbox().right <= span.right
                and span.center().y < shape.bbox().bottom < span.top + 1000]
        assert len(gate) == 1
        vias.erase(gate[0])

    found = result(edited(pair, tmp_path, edit), "centroid")
    xs, y, _ = positions(pair)
    assert not found.passed
    assert f"unit at {xs[1]} {y} matches no device (g an unlabelled net, d/s OUTN TAIL)" in found.text


def test_empty_group_fails(pair, tmp_path):
    def edit(layout, top):
        for unit in columns(top):
            if unit.property(1) == "B":
                unit.delete()

    code, lines = check(edited(pair, tmp_path, edit), "centroid")
    assert code == 1
    assert lines[0].startswith("FAIL centroid: B has no area;")


# INPUTS

def test_missing_gds_cannot_run(pair, tmp_path):
    folder = tmp_path / NAME
    shutil.copytree(pair, folder)
    (folder / f"{NAME}.gds").unlink()
    code, lines = check(folder)
    assert code == 1
    assert lines == [f"FAIL {name}: cannot run: no {NAME}.gds in {folder}" for name in checks.CHECKS]


@pytest.mark.parametrize("garble", [lambda data: random.Random(1).randbytes(4096),
                                    lambda data: data[:300]], ids=["random", "truncated"])
def test_garbled_gds_cannot_run(pair, tmp_path, garble):
    folder = tmp_path / NAME
    shutil.copytree(pair, folder)
    gds = folder / f"{NAME}.gds"
    gds.write_bytes(garble(gds.read_bytes()))
    code, lines = check(folder)
    assert code == 1
    assert len(lines) == len(checks.CHECKS)
    assert all(line.startswith(f"FAIL {name}: cannot run: ") for line, name in zip(lines, checks.CHECKS))


def test_missing_request_cannot_run(pair, tmp_path):
    folder = tmp_path / NAME
    shutil.copytree(pair, folder)
    (folder / "request.yaml").unlink()
    code, lines = check(folder, "dummies")
    assert code == 1 and lines[0].startswith("FAIL dummies: cannot run: request.yaml: file: no such file")


def test_cell_without_units_cannot_run(pair, tmp_path):
    def edit(layout, top):
        for unit in columns(top):
            unit.delete()

    code, lines = check(edited(pair, tmp_path, edit))
    assert code == 1
    assert lines[0] == f"FAIL centroid: cannot run: {NAME} holds no units"


def built(tmp_path_factory, name, source=None):
    out = tmp_path_factory.mktemp(name) / name
    source = source or f"cells/{name}.yaml"
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", source, str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def caps(tmp_path_factory):
    return built(tmp_path_factory, "caps_1248")


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    return built(tmp_path_factory, "res_pair")


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    return built(tmp_path_factory, "mirror_n_1to4")


@pytest.fixture(scope="module")
def pmos_pair(tmp_path_factory):
    return built(tmp_path_factory, "pair_p_2d")


@pytest.fixture(scope="module")
def two_dummies(tmp_path_factory):
    name = "nmos_gate_0335_abbaabba"
    return built(tmp_path_factory, name, f"tests/cases/request/{name}.yaml")


def test_capacitor_array_passes(caps):
    code, lines = check(caps)
    assert code == 0, lines
    # 1:2:4:8 on 5 x 3 units in a ring of dummies: every group sits on the array centre
    assert lines[0].startswith("PASS centroid: A at") and lines[0].count("dx 0 dy 0") == 4


def test_capacitor_without_top_plate_fails(caps, tmp_path):
    def edit(layout, top):
        unit = layout.cell("caps_1248_unit")
        leaf = next(unit.each_inst()).cell
        leaf.shapes(layout.layer(126, 0)).clear()
        top.shapes(layout.layer(126, 0)).clear()

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "centroid")
    assert code == 1
    assert "without both plates" in lines[0]


def test_resistor_pair_passes(resistors):
    code, lines = check(resistors)
    assert code == 0, lines


def test_resistor_with_one_head_fails(resistors, tmp_path):
    def edit(layout, top):
        leaf = layout.cell(next(c.name for c in layout.each_cell() if c.name.startswith("res_pair_rppd")))
        poly = layout.layer(5, 0)
        body = leaf.bbox_per_layer(layout.layer(128, 0))
        for shape in [shape for shape in leaf.shapes(poly).each() if shape.bbox().top <= body.bottom]:
            shape.delete()

    code, lines = check(edited_copy(resistors, tmp_path, "res_pair", edit), "centroid")
    assert code == 1
    assert "1 heads, not 2" in lines[0]


def edited_copy(folder, tmp_path, name, edit):
    copy = tmp_path / name
    shutil.copytree(folder, copy)
    layout = db.Layout()
    layout.read(str(copy / f"{name}.gds"))
    edit(layout, layout.cell(name))
    layout.write(str(copy / f"{name}.gds"))
    return copy


# CHECKS LEFT OUT BY THE REQUEST

@pytest.fixture(scope="module")
def unmatched(tmp_path_factory):
    return built(tmp_path_factory, "rows_res", "tests/cases/groups/rows_res.yaml")


def test_cell_without_a_matched_group_has_nothing_to_judge(unmatched):
    code, lines = check(unmatched, "centroid")
    assert code == 1
    assert lines == ["FAIL centroid: nothing to judge: no group is matched (filter)"]


@pytest.mark.parametrize("path, expected", [
    ("cells/pair_n_abba.yaml", {}),
    ("tests/cases/groups/rows_nmos.yaml", {}),
    ("tests/cases/groups/rows_res.yaml", {"centroid": "rows_res holds no matched group"}),
    ("tests/cases/groups/rows_caps_on_bulk.yaml", {"centroid": "rows_caps_on_bulk holds no matched group"}),
])
def test_request_tells_what_to_leave_out(path, expected):
    assert checks.left_out(load_request(ROOT / path)) == expected


def test_applicable_checks_leave_the_centroid_out_and_say_so(unmatched):
    code, lines = check(unmatched, applicable=True)
    assert code == 0, lines
    assert lines[0] == "LEFT OUT centroid: rows_res holds no matched group"
    assert [line.split(":")[0] for line in lines[1:]] == ["PASS dummies", "PASS current_density", "PASS ring"]


def test_applicable_checks_of_a_matched_cell_are_all_four(pair):
    code, lines = check(pair, applicable=True)
    assert code == 0, lines
    assert [line.split(":")[0] for line in lines] == [f"PASS {name}" for name in checks.CHECKS]


def test_nothing_left_to_run_fails(unmatched):
    code, lines = check(unmatched, "centroid", applicable=True)
    assert code == 1
    assert lines == ["LEFT OUT centroid: rows_res holds no matched group",
                     "FAIL: every check asked for is left out, so nothing is judged"]


def test_applicable_checks_without_a_request_all_fail(unmatched, tmp_path):
    folder = tmp_path / "rows_res"
    shutil.copytree(unmatched, folder)
    (folder / "request.yaml").unlink()
    code, lines = check(folder, applicable=True)
    assert code == 1
    assert [line.split(":")[0] for line in lines] == [f"FAIL {name}" for name in checks.CHECKS]


def test_unmatched_unit_with_a_wrong_property_fails_the_dummy_check(unmatched, tmp_path):
    # the centroid check, which names such a unit, is left out for this cell
    def edit(layout, top):
        next(top.each_inst()).set_property(tech.DEVICE_PROPERTY, "Q")

    folder = edited_copy(unmatched, tmp_path, "rows_res", edit)
    code, lines = check(folder, applicable=True)
    assert code == 1
    expected = r"FAIL dummies: group filter: unit at -?\d+ -?\d+ carries Q but its nets make it R"
    assert re.fullmatch(expected, lines[1]), lines


# DUMMIES

@pytest.mark.parametrize("end, index, column", [("first", 0, 1), ("last", -1, 4)])
def test_missing_end_dummy_fails(pair, tmp_path, end, index, column):
    def edit(layout, top):
        columns(top)[index].delete()

    code, lines = check(edited(pair, tmp_path, edit), "dummies")
    xs, y, _ = positions(pair)
    assert code == 1
    assert lines == [f"FAIL dummies: row at y {y}: {end} unit at x {xs[column]} is A, not a dummy"]


def test_dummy_is_judged_by_its_nets(pair, tmp_path):
    def edit(layout, top):
        units = columns(top)
        units[1].set_property(1, "D")
        units[0].delete()

    code, lines = check(edited(pair, tmp_path, edit), "dummies")
    xs, y, _ = positions(pair)
    assert code == 1
    assert lines == [f"FAIL dummies: row at y {y}: first unit at x {xs[1]} is A, not a dummy"]


def test_unit_on_one_wrong_net_is_no_dummy(pair, tmp_path):
    # the left dummy's Metal1 is cut from the ring and labelled OUTN, so d, g and s are all on OUTN
    def edit(layout, top):
        unit = columns(top)[0].bbox()
        metal1 = top.shapes(layout.layer(*tech.METAL1))
        bars = [shape for shape in metal1.each() if not shape.is_polygon()
                and shape.bbox().right <= unit.right and shape.bbox().left < unit.left]
        assert len(bars) == 2
        left = unit.left - 900
        for shape in bars:
            box = shape.bbox()
            shape.box = db.Box(left, box.bottom, box.right, box.top)
        tie = db.Box(left, min(s.bbox().bottom for s in bars), left + 260, max(s.bbox().top for s in bars))
        metal1.insert(tie)
        top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text("OUTN", db.Trans(tie.center().x, tie.center().y)))

    folder = edited(pair, tmp_path, edit)
    xs, y, _ = positions(pair)
    problem = "has every terminal on OUTN where a dummy has d g s on VSS"
    code, lines = check(folder, "dummies", "centroid")
    assert code == 1
    assert lines[0] == f"FAIL dummies: row at y {y}: first unit at x {xs[0]} is not known to be a dummy, it {problem}"
    assert lines[1].startswith(f"FAIL centroid: unit at {xs[0]} {y} {problem};")


# DUMMY ROWS AND ENDS

def caps_units(caps):
    """Unit origins of the capacitor array by row from the bottom."""
    layout = db.Layout()
    layout.read(str(caps / "caps_1248.gds"))
    rows = {}
    for unit in layout.cell("caps_1248").each_inst():
        rows.setdefault(unit.trans.disp.y, []).append(unit.trans.disp.x)
    return [(y, sorted(rows[y])) for y in sorted(rows)]


def test_capacitor_array_without_dummy_rows_fails(caps, tmp_path):
    rows = caps_units(caps)
    assert len(rows) == 5

    def edit(layout, top):
        for unit in list(top.each_inst()):
            if unit.trans.disp.y in (rows[0][0], rows[-1][0]):
                unit.delete()

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "dummies")
    assert code == 1
    assert lines == [f"FAIL dummies: row 0 of the grid (DDDDDDD) is missing at y {rows[0][0]}; "
                     f"row 4 of the grid (DDDDDDD) is missing at y {rows[-1][0]}"]


def test_capacitor_dummy_row_with_a_matched_unit_fails(caps, tmp_path):
    # the second dummy of the bottom row is cut from the ring and its bottom plate labelled B1, so it is A
    y, xs = caps_units(caps)[0]

    def edit(layout, top):
        metal1 = top.shapes(layout.layer(*tech.METAL1))
        ties = [shape for shape in metal1.each() if not shape.is_polygon()
                and xs[1] < shape.bbox().left and shape.bbox().right < xs[2] and shape.bbox().bottom < y]
        assert len(ties) == 1
        box = ties[0].bbox()
        ties[0].box = db.Box(box.left, box.bottom + 1000, box.right, box.top)
        top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text("B1", db.Trans(box.center().x, box.top)))

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "dummies")
    assert code == 1
    assert lines == [f"FAIL dummies: dummy row at y {y}: unit at x {xs[1]} is A, not a dummy"]


def test_two_dummies_at_each_end_pass(two_dummies):
    code, lines = check(two_dummies, "dummies", "ring")
    assert code == 0, lines
    assert lines[0] == "PASS dummies: 1 row as in the request, with 2 dummies at each end"
    assert lines[1].endswith("ntap ring on VDD: closed, 262 contacts on 4 sides, in NWell, every device inside")


@pytest.mark.parametrize("deleted, expected", [
    ([1], [("second", 2, "A")]),
    ([-2], [("second last", -3, "A")]),
    ([0, 1], [("first", 2, "A"), ("second", 3, "B")]),
])
def test_one_of_two_end_dummies_missing_fails(two_dummies, tmp_path, deleted, expected):
    name = "nmos_gate_0335_abbaabba"

    def edit(layout, top):
        units = columns(top)
        for index in deleted:
            units[index].delete()

    layout = db.Layout()
    layout.read(str(two_dummies / f"{name}.gds"))
    units = columns(layout.cell(name))
    y = units[0].trans.disp.y
    code, lines = check(edited_copy(two_dummies, tmp_path, name, edit), "dummies")
    assert code == 1
    assert lines == ["FAIL dummies: " + "; ".join(
        f"row at y {y}: {position} unit at x {units[column].trans.disp.x} is {letter}, not a dummy"
        for position, column, letter in expected)]


@pytest.mark.parametrize("row", [0, 4])
def test_capacitor_array_without_one_dummy_row_fails(caps, tmp_path, row):
    rows = caps_units(caps)

    def edit(layout, top):
        for unit in list(top.each_inst()):
            if unit.trans.disp.y == rows[row][0]:
                unit.delete()

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "dummies")
    assert code == 1
    assert lines == [f"FAIL dummies: row {row} of the grid (DDDDDDD) is missing at y {rows[row][0]}"]


def test_capacitor_dummy_row_short_of_a_unit_fails(caps, tmp_path):
    rows = caps_units(caps)

    def edit(layout, top):
        for unit in list(top.each_inst()):
            if (unit.trans.disp.x, unit.trans.disp.y) == (rows[0][1][3], rows[0][0]):
                unit.delete()

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "dummies")
    assert code == 1
    assert lines == [f"FAIL dummies: dummy row at y {rows[0][0]} holds 6 units where the grid has 7"]


@pytest.mark.parametrize("shift", [10, -10])
def test_unit_off_its_row_fails(caps, tmp_path, shift):
    # the most units stay on the rows of the grid, so the moved one is the row that does not fit
    rows = caps_units(caps)

    def edit(layout, top):
        for unit in list(top.each_inst()):
            if (unit.trans.disp.x, unit.trans.disp.y) == (rows[4][1][3], rows[4][0]):
                unit.transform(db.Trans(0, shift))

    code, lines = check(edited_copy(caps, tmp_path, "caps_1248", edit), "dummies")
    assert code == 1
    assert lines == [f"FAIL dummies: dummy row at y {rows[4][0]} holds 6 units where the grid has 7; "
                     f"row at y {rows[4][0] + shift} is not in the request's grid of 5 rows"]


# WELLS

def test_ring_wells_pass(mirror, pmos_pair):
    for folder in (mirror, pmos_pair):
        code, lines = check(folder, "ring")
        assert code == 0, lines
        assert "in NWell" in lines[0]


def delete_nwell(layout, top, cells):
    for cell in cells(layout, top):
        cell.shapes(layout.layer(*tech.NWELL)).clear()


def ring_corner(folder, name):
    """Lower left corner of the outermost ring's Activ, from the ring's NWell in the top cell."""
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.cell(name)
    well = db.Region(top.shapes(layout.layer(*tech.NWELL))).bbox()
    return well.left + guard_ring.WELL_MARGIN, well.bottom + guard_ring.WELL_MARGIN


def test_double_ring_without_nwell_fails(mirror, tmp_path):
    name = "mirror_n_1to4"
    x, y = ring_corner(mirror, name)
    folder = edited_copy(mirror, tmp_path, name, lambda layout, top: delete_nwell(layout, top, lambda l, t: [t]))
    code, lines = check(folder, "ring")
    assert code == 1
    assert lines == [f"FAIL ring: the ntap ring at {x} {y} lies outside NWell"]


@pytest.mark.parametrize("scope", ["top", "all"])
def test_pmos_cell_without_nwell_fails(pmos_pair, tmp_path, scope):
    # the PCell leaves keep an NWell of their own unless every cell loses it
    def cells(layout, top):
        return [top] if scope == "top" else list(layout.each_cell())

    name = "pair_p_2d"
    x, y = ring_corner(pmos_pair, name)
    hole = guard_ring.RING_WIDTH
    folder = edited_copy(pmos_pair, tmp_path, name, lambda layout, top: delete_nwell(layout, top, cells))
    code, lines = check(folder, "ring")
    assert code == 1
    problems = lines[0].removeprefix("FAIL ring: ").split("; ")
    assert problems[-2:] == [f"the ntap ring at {x} {y} lies outside NWell",
                             f"the ntap ring's hole at {x + hole} {y + hole} lies outside NWell"]
    if scope == "all":
        assert len(problems) == 3 and re.fullmatch(r"a PMOS gate at -?\d+ -?\d+ lies outside NWell", problems[0])
    else:
        assert len(problems) == 2
