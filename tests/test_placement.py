import pytest

from genmatch.placement import (DUMMY, PatternError, capacitor_array, centroid_offsets, interdigitated,
                                ratioed_row, single_row)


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
