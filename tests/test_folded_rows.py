from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from genmatch import tech
from genmatch.fields import RequestError
from genmatch.placement import DUMMY, PatternError, arrange, centroid_offsets, folded_rows, ratioed_row
from genmatch.request import load_request, parse_request
from test_checks import check
from test_row_cells import assert_every_check_passes, build, data_of, drop, edited, put, refusal

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ROOT / "tests" / "cases" / "groups"
REQUESTS = ROOT / "tests" / "cases" / "request"
TWO_ROWS = GROUPS / "rows_disc_n1_bias_two_rows.yaml"
FIVE_ROWS = GROUPS / "rows_disc_n1_bias_five_rows.yaml"
THREE_ROWS = REQUESTS / "mirror_1to4to10_three_rows.yaml"
DISC_N1 = ROOT / "designs" / "discriminator" / "cells" / "disc_n1.yaml"


def refused(edit, path=TWO_ROWS):
    error = refusal(edit, path)
    return error.field, error.message


def centred(grid):
    return all(offset == (0, 0) for offset in centroid_offsets(grid).values())


# ARRANGEMENT

def test_bias_mirror_in_two_rows_by_hand():
    rows = folded_rows({"A": 2, "T": 32, "S": 16}, 2)
    assert rows == ["TTTTTTTTSSSSASSSSTTTTTTTT"] * 2
    assert centred(rows)


@pytest.mark.parametrize("ratio, count, rows", [
    ({"A": 1, "B": 4, "C": 10}, 3, ["CCBCC", "CBABC", "CCBCC"]),
    ({"A": 1, "T": 16, "S": 8}, 5, ["TTTTT", "TSSST", "TSAST", "TSSST", "TTTTT"]),
    ({"A": 1, "B": 8}, 3, ["BBB", "BAB", "BBB"]),
    # the odd device takes the centre and its pairs come next, although it is the larger one
    ({"A": 3, "B": 6}, 3, ["BAB", "BAB", "BAB"]),
    ({"A": 2, "B": 2}, 2, ["AB", "BA"]),
    ({"A": 4, "B": 2}, 2, ["ABA", "ABA"]),
    ({"A": 2, "B": 4, "C": 6}, 4, ["CCC", "BAB", "BAB", "CCC"]),
])
def test_folded_rows_are_centred_in_both_axes(ratio, count, rows):
    folded = folded_rows(ratio, count)
    assert folded == rows
    assert {letter: sum(row.count(letter) for row in folded) for letter in ratio} == ratio
    assert centred(folded)


@pytest.mark.parametrize("ratio", [{"A": 1, "B": 4}, {"A": 1, "T": 16, "S": 8}, {"A": 3, "B": 2}, {"A": 2, "B": 4}])
def test_one_row_is_the_ratioed_row(ratio):
    assert folded_rows(ratio, 1) == [ratioed_row(ratio)]
    assert arrange("sg13_lv_nmos", None, ratio, 1, 1) == arrange("sg13_lv_nmos", None, ratio, 1)


def test_every_row_gets_its_dummies():
    grid = arrange("sg13_lv_nmos", None, {"A": 1, "B": 4, "C": 10}, 2, 3)
    assert grid == ["DDCCBCCDD", "DDCBABCDD", "DDCCBCCDD"]
    assert centred(grid)


@pytest.mark.parametrize("ratio, count, message", [
    ({"A": 1, "T": 16, "S": 8}, 2, "no common centroid in 2 rows: device A has an odd unit count"),
    ({"A": 3, "B": 1, "C": 2}, 2, "no common centroid in 2 rows: devices A, B have odd unit counts"),
    ({"A": 1, "T": 16, "S": 8}, 3, "25 units do not fill 3 rows of equal length"),
    ({"A": 2, "B": 4}, 4, "6 units do not fill 4 rows of equal length"),
    ({"A": 2, "B": 4}, 7, "6 units do not fill 7 rows of equal length"),
    ({"A": 1, "B": 5}, 3, "no common centroid in 3 rows of 2 units: devices A, B have odd unit counts"),
    ({"A": 1, "B": 3, "C": 5}, 3, "no point-symmetric arrangement in 3 rows: devices A, B, C have odd unit counts"),
])
def test_rows_without_a_common_centroid_are_refused(ratio, count, message):
    with pytest.raises(PatternError, match=message):
        folded_rows(ratio, count)


# REQUEST

def test_folded_group_parses_with_its_rows():
    request = load_request(TWO_ROWS)
    bias = request.group_named("bias")
    assert bias.ratio_rows == 2
    assert bias.grid(request.device) == ["DTTTTTTTTSSSSASSSSTTTTTTTTD"] * 2
    assert [group.ratio_rows for group in request.groups] == [2, 1, 1]
    assert request.unit_counts() == {"A": 2, "T": 32, "S": 16, "P": 2, "N": 2, "I": 3, "H": 1}


