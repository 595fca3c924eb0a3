import json
import subprocess
import sys
from pathlib import Path

import pytest

from genmatch.extracted import couplings, twin_coupling
from genmatch.request import load_request
from test_legal_requests import assert_twin_totals, extracted_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "groups"
OUT = Path("build") / "exchanged_twins"

# capacitor twins that no mirror of the array can draw, so the router follows the pattern's exchange
NAMES = ["rows_caps_cross_quad_twins", "rows_caps_cross_quad_twins_large_plate", "rows_caps_single_row_twins"]

# Listed misses: twin pairs outside their bound on the extraction, by judgement (total or coupling)
MISSES = {
    ("rows_caps_single_row_twins", "total"): "GP 16.99 fF against GN 16.28 fF, 4.36 %, because the outer A "
                                             "plates face dummy plates where the B plates face each other, so "
                                             "GP takes 9.77 fF from VSS and GN 9.06 fF",
}


def twin_cases(judgement):
    cases = []
    for name in NAMES:
        for first, second in load_request(CASES / f"{name}.yaml").twins:
            reason = MISSES.get((name, judgement))
            listed = pytest.mark.xfail(reason=f"listed miss: {reason}", raises=AssertionError, strict=True)
            cases.append(pytest.param(name, first, second, marks=[listed] if reason else [],
                                      id=f"{name}-{first}-{second}"))
    return cases


@pytest.fixture(scope="module")
def built():
    """The placement record of each case, built afresh, by name."""
    records = {}
    for name in NAMES:
        result = subprocess.run([sys.executable, "-m", "genmatch", "build", str(CASES / f"{name}.yaml"),
                                 str(OUT / name)], cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            pytest.fail(f"{name} does not build: {result.stderr[-2000:]}")
        records[name] = json.loads((ROOT / OUT / name / f"{name}.json").read_text())
    return records


@pytest.fixture(scope="module")
def extracted(built):
    return extracted_cells(NAMES, OUT, "exchanged_twins")


@pytest.mark.parametrize("name, first, second", twin_cases(None))
def test_twins_have_equal_lengths_and_vias(built, name, first, second):
    routes = built[name]["routes"]
    assert (routes[first]["length"], routes[first]["vias"]) == (routes[second]["length"], routes[second]["vias"])


@pytest.mark.parametrize("name, first, second", twin_cases("total"))
def test_twin_capacitances_within_two_per_cent(extracted, name, first, second):
    assert_twin_totals(extracted[name], first, second)


@pytest.mark.parametrize("name, first, second", twin_cases("coupling"))
def test_twins_couple_alike(extracted, name, first, second):
    """Each twin's coupling to every other net within 10 % or 0.05 fF of its partner's."""
    partners = {first: second, second: first}
    problems = twin_coupling(couplings(extracted[name]), first, second, partners)
    assert not problems, [(net, f"{a * 1e15:.3f} fF", f"{b * 1e15:.3f} fF") for net, a, b in problems]
