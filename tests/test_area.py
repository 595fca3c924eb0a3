import shutil
from pathlib import Path

import pytest

from genmatch import area
from genmatch.area import AreaError, table

CASES = Path(__file__).resolve().parent / "cases" / "area"


@pytest.fixture
def block(tmp_path):
    folder = tmp_path / "blk"
    shutil.copytree(CASES / "blk", folder)
    return folder


def rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| cell ")]


def test_sum_worked_out_by_hand(block):
    # cell_a 2.5 x 4 = 10 once, cell_b 3 x 1.5 = 4.5 twice, block 10 x 5 = 50
    found = rows(table(block))
    assert found[0] == ["cell_a", "one", "2.5", "4", "10.00", "20.0 %"]
    assert found[1] == ["cell_b", "three, two", "3", "1.5", "4.50", "18.0 %"]
    assert found[2] == ["sum of cells", "3", "", "", "19.00", "38.0 %"]
    assert found[3] == ["outline less the cells", "", "", "", "31.00", "62.0 %"]
    assert found[4] == ["block outline (blk)", "", "10", "5", "50.00", "100.0 %"]
    assert "0.01 times the budget of 3600 um2 (-3550.00 um2)" in table(block)


def test_largest_cell_first_in_either_order(block):
    assert [row[0] for row in rows(table(block))[:2]] == ["cell_a", "cell_b"]
    shutil.copy(CASES / "cell_b_larger.lef", block / "cells" / "cell_b" / "cell_b.lef")
    assert [row[0] for row in rows(table(block))[:2]] == ["cell_b", "cell_a"]


def test_cells_filling_the_outline_exactly_pass(block):
    shutil.copy(CASES / "blk_exactly_cells.lef", block / "blk.lef")
    assert rows(table(block))[3] == ["outline less the cells", "", "", "", "0.00", "0.0 %"]


def test_cells_beyond_the_outline_fail(block):
    shutil.copy(CASES / "blk_below_cells.lef", block / "blk.lef")
    with pytest.raises(AreaError, match="exceed the block outline"):
        table(block)


@pytest.mark.parametrize("case, message", [
    ("no_size.lef", "has no SIZE line"),
    ("size_not_a_number.lef", "garbled SIZE"),
    ("size_without_by.lef", "garbled SIZE"),
    ("size_negative.lef", "not a positive finite size"),
    ("size_nan.lef", "not a positive finite size"),
    ("size_twice.lef", "2 SIZE lines"),
    ("other_macro.lef", "expected cell_a alone"),
])
def test_a_bad_cell_lef_fails(block, case, message):
    shutil.copy(CASES / case, block / "cells" / "cell_a" / "cell_a.lef")
    with pytest.raises(AreaError, match=message):
        table(block)


def test_a_bad_block_lef_fails(block):
    shutil.copy(CASES / "no_size.lef", block / "blk.lef")
    with pytest.raises(AreaError, match="expected blk alone"):
        table(block)


@pytest.mark.parametrize("missing", ["blk.lef", "blk.spice", "cells/cell_b/cell_b.lef"])
def test_a_missing_file_fails(block, missing):
    (block / missing).unlink()
    with pytest.raises(AreaError, match="no (LEF|netlist)"):
        table(block)


def test_a_netlist_without_the_block_fails(block):
    text = (block / "blk.spice").read_text()
    (block / "blk.spice").write_text(text.replace("blk", "other"))
    with pytest.raises(AreaError, match="0 subcircuits named blk"):
        table(block)


def test_a_block_without_instances_fails(block):
    (block / "blk.spice").write_text(".subckt blk N1 N2\n.ends blk\n")
    with pytest.raises(AreaError, match="has no instances"):
        table(block)


def test_command_writes_the_table_or_nothing(block, tmp_path, capsys):
    out = tmp_path / "area.md"
    assert area.main([str(block), "--out", str(out)]) == 0
    assert "| sum of cells | 3 |" in out.read_text()
    out.unlink()
    (block / "cells" / "cell_a" / "cell_a.lef").unlink()
    assert area.main([str(block), "--out", str(out)]) == 2
    assert "no LEF" in capsys.readouterr().err
    assert not out.exists()


def test_a_block_without_ends_fails(block):
    text = (block / "blk.spice").read_text()
    (block / "blk.spice").write_text(text.replace(".ends blk\n", ""))
    with pytest.raises(AreaError, match="no .ends for blk"):
        table(block)


def test_the_built_discriminator_lists_every_instance():
    folder = CASES.parents[2] / "build" / "designs" / "discriminator"
    if not (folder / "discriminator.lef").is_file():
        pytest.fail(f"{folder} holds no built block; run make first")
    found = rows(table(folder))
    assert found[-3][:2] == ["sum of cells", "11"]
    assert len(found) == 14


# THE README'S TABLE

README = Path(__file__).resolve().parents[1] / "README.md"
BUILT = Path(__file__).resolve().parents[1] / "build" / "designs" / "discriminator"


def readme_table(text):
    """The README's copy of the discriminator's area table: from its header line to the first line after it
    that is not a table row."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("| cell | instances |")]
    if len(starts) != 1:
        raise AssertionError(f"the README holds {len(starts)} area tables")
    end = starts[0]
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return lines[starts[0]:end]


def test_the_readme_table_is_that_of_the_build():
    if not (BUILT / "discriminator.lef").is_file():
        pytest.fail("the discriminator layout is not built; run make first")
    fresh = [line for line in table(BUILT).splitlines() if line.startswith("|")]
    assert readme_table(README.read_text()) == fresh


def test_a_readme_table_that_differs_in_one_cell_fails():
    text = "| cell | instances | width (um) |\n|---|---|---:|\n| a | x | 1.5 |\n\nmore\n"
    assert readme_table(text) == ["| cell | instances | width (um) |", "|---|---|---:|", "| a | x | 1.5 |"]
    assert readme_table(text) != readme_table(text.replace("1.5", "1.6"))


def test_a_readme_without_its_table_fails():
    with pytest.raises(AssertionError, match="0 area tables"):
        readme_table("no table here\n")
