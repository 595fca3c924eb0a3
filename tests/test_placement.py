import json
import subprocess
import sys
from pathlib import Path

import pytest

from genmatch.build import nearest_side
from genmatch.placement import (DUMMY, PatternError, arrange, capacitor_array, centroid_offsets, interdigitated,
                                place, ratioed_row, require_common_centroid, single_row)
from genmatch.request import load_request

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "request"


def centred(grid):
    return all(offset == (0, 0) for offset in centroid_offsets(grid).values())


@pytest.mark.parametrize("pattern", ["AB" "BA", "ABBAABBA", "ABBABAAB", "AABBBBAA"])
def test_single_rows_are_centred(pattern):
    grid = single_row(pattern, 1)
    assert grid == [DUMMY + pattern + DUMMY]
    assert centred(grid)


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "AB"])
def test_single_rows_without_a_centroid_are_refused(pattern):
    with pytest.raises(PatternError, match="no common centroid"):
        single_row(pattern, 1)


@pytest.mark.parametrize("rows", [["ABBA", "BAAB"], ["AB", "BA"], ["ABBA", "BAAB", "ABBA", "BAAB"]])
def test_interdigitated_rows_are_centred(rows):
    grid = interdigitated(rows, 2)
    assert all(row.startswith(DUMMY * 2) and row.endswith(DUMMY * 2) for row in grid)
    assert centred(grid)


def test_interdigitated_rows_without_a_centroid_are_refused():
    with pytest.raises(PatternError):
        interdigitated(["AB", "AB"], 1)


@pytest.mark.parametrize("ratio, row", [({"A": 1, "B": 4}, "BBABB"), ({"A": 1, "B": 2}, "BAB"),
                                        ({"A": 2, "B": 4}, "BBAABB"), ({"A": 1, "B": 8}, "BBBBABBBB"),
                                        ({"A": 3, "B": 2}, "BAAAB")])
def test_ratioed_rows_keep_the_reference_in_the_middle(ratio, row):
    assert ratioed_row(ratio) == row
    assert centred([row])


def test_ratioed_row_with_two_odd_counts_is_refused():
    with pytest.raises(PatternError, match="no common centroid"):
        ratioed_row({"A": 1, "B": 3})


def test_binary_capacitor_array_by_hand():
    grid = capacitor_array({"A": 1, "B": 2, "C": 4, "E": 8})
    assert len(grid) == 5 and all(len(row) == 7 for row in grid)
    assert grid[0] == grid[-1] == DUMMY * 7
    inner = [row[1:-1] for row in grid[1:-1]]
    assert inner[1][2] == "A"
    counts = {letter: sum(row.count(letter) for row in inner) for letter in "ABCE"}
    assert counts == {"A": 1, "B": 2, "C": 4, "E": 8}
    assert centred(grid)


@pytest.mark.parametrize("ratio", [{"A": 1, "B": 2}, {"A": 1, "B": 2, "C": 6}, {"A": 3, "B": 2, "C": 4},
                                   {"A": 1, "B": 2, "C": 4, "E": 8, "F": 16, "G": 32, "H": 2}])
def test_capacitor_arrays_are_centred(ratio):
    assert centred(capacitor_array(ratio))


@pytest.mark.parametrize("ratio", [{"A": 1, "B": 3}, {"A": 2, "B": 4}])
def test_capacitor_arrays_without_one_odd_device_are_refused(ratio):
    with pytest.raises(PatternError, match="no common centroid"):
        capacitor_array(ratio)


# DUMMY RINGS OF CAPACITORS

@pytest.mark.parametrize("dummies", [1, 2])
def test_capacitor_array_sits_in_a_ring_of_dummies(dummies):
    grid = capacitor_array({"A": 1, "B": 2, "C": 4, "E": 8}, dummies)
    assert len(grid) == 3 + 2 * dummies and all(len(row) == 5 + 2 * dummies for row in grid)
    assert grid[:dummies] == grid[-dummies:] == [DUMMY * (5 + 2 * dummies)] * dummies
    assert all(row[:dummies] == row[-dummies:] == DUMMY * dummies for row in grid)
    assert [row[dummies:-dummies] for row in grid[dummies:-dummies]] == ["ECBEE", "ECACE", "EEBCE"]
    assert centred(grid)


def test_capacitor_array_of_two_devices_with_two_dummies():
    assert capacitor_array({"A": 1, "B": 2}, 2) == [DUMMY * 7] * 2 + ["DDBABDD"] + [DUMMY * 7] * 2


def test_capacitor_rows_get_dummy_rows_and_mos_rows_do_not():
    rows = ["ABBA", "BAAB"]
    assert arrange("cap_cmim", rows, None, 1) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    assert arrange("sg13_lv_nmos", rows, None, 1) == ["DABBAD", "DBAABD"]


def test_a_dummy_tie_passes_over_dummies_only():
    grid = capacitor_array({"A": 1, "B": 2}, 2)
    sides = {}
    for slot in place(grid, 1, 1):
        if slot.device != DUMMY:
            continue
        side = nearest_side(slot, grid)
        sides[(slot.row, slot.col)] = side
        dr, dc = {"bottom": (-1, 0), "top": (1, 0), "left": (0, -1), "right": (0, 1)}[side]
        row, col = slot.row, slot.col
        while 0 <= row < len(grid) and 0 <= col < len(grid[0]):
            assert grid[row][col] == DUMMY, (slot, side)
            row, col = row + dr, col + dc
    # the nearer side wins in both orders, bottom before left on a tie
    assert (sides[(1, 2)], sides[(2, 1)], sides[(1, 1)], sides[(2, 5)]) == ("bottom", "left", "bottom", "right")


def test_even_rows_capacitor_request_builds_with_equal_twins(tmp_path):
    request = load_request(CASES / "caps_two_rows.yaml")
    assert request.grid() == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    out = tmp_path / "caps_two_rows"
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", str(CASES / "caps_two_rows.yaml"),
                             str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    routes = json.loads((out / "caps_two_rows.json").read_text())["routes"]
    assert routes["BA"]["vias"] > 0
    assert (routes["BA"]["length"], routes["BA"]["vias"]) == (routes["BB"]["length"], routes["BB"]["vias"])


# 1:3:5 in a row of nine has a common centroid (CBCCABBCC), which the ratioed row does not find.
@pytest.mark.xfail(reason="listed miss: the ratioed row refuses every ratio with more than one odd count, though "
                          "1:3:5 has a centred row", raises=AssertionError, strict=True)
def test_three_odd_counts_share_a_centroid_in_one_row():
    require_common_centroid([DUMMY + "CBCCABBCC" + DUMMY])
    try:
        row = ratioed_row({"A": 1, "B": 3, "C": 5})
    except PatternError as error:
        raise AssertionError(f"refused: {error}") from None
    require_common_centroid([DUMMY + row + DUMMY])
