import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from genmatch import checks, leaves, tech, wiring
from genmatch.build import build_units, cap_footprint, cap_geometry, jogs_fit, mesh_plate, strip_offsets, top_plate_mesh
from genmatch.fields import RequestError, RequestLoader
from genmatch.leaves import MosLeaf
from genmatch.placement import DUMMY, place
from genmatch.request import load_request, parse_request, strip_current
from test_checks import check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "groups"
NMOS = CASES / "rows_nmos.yaml"
CAPS = CASES / "rows_caps.yaml"


def data_of(path):
    return yaml.load(path.read_text(), Loader=RequestLoader)


def refusal(edit, path=NMOS):
    """The error that the request at `path`, changed by `edit`, is refused with."""
    data = data_of(path)
    edit(data)
    with pytest.raises(RequestError) as caught:
        parse_request(data)
    return caught.value


def refused(edit, path=NMOS):
    return refusal(edit, path).field


# REQUEST

def test_row_cell_parses_into_groups():
    request = load_request(NMOS)
    assert request.is_row_cell()
    assert [group.name for group in request.groups] == ["pair", "tail", "switches", "inverter"]
    assert [group.matched for group in request.groups] == [True, False, False, False]
    assert [(group.w, group.l, group.fingers) for group in request.groups] == [
        (12.0, 0.5, 4), (8.0, 0.5, 4), (2.0, 0.5, 2), (1.0, 0.5, 1)]
    assert sorted(request.devices) == ["A", "B", "N", "R", "S", "T"]
    assert request.grid() == ["DABBAD", "TT", "SR", "N"]
    assert request.group_of("T").name == "tail"
    assert request.twins == [("INP", "INN"), ("OUTN", "OUTP")]
    assert request.nets() == ["OUTN", "INP", "TAIL", "OUTP", "INN", "NB", "VSS", "AZ", "Y", "X"]
    assert (request.w, request.l, request.fingers, request.dummies) == (None, None, None, None)


def test_plain_request_is_one_matched_group():
    request = load_request(ROOT / "cells" / "pair_n_abba.yaml")
    assert not request.is_row_cell()
    [group] = request.groups
    assert (group.name, group.matched, group.w, group.fingers, group.dummies) == (None, True, 12.0, 4, 1)
    assert group.grid(request.device) == request.grid() == ["DABBAD"]


def test_unmatched_group_keeps_its_order_and_takes_no_dummies():
    def edit(data):
        data["groups"]["tail"]["pattern"] = "TU"
        data["groups"]["tail"]["devices"]["U"] = {"d": "TAIL", "g": "NB", "s": "VSS"}
        data["groups"]["tail"]["dummies"] = 0

    data = data_of(NMOS)
    edit(data)
    assert parse_request(data).grid()[1] == "TU"
    data["groups"]["tail"].pop("pattern")
    data["groups"]["tail"]["ratio"] = {"U": 1, "T": 2}
    assert parse_request(data).grid()[1] == "UTT"


def test_twins_are_found_in_the_matched_group_before_others():
    # the switches (S, R) are listed first and carry OUTN and OUTP on their drains too
    data = data_of(NMOS)
    groups = data["groups"]
    data["groups"] = {"switches": groups.pop("switches"), **groups}
    request = parse_request(data)
    assert request.twins == [("INP", "INN"), ("OUTN", "OUTP")]
    assert request.twin_devices("OUTN", "OUTP") == ("A", "B")
    assert request.twin_devices("INP", "INN") == ("A", "B")


def test_strip_share_is_counted_in_the_group():
    # TAIL feeds the pair's sources (4 units, 4 fingers) and the tail's drains (2 units, 4 fingers)
    request = load_request(NMOS)
    assert strip_current(request, "A", "s", 2, 4) == pytest.approx(60e-6 * 2 / (4 * 4))
    assert strip_current(request, "T", "d", 2, 4) == pytest.approx(60e-6 * 2 / (2 * 4))
    assert strip_current(request, "T", "g", 0, 4) == 0.0
    assert strip_current(request, DUMMY, "s", 2, 4) == 0.0


