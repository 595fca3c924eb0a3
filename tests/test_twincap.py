from pathlib import Path

import pytest

from genmatch import twincap
from genmatch.extracted import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "twincap"
HAND = CASES / "hand.spice"
LIMITS = CASES / "limits.spice"


# SUMS

def test_sums_agree_with_the_hand_count():
    found = twincap.totals(HAND.read_text())
    assert found["PLATEP"] == pytest.approx(17e-15)
    assert found["PLATEN"] == pytest.approx(18.75e-15)
    assert found["G1P"] == pytest.approx(3.5e-15)
    assert found["G1N"] == pytest.approx(3.4e-15)
    assert found["PLATEPX"] == pytest.approx(100e-15)
    assert found["VSS"] == pytest.approx(115.9e-15)


def test_pairs_from_the_hand_count():
    (first, a, second, b, percent), = twincap.measure(HAND, [("PLATEP", "PLATEN")])
    assert (first, second) == ("PLATEP", "PLATEN")
    assert percent == pytest.approx(100 * 1.75 / 17)


# LIMIT

@pytest.mark.parametrize("pair, inside", [(("P1", "N1"), True), (("P3", "N3"), True),
                                          (("P2", "N2"), False), (("P4", "N4"), False)])
def test_limit_just_inside_and_just_past_in_both_orders(pair, inside):
    (_, _, _, _, percent), = twincap.measure(LIMITS, [pair])
    assert (percent <= twincap.LIMIT) == inside
    assert twincap.main([str(LIMITS), "--pair", *pair]) == (0 if inside else 1)


def test_mismatch_is_the_same_either_way_round():
    assert twincap.mismatch(100e-15, 102e-15) == twincap.mismatch(102e-15, 100e-15) == pytest.approx(2.0)


def test_one_pair_over_fails_the_run(capsys):
    assert twincap.main([str(LIMITS), "--pair", "P1", "N1", "--pair", "P2", "N2"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("within 2 %") and lines[1].endswith("over 2 %")


# BAD INPUT

@pytest.mark.parametrize("name", ["garbled.spice", "garbled_value.spice", "extra_field.spice"])
def test_unread_capacitor_line_fails(name, capsys):
    with pytest.raises(NetlistError):
        twincap.measure(CASES / name, [("P1", "N1")])
    assert twincap.main([str(CASES / name), "--pair", "P1", "N1"]) == 2
    assert "does not read as a capacitor" in capsys.readouterr().err or name == "garbled_value.spice"


def test_missing_twin_net_fails(capsys):
    with pytest.raises(NetlistError):
        twincap.measure(HAND, [("PLATEP", "PLATEQ")])
    assert twincap.main([str(HAND), "--pair", "PLATEP", "PLATEQ"]) == 2
    assert "PLATEQ" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert twincap.main([str(tmp_path / "none.spice"), "--pair", "A", "B"]) == 2
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("C0 A VSS 1f\nC1 B VSS 1f\n")
    with pytest.raises(NetlistError):
        twincap.measure(path, [("A", "B")])


def test_twins_come_from_the_block_request():
    # hand.spice has none of the discriminator's S1P and S1N, so the run must fail, never pass
    assert twincap.main([str(HAND)]) == 2
