import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from genmatch import leaves, tech
from genmatch.placement import PatternError, single_row, twin_partners
from genmatch.request import load_request

ROOT = Path(__file__).resolve().parents[1]
PAIR = ROOT / "cells" / "pair_n_abba.yaml"


def build(request_path, out):
    return subprocess.run([sys.executable, "-m", "genmatch", "build", str(request_path), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair") / "pair_n_abba"
    result = build(PAIR, out)
    assert result.returncode == 0, result.stderr
    return out


# CURRENT DENSITY

def test_wire_width_and_cuts_by_hand():
    # 0.8 mA on Metal2 at 2 mA/um needs 0.4 um, and at 0.4 mA a cut, two Via1 cuts
    assert tech.wire_width("Metal2", 0.8e-3) == 400
    assert tech.cut_count("Via1", 0.8e-3) == 2
    # 0.8 mA on Metal1 at 1 mA/um needs 0.8 um
    assert tech.wire_width("Metal1", 0.8e-3) == 800


def test_width_steps_both_ways():
    # one grid step (5 nm at 2 mA/um) is 10 uA
    assert tech.wire_width("Metal2", 0.80e-3 + 1e-6) == 405
    assert tech.wire_width("Metal2", 0.80e-3 - 1e-6) == 400
    # narrow lines carry up to 0.6 mA at the minimum width
    assert tech.wire_width("Metal2", 0.6e-3) == 200
    assert tech.wire_width("Metal2", 0.6e-3 + 1e-6) == 305
    assert tech.wire_width("Metal1", 0.36e-3) == 160
    assert tech.wire_width("Metal1", 0.36e-3 + 1e-6) == 365


def test_cut_steps_both_ways():
    assert tech.cut_count("Via1", 0.4e-3) == 1
    assert tech.cut_count("Via1", 0.4e-3 + 1e-9) == 2
    assert tech.cut_count("Via1", 0.8e-3 + 1e-9) == 3
    assert tech.cut_count("Cont", 0.3e-3) == 1
    assert tech.cut_count("Cont", 0.3e-3 + 1e-9) == 2


def test_negative_current_fails():
    with pytest.raises(ValueError):
        tech.wire_width("Metal2", -1e-6)
    with pytest.raises(ValueError):
        tech.cut_count("Via1", -1e-6)


# TWIN MAP

def test_twin_map_comes_from_the_pattern():
    row = single_row("ABBA", 1)[0]
    assert row == "DABBAD"
    # a mirror about the axis would pair column 1 with 4, both A
    assert twin_partners(row, "A", "B") == [(1, 2), (4, 3)]
    assert twin_partners("DBAABD", "A", "B") == [(2, 1), (3, 4)]


def test_twin_map_needs_equal_counts():
    with pytest.raises(PatternError):
        twin_partners("DABAAD", "A", "B")


# BUILD

def test_same_request_gives_identical_gds(pair, tmp_path):
    again = tmp_path / "pair_n_abba"
    result = build(PAIR, again)
    assert result.returncode == 0, result.stderr
    assert (again / "pair_n_abba.gds").read_bytes() == (pair / "pair_n_abba.gds").read_bytes()


def test_netlist_has_one_line_per_unit_and_no_multiplier(pair):
    text = (pair / "pair_n_abba.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("X")]
    assert len(units) == 6
    assert sum(line.startswith("XD") for line in units) == 2
    assert " m=" not in text
    assert text.splitlines()[1] == ".subckt pair_n_abba OUTN INP TAIL OUTP INN VSS"


def test_units_carry_their_device_letter(pair):
    layout = db.Layout()
    layout.read(str(pair / "pair_n_abba.gds"))
    top = layout.cell("pair_n_abba")
    letters = sorted((inst.trans.disp.x, inst.property(1)) for inst in top.each_inst())
    assert "".join(letter for _, letter in letters) == "DABBAD"


def test_lef_is_a_block_with_every_port(pair):
    text = (pair / "pair_n_abba.lef").read_text()
    assert "CLASS BLOCK ;" in text
    for net in ("OUTN", "INP", "TAIL", "OUTP", "INN", "VSS"):
        assert f"  PIN {net}\n" in text


def test_failed_leaf_job_fails_and_leaves_nothing(tmp_path, monkeypatch):
    request = load_request(PAIR)
    monkeypatch.setattr(leaves, "leaves_for",
                        lambda _: [leaves.Leaf("broken", "no_such_pcell", {})])
    from genmatch.build import build as build_cell
    with pytest.raises(leaves.LeafError):
        build_cell(request, tmp_path / "out", source="test")
    assert not (tmp_path / "out").exists()
    assert list(tmp_path.iterdir()) == []
