import shutil
import subprocess
from pathlib import Path

import pytest

from genmatch.extracted import NetlistError, couplings, twin_coupling, value
from genmatch.request import load_request

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
PAIR = (CASES / "twin_pair.spice").read_text()
PARTNERS = {"INP": "INN", "INN": "INP", "OUTN": "OUTP", "OUTP": "OUTN"}

# Listed misses: twin pairs whose coupling to another net is still outside the bound.
MISSES = {
    ("pair_p_2d", "INP"): "TAIL's join between the rows crosses row 0 in the gap between its two B "
                          "units, beside INN's gate straps, so INN couples more to TAIL",
}


# READING

def test_pieces_of_a_net_add_up_and_self_capacitance_is_left_out():
    found = couplings(PAIR)
    assert found[("INP", "OUTN")] == pytest.approx(0.5e-15)
    assert found[("INN", "OUTP")] == pytest.approx(0.5e-15)
    assert ("INP", "INP") not in found


@pytest.mark.parametrize("text, expected", [("1e-15", 1e-15), ("1.5f", 1.5e-15), ("2fF", 2e-15), ("3p", 3e-12)])
def test_values(text, expected):
    assert value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["1.2x", "fast", "2meg", "2fish", "1mil", "3pq"])
def test_garbled_value_fails(text):
    with pytest.raises(NetlistError):
        value(text)


def test_garbled_capacitor_line_fails():
    with pytest.raises(NetlistError):
        couplings(PAIR.replace("C3 INP TAIL 1.00f", "C3 INP TAIL"))


def test_capacitor_split_over_continuation_lines_is_joined():
    found = couplings((CASES / "continued.spice").read_text())
    assert found == {("A", "B"): pytest.approx(0.5e-15), ("A", "VSS"): pytest.approx(1e-15)}


@pytest.mark.parametrize("name, line", [("extra_field.spice", 4), ("continued_extra_field.spice", 4)])
def test_capacitor_with_an_extra_field_fails_naming_its_line(name, line):
    with pytest.raises(NetlistError, match=f"line {line} does not read as a capacitor: C1 A B 50f m=2"):
        couplings((CASES / name).read_text())


def test_continuation_after_a_comment_continues_the_statement_before_it():
    text = (CASES / "continued_extra_field.spice").read_text().replace("+ m=2", "* a comment\n+ m=2")
    with pytest.raises(NetlistError, match="line 4 does not read as a capacitor: C1 A B 50f m=2"):
        couplings(text)


def test_negative_coupling_fails():
    with pytest.raises(NetlistError, match="negative capacitance"):
        couplings(PAIR.replace("C3 INP TAIL 1.00f", "C3 INP TAIL -1.00f"))


def test_continuation_of_nothing_fails():
    with pytest.raises(NetlistError, match="line 1 continues nothing"):
        couplings((CASES / "continues_nothing.spice").read_text())


def test_text_without_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        couplings("C0 A B 1f\n")


def test_missing_twin_fails():
    with pytest.raises(NetlistError):
        twin_coupling(couplings(PAIR), "INP", "INQ", PARTNERS)


# JUDGING

def test_own_drain_is_matched_through_the_partner_map():
    found = couplings(PAIR)
    # TAIL 1.00 against 1.10 fF is just under 10 % of the larger
    assert twin_coupling(found, "INP", "INN", PARTNERS) == []
    # without the map, INP's 0.5 fF to OUTN would be compared with INN's 0 fF to OUTN
    assert [net for net, _, _ in twin_coupling(found, "INP", "INN")] == ["OUTN", "OUTP"]


@pytest.mark.parametrize("a, b, fails", [
    (1.00, 1.12, True), (1.12, 1.00, True),      # 0.12 fF, past 10 % and past 0.05 fF
    (1.00, 1.11, False), (1.11, 1.00, False),    # 0.11 fF is just under 10 % of 1.11
    (0.10, 0.16, True), (0.16, 0.10, True),      # 0.06 fF, past both
    (0.10, 0.149, False), (0.149, 0.10, False),  # 0.049 fF, under the absolute bound
])
def test_bound_just_past_both_ways(a, b, fails):
    found = {("INP", "TAIL"): a * 1e-15, ("INN", "TAIL"): b * 1e-15, ("INN", "INP"): 0.2e-15}
    problems = twin_coupling(found, "INP", "INN", PARTNERS)
    assert bool(problems) == fails
    if fails:
        assert problems[0][0] == "TAIL"


@pytest.mark.parametrize("order", [("TAIL", "VSS"), ("VSS", "TAIL")])
def test_worst_mismatch_first_in_both_orders(order):
    worse, better = order
    found = {("INP", worse): 1.0e-15, ("INN", worse): 1.5e-15,
             ("INP", better): 1.0e-15, ("INN", better): 1.2e-15}
    found = {tuple(sorted(key)): number for key, number in found.items()}
    assert [net for net, _, _ in twin_coupling(found, "INP", "INN", PARTNERS)] == [worse, better]


# CATALOG

def twin_cases():
    cases = []
    for name in ("pair_n_abba", "pair_p_2d", "res_pair"):
        for first, second in load_request(ROOT / "cells" / f"{name}.yaml").twins:
            reason = MISSES.get((name, first))
            marks = [pytest.mark.xfail(reason=f"listed miss: {reason}", raises=AssertionError, strict=True)] if reason else []
            cases.append(pytest.param(name, first, second, marks=marks, id=f"{name}-{first}-{second}"))
    return cases


@pytest.mark.parametrize("name, first, second", twin_cases())
def test_twins_couple_alike_on_the_extraction(name, first, second):
    """Each twin's coupling to every other net on Magic's extraction, within 10 % or 0.05 fF of
    its partner's coupling to the partner net."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "cells" / name / f"{name}.gds").is_file():
        pytest.fail(f"{name} is not built; run make first")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", name],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"signoff extract of {name} failed: {result.stdout}{result.stderr}")
    request = load_request(ROOT / "cells" / f"{name}.yaml")
    partners = {net: twin for pair in request.twins for net, twin in (pair, pair[::-1])}
    found = couplings((ROOT / "build" / "extracted" / f"{name}.spice").read_text())
    problems = twin_coupling(found, first, second, partners)
    assert not problems, [(net, f"{a * 1e15:.3f} fF", f"{b * 1e15:.3f} fF") for net, a, b in problems]