def test_folded_bias_keeps_the_devices_of_disc_n1():
    """Same letters, nets, length and currents as the discriminator's bias group, with every
    device's total width kept."""
    folded, original = load_request(TWO_ROWS), load_request(DISC_N1)
    assert folded.currents == original.currents
    assert folded.devices == original.devices
    for name in ("cmfb_tails", "sinks"):
        assert folded.group_named(name) == original.group_named(name)
    bias, one_row = folded.group_named("bias"), original.group_named("bias")
    assert bias.l == one_row.l
    for letter in bias.devices:
        assert bias.w * bias.ratio[letter] == one_row.w * one_row.ratio[letter]


def test_plain_request_folds_too():
    request = load_request(THREE_ROWS)
    assert not request.is_row_cell()
    assert request.grid() == ["DCCBCCD", "DCBABCD", "DCCBCCD"]


def test_one_row_asked_is_the_unfolded_group():
    data = data_of(DISC_N1)
    data["groups"]["bias"]["ratio_rows"] = 1
    assert parse_request(data).grid() == load_request(DISC_N1).grid()


@pytest.mark.parametrize("count", [0, -1, 2.0, 1.5, "2", "two", True, None, [2]])
def test_garbled_or_low_count_is_refused(count):
    field, message = refused(put(count, "groups", "bias", "ratio_rows"))
    assert field == "groups.bias.ratio_rows"
    assert message == f"must be an integer of at least 1, got {count!r}"


@pytest.mark.parametrize("ratio, count, message", [
    ({"A": 1, "T": 16, "S": 8}, 3, "25 units do not fill 3 rows of equal length"),
    ({"A": 1, "T": 16, "S": 8}, 4, "no common centroid in 4 rows: device A has an odd unit count"),
    ({"A": 2, "T": 32, "S": 16}, 51, "50 units do not fill 51 rows of equal length"),
    ({"A": 3, "T": 32, "S": 15}, 5, "no common centroid in 5 rows of 10 units: devices A, S have odd unit counts, "
                                    "where rows of even length centre only even counts"),
])
def test_count_without_a_centroid_is_refused(ratio, count, message):
    field, text = refused(lambda data: data["groups"]["bias"].update(ratio=ratio, ratio_rows=count))
    assert field == "groups.bias.ratio_rows"
    assert text.startswith(message), text


@pytest.mark.parametrize("count, rows", [(1, 1), (2, 2), (5, 5), (25, 25)])
def test_count_that_holds_a_centroid_is_taken(count, rows):
    data = data_of(TWO_ROWS)
    data["groups"]["bias"]["ratio_rows"] = count
    grid = parse_request(data).group_named("bias").grid("sg13_lv_nmos")
    assert len(grid) == rows and centred(grid)


def test_disc_n1_units_in_two_rows_are_refused():
    data = data_of(DISC_N1)
    data["groups"]["bias"]["ratio_rows"] = 2
    with pytest.raises(RequestError) as caught:
        parse_request(data)
    assert str(caught.value) == ("groups.bias.ratio_rows: no common centroid in 2 rows: device A has an odd unit "
                                 "count, where an even number of rows centres only even counts (halve the unit "
                                 "and double every count)")


def unmatched_bias(data):
    data["groups"]["bias"].update(matched=False, dummies=0)


def pattern_bias(data):
    bias = data["groups"]["bias"]
    bias.pop("ratio")
    bias["pattern"] = "TTTTTTTTTTTTTTTTSSSSSSSSAASSSSSSSSTTTTTTTTTTTTTTTT"


def rows_bias(data):
    bias = data["groups"]["bias"]
    bias.pop("ratio")
    bias["rows"] = ["TTTTTTTTSSSSASSSSTTTTTTTT"] * 2


@pytest.mark.parametrize("edit, message", [
    (unmatched_bias, "folds a matched group about its common centroid"),
    (pattern_bias, "folds a ratio into rows, where pattern gives the rows itself"),
    (rows_bias, "folds a ratio into rows, where rows gives the rows itself"),
    (put(2, "groups", "cmfb_tails", "ratio_rows"), "folds a ratio into rows, where pattern gives the rows itself"),
])
def test_count_where_it_does_not_apply_is_refused(edit, message):
    field, text = refused(edit)
    assert field.endswith(".ratio_rows")
    assert text.startswith(message), text


def test_rows_without_the_count_still_fold_by_hand():
    data = data_of(TWO_ROWS)
    rows_bias(data)
    data["groups"]["bias"].pop("ratio_rows")
    assert parse_request(data).grid() == load_request(TWO_ROWS).grid()


def capacitor_group(data):
    storage = data["groups"]["storage"]
    storage.pop("rows")
    storage.update(ratio={"A": 1, "B": 2}, ratio_rows=1)


def resistor_ratio(data):
    data.pop("pattern")
    data.update(ratio={"A": 2, "B": 2}, ratio_rows=2)