def drop(*path):
    def edit(data):
        where = data
        for key in path[:-1]:
            where = where[key]
        where.pop(path[-1])
    return edit


def put(value, *path):
    def edit(data):
        where = data
        for key in path[:-1]:
            where = where[key]
        where[path[-1]] = value
    return edit


@pytest.mark.parametrize("edit, field", [
    (put(2.0, "w"), "w"),
    (put("ABBA", "pattern"), "pattern"),
    (put({}, "groups"), "groups"),
    (put([1, 2], "groups"), "groups"),
    (drop("groups"), "w"),                  # without groups it is a plain request
    (drop("name"), "name"),
    (put(3, "groups", "tail"), "groups.tail"),
    (lambda data: data["groups"].update({"2nd": data["groups"].pop("tail")}), "groups.2nd"),
    (drop("groups", "tail", "matched"), "groups.tail.matched"),
    (put("yes", "groups", "tail", "matched"), "groups.tail.matched"),
    (drop("groups", "tail", "w"), "groups.tail.w"),
    (put(0.295, "groups", "inverter", "w"), "groups.inverter.w"),
    (put(0.125, "groups", "inverter", "l"), "groups.inverter.l"),
    (put(0, "groups", "inverter", "fingers"), "groups.inverter.fingers"),
    (put(0, "groups", "pair", "dummies"), "groups.pair.dummies"),
    (put(2, "groups", "tail", "dummies"), "groups.tail.dummies"),
    (put("TA", "groups", "tail", "pattern"), "groups.tail.pattern"),
    (put(["TT"], "groups", "tail", "rows"), "groups.tail.pattern"),
    (drop("groups", "tail", "pattern"), "groups.tail.pattern"),
    (lambda data: data["groups"]["switches"].update(rows=["SR", "R"], pattern=None) or
     data["groups"]["switches"].pop("pattern"), "groups.switches.rows"),
    (put({"T": {"d": "TAIL", "g": "NB"}}, "groups", "tail", "devices"), "groups.tail.devices.T.s"),
    (put({"T": {"p": "TAIL", "n": "NB"}}, "groups", "tail", "devices"), "groups.tail.devices.T.p"),
    (put({"D": {"d": "TAIL", "g": "NB", "s": "VSS"}}, "groups", "tail", "devices"), "groups.tail.devices.D"),
    (put("sg13_lv_pmos", "groups", "tail", "device"), "groups.tail.device"),
    (put(0.505, "groups", "tail", "l"), "groups.tail.l"),
    (put([["INP", "NB"]], "twins"), "twins.0"),
    (put({"TAIL": 1e-6, "NX": 1e-6}, "currents"), "currents.NX"),
    (put("ntap", "guard_ring"), "guard_ring"),
])
def test_bad_row_cell_field(edit, field):
    assert refused(edit) == field


def test_same_device_type_named_in_a_group_is_taken():
    data = data_of(NMOS)
    data["groups"]["tail"]["device"] = "sg13_lv_nmos"
    assert parse_request(data).group_of("T").name == "tail"


@pytest.mark.parametrize("edit, field", [
    (put({"A": {"p": "TOP", "n": "GP"}, "B": {"p": "TOP2", "n": "GN"}}, "groups", "storage", "devices"),
     "groups.storage.devices"),
    (put({"C": {"p": "IN", "n": "TOP"}}, "groups", "coupling", "devices"), "groups.coupling.devices.C.n"),
    (put({"C": {"p": "TOP", "n": "FILT"}}, "groups", "coupling", "devices"), "groups.coupling.devices"),
    (put(2, "groups", "coupling", "fingers"), "groups.coupling.fingers"),
    (put(1.135, "groups", "coupling", "w"), "groups.coupling.w"),
    (lambda data: data["groups"]["coupling"].update(w=1.14, l=1.14), "groups.coupling.l"),
])
def test_bad_capacitor_group(edit, field):
    assert refused(edit, CAPS) == field


