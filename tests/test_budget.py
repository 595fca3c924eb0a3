import subprocess
import sys
from pathlib import Path

import pytest

from genmatch import budget
from genmatch.block_request import load_block
from genmatch.extracted import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budget"
HAND = (CASES / "hand.spice").read_text()
LIMITS = CASES / "limits.spice"
REQUEST = CASES / "amp_budget.yaml"


def run(netlist, request=REQUEST):
    return subprocess.run([sys.executable, "-m", "genmatch.budget", str(request), str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def netlist(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


# SUMS

def test_sums_agree_with_the_hand_count():
    found = budget.wiring(HAND, ["S1N", "INV1", "INV1OUT"])
    assert found["S1N"] == pytest.approx(6.5e-15)
    assert found["INV1"] == pytest.approx(1.5e-15)
    assert found["INV1OUT"] == pytest.approx(2.75e-15)


def test_a_capacitor_between_two_pieces_of_one_net_counts_once():
    without = HAND.replace("C2 S1N s1n__a_3_4 1e-15\n", "")
    assert budget.wiring(HAND, ["S1N"])["S1N"] - budget.wiring(without, ["S1N"])["S1N"] == pytest.approx(1e-15)


def test_the_mim_device_is_left_out():
    assert budget.wiring(HAND.replace("cap_cmim", "cap_rfcmim"), ["INV1"])["INV1"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("node, net, inside", [
    ("INV1", "INV1", True), ("inv1__x1", "INV1", True), ("INV1OUT", "INV1", False), ("INV1OUT__2", "INV1", False),
    ("INV1", "INV1OUT", False), ("inv1__a_1_2", "INV1OUT", False), ("S1NX", "S1N", False), ("S1", "S1N", False),
    ("INV1OUTB", "INV1OUT", False), ("inv1out__2", "INV1OUT", True),
])
def test_pieces_of_a_net_and_not_of_its_namesakes(node, net, inside):
    assert budget.belongs(node, net) == inside


def test_inv1_takes_none_of_inv1outs_pieces_nor_the_other_way_round():
    alone = HAND.replace("C5 inv1__x1 INV1OUT__2 0.5f\n", "")
    found, apart = budget.wiring(HAND, ["INV1", "INV1OUT"]), budget.wiring(alone, ["INV1", "INV1OUT"])
    assert found["INV1"] - apart["INV1"] == pytest.approx(0.5e-15)
    assert found["INV1OUT"] - apart["INV1OUT"] == pytest.approx(0.5e-15)
    assert apart == {"INV1": pytest.approx(1e-15), "INV1OUT": pytest.approx(2.25e-15)}


# BUDGETS

def load_budgets():
    return load_block(REQUEST).budgets


def test_the_request_gives_budgets_in_femtofarads():
    assert load_budgets() == {"OUTN": pytest.approx(4e-15), "OUTP": pytest.approx(4e-15)}


def test_just_over_fails_and_just_under_passes():
    (outn, a, budget_n), (outp, b, budget_p) = budget.judge(LIMITS, load_budgets())
    assert (outn, outp) == ("OUTN", "OUTP")
    assert a > budget_n and b < budget_p
    result = run(LIMITS)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines == ["OUTN 4.001 fF of wiring  budget 4 fF  over", "OUTP 3.999 fF of wiring  budget 4 fF  within",
                     "over budget: OUTN"]


def test_the_other_net_over_is_named(tmp_path):
    text = LIMITS.read_text().replace("C0 OUTN VSS 3f", "C0 OUTN VSS 2.998f").replace("C2 OUTP VSS 2.998f",
                                                                                        "C2 OUTP VSS 3f")
    result = run(netlist(tmp_path, text))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "over budget: OUTP"


def test_every_net_under_passes(tmp_path):
    result = run(netlist(tmp_path, LIMITS.read_text().replace("C0 OUTN VSS 3f", "C0 OUTN VSS 2.998f")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("within") == 2 and "over" not in result.stdout


# BAD INPUT

@pytest.mark.parametrize("line", ["C0 OUTN VSS", "C0 OUTN VSS 3x", "C0 OUTN VSS 3f m=2", "C0 OUTN VSS cap_cmim w=6u",
                                  "C0 OUTN VSS -3f"])
def test_a_garbled_capacitor_line_fails(tmp_path, line):
    path = netlist(tmp_path, LIMITS.read_text().replace("C0 OUTN VSS 3f", line))
    with pytest.raises(NetlistError):
        budget.judge(path, load_budgets())
    result = run(path)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("budget: ")


def test_a_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


def test_a_budgeted_net_without_pieces_fails(tmp_path):
    text = ".subckt amp OUTN VSS\nC0 OUTN VSS 3f\nC1 outpx VSS 1f\n.ends amp\n"
    with pytest.raises(NetlistError, match="budgeted net OUTP has no piece"):
        budget.wiring(text, ["OUTN", "OUTP"])
    result = run(netlist(tmp_path, text))
    assert result.returncode == 2 and "OUTP" in result.stderr


def test_a_netlist_without_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        budget.wiring("C0 OUTN VSS 3f\n", ["OUTN"])


def test_a_request_without_budgets_fails():
    result = run(LIMITS, ROOT / "tests" / "cases" / "blocks" / "amp.yaml")
    assert result.returncode == 2 and "gives no net a budget" in result.stderr


def test_a_wrong_request_fails(tmp_path):
    result = run(LIMITS, tmp_path / "none.yaml")
    assert result.returncode == 2 and result.stderr.startswith("budget: ")