@pytest.mark.parametrize("path, edit, field, message", [
    (GROUPS / "rows_caps.yaml", capacitor_group, "groups.storage.ratio_rows", "a capacitor array takes its own rows"),
    (ROOT / "cells" / "caps_1248.yaml", put(3, "ratio_rows"), "ratio_rows", "a capacitor array takes its own rows"),
    (ROOT / "cells" / "res_pair.yaml", resistor_ratio, "ratio_rows",
     "folds a MOS ratio only, not a rppd one; give rows to choose them"),
    (TWO_ROWS, put(2, "ratio_rows"), "ratio_rows", "is given in each group of a row cell"),
    (ROOT / "cells" / "pair_n_abba.yaml", put(2, "ratio_rows"), "ratio_rows",
     "folds a ratio into rows, where pattern gives the rows itself"),
])
def test_count_on_another_request_is_refused(path, edit, field, message):
    found, text = refused(edit, path)
    assert found == field
    assert text.startswith(message), text


def test_missing_count_is_one_row():
    data = data_of(TWO_ROWS)
    drop("groups", "bias", "ratio_rows")(data)
    grid = parse_request(data).group_named("bias").grid("sg13_lv_nmos")
    assert grid == [DUMMY + ratioed_row({"A": 2, "T": 32, "S": 16}) + DUMMY]


# BUILT CELLS

def built(tmp_path_factory, path):
    out = tmp_path_factory.mktemp("folded") / path.stem
    result = build(path, out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    return built(tmp_path_factory, TWO_ROWS)


@pytest.fixture(scope="module")
def three(tmp_path_factory):
    return built(tmp_path_factory, THREE_ROWS)


def unit_centres(folder, group=None):
    """Unit instances of the built cell by device letter, as doubled centres of their boxes, and
    the doubled centre of all units of `group` (of every unit where None)."""
    layout = db.Layout()
    layout.read(str(folder / f"{folder.name}.gds"))
    by_letter = {}
    box = db.Box()
    for instance in layout.cell(folder.name).each_inst():
        if group is not None and instance.property(tech.GROUP_PROPERTY) != group:
            continue
        bbox = instance.bbox()
        box += bbox
        by_letter.setdefault(instance.property(tech.DEVICE_PROPERTY), []).append(
            (bbox.left + bbox.right, bbox.bottom + bbox.top))
    return by_letter, (box.left + box.right, box.bottom + box.top)


@pytest.mark.parametrize("case, group, letters, rows", [
    ("folded", "bias", "ATS", 2),
    ("three", None, "ABC", 3),
])
def test_built_fold_is_centred_in_both_axes(request, case, group, letters, rows):
    by_letter, (cx2, cy2) = unit_centres(request.getfixturevalue(case), group)
    assert sorted(by_letter) == sorted(letters + DUMMY)
    assert len({y for centres in by_letter.values() for _, y in centres}) == rows
    for letter in letters:
        centres = by_letter[letter]
        x = Fraction(sum(x for x, _ in centres), len(centres))
        y = Fraction(sum(y for _, y in centres), len(centres))
        assert (x, y) == (cx2, cy2), letter


def test_built_fold_has_each_unit_on_its_grid_place(folded):
    """Every row of the bias group in the GDS reads as the request's row, dummies at both ends."""
    layout = db.Layout()
    layout.read(str(folded / f"{folded.name}.gds"))
    rows = {}
    for instance in layout.cell(folded.name).each_inst():
        if instance.property(tech.GROUP_PROPERTY) == "bias":
            rows.setdefault(instance.trans.disp.y, []).append((instance.trans.disp.x,
                                                              instance.property(tech.DEVICE_PROPERTY)))
    read = ["".join(letter for _, letter in sorted(row)) for _, row in sorted(rows.items())]
    assert read == load_request(TWO_ROWS).group_named("bias").grid("sg13_lv_nmos")


@pytest.mark.parametrize("case", ["folded", "three"])
def test_built_fold_passes_every_check(request, case):
    assert_every_check_passes(request.getfixturevalue(case))


@pytest.mark.parametrize("move", [0, 5, 10])
def test_unit_moved_up_is_off_the_centre_in_y(folded, tmp_path, move):
    # the first A unit of the two: the offset is half the move, in y only
    def edit(units):
        first_a = next(instance for instance in units["bias"]
                       if instance.property(tech.DEVICE_PROPERTY) == "A")
        first_a.transform(db.Trans(0, move))

    code, lines = check(edited(folded, tmp_path, edit), "centroid")
    if move:
        assert code == 1 and lines[0].startswith("FAIL centroid: off the centre of group bias: A;"), lines
        assert f"dx 0 dy {move / 2:g}" in lines[0], lines[0]
    else:
        assert code == 0, lines


@pytest.mark.parametrize("index, position", [(26, "last"), (27, "first")])
def test_end_dummy_missing_from_one_row_fails(folded, tmp_path, index, position):
    # the bottom row's last dummy, and the top row's first
    def edit(units):
        units["bias"][index].delete()

    code, lines = check(edited(folded, tmp_path, edit), "dummies")
    assert code == 1
    assert lines[0].startswith("FAIL dummies: group bias: row at y ") and f"{position} unit at x" in lines[0], lines
    assert lines[0].count("row at y") == 1, lines