# BUILD

def build(path, out):
    return subprocess.run([sys.executable, "-m", "genmatch", "build", str(path), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    out = tmp_path_factory.mktemp("rows") / "rows_nmos"
    result = build(NMOS, out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def two_matched(tmp_path_factory):
    out = tmp_path_factory.mktemp("rows") / "rows_two_matched"
    result = build(CASES / "rows_two_matched.yaml", out)
    assert result.returncode == 0, result.stderr
    return out


def test_netlist_has_each_unit_with_its_group_size(nmos):
    lines = [line for line in (nmos / "rows_nmos.spice").read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 11
    sizes = {line.split()[0]: " ".join(line.split()[-3:]) for line in lines}
    assert sizes["XD0_0"] == sizes["XA0_1"] == "w=12u l=0.5u ng=4"
    assert sizes["XT1_0"] == sizes["XT1_1"] == "w=8u l=0.5u ng=4"
    assert sizes["XS2_0"] == "w=2u l=0.5u ng=2"
    assert sizes["XN3_0"] == "w=1u l=0.5u ng=1"
    assert [name for name in sizes if name.startswith("XD")] == ["XD0_0", "XD0_5"]


def test_record_and_gds_name_each_unit_group(nmos):
    record = json.loads((nmos / "rows_nmos.json").read_text())
    groups = {(unit["device"], unit["group"]) for unit in record["units"]}
    assert groups == {("D", "pair"), ("A", "pair"), ("B", "pair"), ("T", "tail"), ("S", "switches"),
                      ("R", "switches"), ("N", "inverter")}
    layout = db.Layout()
    layout.read(str(nmos / "rows_nmos.gds"))
    found = sorted((inst.property(tech.DEVICE_PROPERTY), inst.property(tech.GROUP_PROPERTY))
                   for inst in layout.cell("rows_nmos").each_inst())
    assert found == sorted((unit["device"], unit["group"]) for unit in record["units"])


def test_bands_stack_in_order_and_share_one_axis(nmos):
    record = json.loads((nmos / "rows_nmos.json").read_text())
    bands = {}
    for unit in record["units"]:
        bands.setdefault(unit["group"], set()).add(unit["y"])
    ys = [bands[name] for name in ("pair", "tail", "switches", "inverter")]
    assert all(len(band) == 1 for band in ys)
    assert [band.pop() for band in ys] == sorted(unit["y"] for unit in record["units"]
                                                 if unit["col"] == 0)
    assert all(unit["x"] % tech.GRID == 0 and unit["y"] % tech.GRID == 0 for unit in record["units"])


def test_twins_spanning_groups_stay_equal(nmos):
    # INP and INN leave the pair's gates upwards and the switches' sources downwards
    record = json.loads((nmos / "rows_nmos.json").read_text())
    assert [twin["nets"] for twin in record["twins"]] == [["INP", "INN"], ["OUTN", "OUTP"]]
    for twin in record["twins"]:
        first, second = (record["routes"][net] for net in twin["nets"])
        assert (first["length"], first["vias"]) == (second["length"], second["vias"])
        assert {row for row, _, _ in twin["units"]} == {0}


def test_shared_tail_keeps_its_fed_comb(tmp_path):
    # TAIL is on the sources of both twins and on the drains of the tail group's units
    built = build_units(load_request(NMOS), tmp_path)
    assert built.wiring.router.nets["TAIL"].port is not None


# TOP-PLATE MESH

def unit_of(width, height):
    """A MIM unit whose TopMetal1 plate is `width` by `height`."""
    plate = db.Box(0, 0, width, height)
    mim = plate.enlarged(430, 430)
    return leaves.CmimLeaf(mim, mim.enlarged(600, 600), plate)


# plates at TM1.a, and 5 nm under it either way
@pytest.mark.parametrize("width, height", [(1640, 1640), (1635, 1640), (1640, 1635)])
def test_mesh_is_tm1a_wide_and_tm1b_apart(width, height):
    cmim = unit_of(width, height)
    plate = mesh_plate(cmim.top_plate)
    assert (plate.width(), plate.height()) == (tech.TM1_WIDTH, tech.TM1_WIDTH)
    assert (plate & cmim.top_plate) == cmim.top_plate
    if width == height == tech.TM1_WIDTH:
        assert plate == cmim.top_plate

    step = wiring.PITCH_Y
    pitch_x = -(-cap_footprint(cmim) // step) * step
    pitch_y = -(-cap_geometry(cmim).min_pitch_y // step) * step
    layout = db.Layout()
    mesh = top_plate_mesh(layout, layout.create_cell("mesh"), place(["DDD", "DAD", "DDD"], pitch_x, pitch_y), cmim)
    assert mesh.count() == 1
    assert mesh.width_check(tech.TM1_WIDTH).is_empty()
    assert mesh.space_check(tech.TM1_SPACE).is_empty()


# FINGERS UNDER 0.3 UM BESIDE WIDER ONES

MIXED = CASES / "rows_nmos_013_narrow_and_wide_fingers.yaml"


def leaf_by_hand(spacing, strips):
    """A MOS leaf of `strips` strips `spacing` apart, drawn like the kit's 0.15 um fingers."""
    xs = [150 + k * spacing for k in range(strips)]
    gates = [db.Box(a + 220, -105, b - 220, 405) for a, b in zip(xs, xs[1:])]
    return MosLeaf(db.Box(0, 0, xs[-1] + 150, 300), gates, [db.Box(x - 80, 20, x + 80, 280) for x in xs], 300,
                   [1] * strips)


@pytest.mark.parametrize("spacing, pitch, offsets", [
    (510, 510, [0, 0, 0]),
    (570, 510, [-60, 0, 60]),
    (510, 570, [60, 0, -60]),
    (590, 530, [-120, -60, 0, 60, 120]),
    (1290, 450, [30, -30]),              # three columns to a strip
])
def test_strip_offsets_share_the_drift_between_both_ends(spacing, pitch, offsets):
    assert strip_offsets(leaf_by_hand(spacing, len(offsets)), pitch) == offsets


def test_four_dog_bone_fingers_fit_on_the_grid_of_wider_ones():
    # with five, the first strip's stub jogs 150 nm towards the second and comes within 160 nm of it
    assert jogs_fit(leaf_by_hand(570, 5), 510)
    assert not jogs_fit(leaf_by_hand(570, 6), 510)


def mixed(tmp_path, order, edit):
    """MIXED with its groups in `order` and changed by `edit(data)`, built into tmp_path."""
    data = data_of(MIXED)
    data["groups"] = {name: data["groups"][name] for name in order}
    edit(data)
    path = tmp_path / MIXED.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    out = tmp_path / MIXED.stem
    return build(path, out), out


@pytest.mark.parametrize("order", [("switch", "pair", "mirror"), ("pair", "mirror", "switch")],
                         ids=["narrow_first", "wide_first"])
def test_narrow_and_wide_fingers_share_one_grid_in_either_order(tmp_path, order):
    # the switch's 0.15 um fingers have their strips 570 nm apart and the others 510 nm; ZF on the
    # jogged source strips needs more Metal1 than a stub has, so the check must judge the stubs by share
    def edit(data):
        data["groups"]["switch"]["devices"]["F"]["s"] = "ZF"
        data["currents"]["ZF"] = 0.38e-3

    result, out = mixed(tmp_path, order, edit)
    assert result.returncode == 0, result.stderr
    record = json.loads((out / f"{out.name}.json").read_text())
    grid = record["routing_grid"]
    assert grid["pitch_x"] == 510
    assert min(record["units"], key=lambda unit: unit["y"])["group"] == order[0]

    # the kit draws the source strips at 150 and 1290 nm, so both stubs jog 60 nm inwards
    units = {(unit["row"], unit["col"]): unit["x"] for unit in record["units"]}
    columns = {grid["x0"] + access["node"][1] * grid["pitch_x"] - units[(access["row"], access["col"])]
               for access in record["access"] if access["net"] == "ZF"}
    assert columns == {210, 1230}
    code, lines = check(out, applicable=True)
    assert code == 0, lines


def test_fingers_whose_jogs_fit_no_grid_stop_the_build(tmp_path):
    # six fingers of the switch on the 510 nm grid of the others, and six of the mirror on the switch's 570 nm
    def edit(data):
        data["groups"]["switch"].update(w=0.9, fingers=6)
        data["groups"]["mirror"].update(w=4.8, fingers=6)

    result, out = mixed(tmp_path, ("pair", "mirror", "switch"), edit)
    assert result.returncode == 1
    assert result.stderr.startswith("error: groups.switch.fingers: the Metal1 jogs from its strips to the columns "
                                    "of a 0.51 um routing grid"), result.stderr
    assert not out.exists()


# OWN CHECKS

def edited(folder, tmp_path, edit):
    """A copy of a built row cell with its GDS changed by `edit(units)`, its instances by group."""
    name = folder.name
    copy_folder = tmp_path / name
    shutil.copytree(folder, copy_folder)
    layout = db.Layout()
    layout.read(str(copy_folder / f"{name}.gds"))
    units = {}
    for instance in layout.cell(name).each_inst():
        units.setdefault(instance.property(tech.GROUP_PROPERTY), []).append(instance)
    for row in units.values():
        row.sort(key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))
    edit(units)
    layout.write(str(copy_folder / f"{name}.gds"))
    return copy_folder


def assert_every_check_passes(folder):
    code, lines = check(folder)
    assert code == 0, lines
    assert [line.split(":")[0] for line in lines] == [f"PASS {name}" for name in checks.CHECKS]


@pytest.mark.parametrize("case", ["nmos", "two_matched"])
def test_row_cell_passes_every_check(request, case):
    assert_every_check_passes(request.getfixturevalue(case))


@pytest.mark.parametrize("move", [0, 5, 10])
def test_matched_unit_moved_is_off_its_group_centre(nmos, tmp_path, move):
    def edit(units):
        units["pair"][1].transform(db.Trans(move, 0))

    code, lines = check(edited(nmos, tmp_path, edit), "centroid")
    if move:
        assert code == 1 and lines[0].startswith("FAIL centroid: off the centre of group pair: A;"), lines
        assert f"dx {move / 2:g} dy 0" in lines[0]
    else:
        assert code == 0, lines


def test_unmatched_unit_moved_is_held_to_no_centroid(nmos, tmp_path):
    def edit(units):
        units["tail"][0].transform(db.Trans(-5, 0))

    code, lines = check(edited(nmos, tmp_path, edit), "centroid")
    assert code == 0, lines
    assert "not matched, so held to no centroid: tail, switches, inverter" in lines[0]


@pytest.mark.parametrize("pair_move, mirror_move", [(40, 10), (20, 20)])
def test_each_matched_group_is_judged_about_its_own_centre(two_matched, tmp_path, pair_move, mirror_move):
    # one of four A units of the pair and one of two N units of the mirror, so the offsets are a
    # quarter and a half of the moves, unequal in both orders
    def edit(units):
        units["pair"][1].transform(db.Trans(pair_move, 0))
        units["mirror"][2].transform(db.Trans(mirror_move, 0))

    code, lines = check(edited(two_matched, tmp_path, edit), "centroid")
    assert code == 1
    text = lines[0]
    assert text.startswith("FAIL centroid: off the centre of group pair: A; off the centre of group mirror: N;")
    assert f"dx {pair_move // 4} dy 0, B at" in text and f"dx {mirror_move // 2} dy 0, M at" in text, text


def test_one_group_moved_leaves_the_other_centred(two_matched, tmp_path):
    def edit(units):
        units["mirror"][2].transform(db.Trans(5, 0))

    code, lines = check(edited(two_matched, tmp_path, edit), "centroid")
    assert code == 1
    assert "off the centre of group mirror: N" in lines[0] and "group pair: A at" in lines[0]
    assert "off the centre of group pair" not in lines[0]


def test_matched_group_missing_an_end_dummy_fails(nmos, tmp_path):
    def edit(units):
        units["pair"][-1].delete()

    code, lines = check(edited(nmos, tmp_path, edit), "dummies")
    assert code == 1
    assert lines[0].startswith("FAIL dummies: group pair: row at y ") and "last unit at x" in lines[0], lines


def test_unit_without_its_group_fails(nmos, tmp_path):
    def edit(units):
        units["tail"][0].delete_property(tech.GROUP_PROPERTY)

    code, lines = check(edited(nmos, tmp_path, edit), "centroid", "dummies")
    assert code == 1
    assert all("carries no group property" in line for line in lines), lines


def test_unit_in_another_group_fails(nmos, tmp_path):
    def edit(units):
        units["tail"][0].set_property(tech.GROUP_PROPERTY, "pair")

    code, lines = check(edited(nmos, tmp_path, edit), "centroid")
    assert code == 1
    assert "carries group pair but its device T is in group tail" in lines[0], lines


def test_unit_in_an_unknown_group_fails(nmos, tmp_path):
    def edit(units):
        units["tail"][0].set_property(tech.GROUP_PROPERTY, "nogroup")

    code, lines = check(edited(nmos, tmp_path, edit), "dummies")
    assert code == 1
    assert "carries group nogroup, which the request does not have" in lines[0], lines


def fake_cell(request, rows):
    """A cell of units placed as `rows` ({group: [(x, y, letter)]}), for the dummy check alone."""
    units = [checks.Unit(x, y, letter, db.Region(), None, None, letter=letter, group=group)
             for group, placed in rows.items() for x, y, letter in placed]
    return checks.BuiltCell(request, units, (0, 0))


NMOS_ROWS = {"pair": [(x, 0, letter) for x, letter in zip(range(0, 6000, 1000), "DABBAD")],
             "tail": [(1000, 9000, "T"), (2000, 9000, "T")],
             "switches": [(1000, 18000, "S"), (2000, 18000, "R")],
             "inverter": [(1500, 27000, "N")]}


def test_dummy_check_by_hand():
    found = checks.check_dummies(fake_cell(load_request(NMOS), NMOS_ROWS))
    assert found.passed, found.text
    assert found.text.startswith("group pair: 1 row as in the request, with 1 dummy at each end; "
                                 "group tail: 1 row as in the request, without dummies")


def test_dummy_in_an_unmatched_group_fails():
    rows = copy.deepcopy(NMOS_ROWS)
    rows["switches"][1] = (2000, 18000, DUMMY)
    found = checks.check_dummies(fake_cell(load_request(NMOS), rows))
    assert not found.passed
    assert "group switches: unit at 2000 18000 is a dummy, where an unmatched group has none" in found.text


@pytest.mark.parametrize("missing, check_name", [("inverter", "dummies"), ("pair", "dummies"),
                                                  ("pair", "centroid")])
def test_group_without_units_fails(missing, check_name):
    rows = copy.deepcopy(NMOS_ROWS)
    del rows[missing]
    found = checks.RUNNERS[check_name](fake_cell(load_request(NMOS), rows))
    assert not found.passed
    assert f"group {missing} has no units" in found.text


def test_case_names_are_unique_over_both_folders():
    request_cases = {path.stem for path in (ROOT / "tests" / "cases" / "request").glob("*.yaml")}
    assert not request_cases & {path.stem for path in CASES.glob("*.yaml")}
