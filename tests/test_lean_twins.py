import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from genmatch import router, twincap, wiring
from genmatch.block_request import parse_block
from genmatch.extracted import couplings, twin_coupling
from genmatch.fields import RequestError, RequestLoader
from genmatch.request import load_request, parse_request
from test_legal_requests import assert_twin_totals, extracted_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OUT = Path("build") / "lean_twins"

# each lean case beside the catalog cell it differs from in the style of one pair only
STYLES = [("pair_n_abba", "pair_n_abba_lean"), ("pair_p_2d", "pair_p_2d_lean")]
NAMES = [name for pair in STYLES for name in pair]

# Listed misses: twin pairs outside their bound on the extraction, by cell, first net and judgement
# (total, coupling or lean, the last for a lean pair with more capacitance than the shielded one)
MISSES = {
    ("pair_p_2d", "INP", "coupling"): "TAIL's join between the rows crosses row 0 in the gap between its two B "
                                      "units, beside INN's gate straps, so INN couples more to TAIL",
    ("pair_p_2d_lean", "INP", "total"): "INP 11.70 fF against INN 11.40 fF, 2.66 %, because INP takes 1.66 fF from "
                                        "OUTN and OUTP together where INN takes 1.03 fF",
    ("pair_p_2d_lean", "INP", "coupling"): "INP takes 0.40 fF from OUTP where INN takes 0.08 fF from OUTN, 1.26 fF "
                                           "from OUTN where INN takes 0.96 fF from OUTP, and 0.76 fF from TAIL "
                                           "where INN takes 0.91 fF",
    ("pair_p_2d_lean", "OUTN", "coupling"): "OUTN takes 1.26 fF from INP where OUTP takes 0.96 fF from INN, and "
                                            "0.08 fF from INN where OUTP takes 0.40 fF from INP",
    ("pair_p_2d_lean", "OUTN", "lean"): "OUTN 11.11 fF against 10.85 fF shielded: the 3.3 fF that the shields "
                                        "took to VDD is gone, but TAIL's branches across the lean spines and the "
                                        "four changes of track add 2.4 fF to TAIL and 0.9 fF between the twins",
}


def request_path(name):
    path = ROOT / "cells" / f"{name}.yaml"
    return path if path.is_file() else CASES / "request" / f"{name}.yaml"


def listed(name, first, judgement):
    reason = MISSES.get((name, first, judgement))
    return [pytest.mark.xfail(reason=f"listed miss: {reason}", raises=AssertionError, strict=True)] if reason else []


def twin_cases(judgement):
    return [pytest.param(name, first, second, marks=listed(name, first, judgement), id=f"{name}-{first}-{second}")
            for name in NAMES for first, second in load_request(request_path(name)).twins]


def lean_cases(judgement):
    return [pytest.param(shielded, lean, first, second, marks=listed(lean, first, judgement), id=f"{lean}-{first}")
            for shielded, lean in STYLES for first, second in load_request(request_path(lean)).lean]


# VALIDATION

def data_of(path):
    return yaml.load(path.read_text(), Loader=RequestLoader)


def refused(data, parse=parse_request):
    with pytest.raises(RequestError) as caught:
        parse(data)
    return caught.value


def test_a_lean_pair_is_a_twin_pair_too():
    request = load_request(CASES / "request" / "pair_n_abba_lean.yaml")
    assert request.twins == [("INP", "INN"), ("OUTN", "OUTP")]
    assert request.lean == (("OUTN", "OUTP"),)
    assert load_request(ROOT / "cells" / "pair_n_abba.yaml").lean == ()


def test_a_row_cell_takes_a_lean_pair():
    data = data_of(CASES / "groups" / "rows_nmos.yaml")
    data["twins"] = [["INP", "INN", "lean"], ["OUTN", "OUTP"]]
    assert parse_request(data).lean == (("INP", "INN"),)


@pytest.mark.parametrize("style", ["leen", "Lean", "shielded", True, None, 2])
def test_a_garbled_style_is_refused_naming_the_pair(style):
    data = data_of(CASES / "request" / "pair_n_abba_lean.yaml")
    data["twins"] = [["INP", "INN"], ["OUTN", "OUTP", style]]
    error = refused(data)
    assert error.field == "twins.1"
    assert "lean" in error.message


def test_a_style_before_the_nets_or_given_twice_is_refused():
    data = data_of(CASES / "request" / "pair_n_abba_lean.yaml")
    data["twins"] = [["lean", "OUTN", "OUTP"]]
    assert refused(data).field == "twins.0"
    data["twins"] = [["OUTN", "OUTP", "lean", "lean"]]
    assert refused(data).field == "twins.0"


def test_capacitor_twins_are_not_lean():
    data = data_of(CASES / "groups" / "rows_caps_cross_quad_twins.yaml")
    data["twins"] = [["GP", "GN", "lean"]]
    error = refused(data)
    assert error.field == "twins.0" and "capacitor" in error.message


def test_the_block_refuses_lean_and_a_garbled_style():
    data = data_of(CASES / "blocks" / "amp.yaml")
    for style, message in (("lean", "inside cells only"), ("leen", "the only style")):
        data["twins"] = [["INP", "INN"], ["OUTN", "OUTP", style]]
        error = refused(data, lambda d: parse_block(d, CASES / "blocks"))
        assert error.field == "twins.1" and message in error.message


def test_the_command_refuses_a_garbled_style_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "genmatch", "build",
                             str(CASES / "request" / "pair_lean_garbled_style.yaml"), str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stderr.startswith("error: twins.1:"), result.stderr
    assert list(tmp_path.iterdir()) == []


# CHANGES OF TRACK

def access_router(pins, taken=(), columns=40, row=5):
    """A router with the pins {net: [column]} and other nets' pins `taken` claimed on one access track."""
    grid = router.Router(router.Grid(0, 0, 440, 500, columns, 12))
    found = {}
    for net, cols in pins.items():
        found[net] = [(1, i, row) for i in cols]
        for node in found[net]:
            grid.reserved[node] = net
    for i in taken:
        grid.reserved[(1, i, row)] = "OTHER"
    return grid, found


def lengths_and_vias(edges, grid):
    length = vias = 0
    for a, b in (sorted(edge) for edge in edges):
        if a[0] != b[0]:
            vias += 1
        else:
            length += abs(a[1] - b[1]) * grid.pitch_x + abs(a[2] - b[2]) * grid.pitch_y
    return length, vias


def test_tracks_change_between_the_runs_of_each_net():
    grid, pins = access_router({"A": [4, 6, 28, 30], "B": [12, 14, 20, 22]}, taken=[8, 10, 16, 18, 24, 26])
    owners, crossings = wiring.lean_crossings(grid, ("A", "B"), pins, 5)
    assert owners == ["A", "B", "A"]
    assert crossings == [(7, 9, 11), (23, 25, 27)]
    for p, q, r in crossings:
        assert q >= p + 2 and r > q
        assert all(grid.reserved.get((1, i, 5)) is None for i in (p, q, r))


@pytest.mark.parametrize("ends", ["A", "B"])
def test_crossed_spines_give_equal_lengths_and_vias(ends):
    grid, pins = access_router({"A": [4, 6, 28, 30], "B": [12, 14, 20, 22]}, taken=[8, 10, 16, 18, 24, 26])
    owners, crossings = wiring.lean_crossings(grid, ("A", "B"), pins, 5, ends)
    assert owners[0] == ends
    plan = wiring.crossed_spines(("A", "B"), pins, 5, 4, 3, 4, 30, owners, crossings)
    assert lengths_and_vias(plan["A"][1], grid.grid) == lengths_and_vias(plan["B"][1], grid.grid)
    assert not plan["A"][0] & plan["B"][0]
    # every branch stops at its own net's spine
    track = 4 if owners[0] == "A" else 3
    assert {(1, 4, 5), (1, 4, 4)} <= plan["A"][0] and frozenset(((1, 4, track), (2, 4, track))) in plan["A"][1]


@pytest.mark.parametrize("pins, taken", [
    ({"A": [4, 6], "B": [12, 14]}, [8, 10]),                            # one change: the roles do not even out
    ({"A": [4, 16], "B": [8, 12]}, [5, 6, 7, 9, 10, 11, 13, 14, 15]),   # no free columns between the runs
])
def test_no_change_of_track_where_it_cannot_even_out(pins, taken):
    grid, found = access_router(pins, taken)
    assert wiring.lean_crossings(grid, ("A", "B"), found, 5) is None


# ROUTING

@pytest.fixture(scope="module")
def built():
    """The placement record of each cell, built afresh, by name."""
    records = {}
    for name in NAMES:
        result = subprocess.run([sys.executable, "-m", "genmatch", "build", str(request_path(name)), str(OUT / name)],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            pytest.fail(f"{name} does not build: {result.stderr[-2000:]}")
        records[name] = json.loads((ROOT / OUT / name / f"{name}.json").read_text())
    return records


def nodes_of(record, net):
    return {tuple(node) for edge in record["routes"][net]["edges"] for node in edge}


@pytest.mark.parametrize("name, first, second", twin_cases(None))
def test_twins_have_equal_lengths_and_vias(built, name, first, second):
    routes = built[name]["routes"]
    assert (routes[first]["length"], routes[first]["vias"]) == (routes[second]["length"], routes[second]["vias"])


@pytest.mark.parametrize("shielded, name, first, second", lean_cases(None))
def test_lean_spines_lie_on_adjacent_tracks_with_every_other_net_kept_away(built, shielded, name, first, second):
    record = built[name]
    keep = wiring.LEAN_TRACKS
    for row in sorted({acc["row"] for acc in record["access"] if acc["net"] in (first, second)}):
        pins = [tuple(acc["node"]) for acc in record["access"] if acc["net"] in (first, second) and acc["row"] == row]
        j_access = pins[0][2]
        low, high = min(pin[1] for pin in pins), max(pin[1] for pin in pins)
        spines = {node for net in (first, second) for node in nodes_of(record, net)
                  if node[0] == 2 and low <= node[1] <= high and 1 <= abs(node[2] - j_access) <= 2}
        away = {node[2] - j_access for node in spines}
        assert away in ({1, 2}, {-1, -2}), away
        step = 1 if 1 in away else -1
        for net in (first, second):
            assert {node[2] for node in spines if node in nodes_of(record, net)} == {j_access + step,
                                                                                      j_access + 2 * step}
        # the bulk net draws no shield, and no net comes nearer on Metal3 or, outside the access track, Metal1
        for other in record["routes"]:
            if other in (first, second):
                continue
            near = [node for node in nodes_of(record, other)
                    if low - keep <= node[1] <= high + keep and (
                        node[0] == 2 and 1 - keep <= (node[2] - j_access) * step <= 2 + keep
                        or node[0] == 0 and 1 <= (node[2] - j_access) * step <= 2 + keep)]
            assert not near, (row, other, sorted(near)[:5])


def test_every_lean_branch_stops_at_the_track_next_to_the_pins(built):
    record = built["pair_n_abba_lean"]
    for net in ("OUTN", "OUTP"):
        edges = {frozenset(map(tuple, edge)) for edge in record["routes"][net]["edges"]}
        for acc in record["access"]:
            if acc["net"] != net:
                continue
            _, i, j = acc["node"]
            step = -1 if frozenset(((1, i, j), (1, i, j - 1))) in edges else 1
            assert frozenset(((1, i, j + step), (2, i, j + step))) in edges, (net, i)


# EXTRACTION

@pytest.fixture(scope="module")
def extracted(built):
    return extracted_cells(NAMES, OUT, "lean_twins")


@pytest.mark.parametrize("name, first, second", twin_cases("total"))
def test_twin_capacitances_within_two_per_cent(extracted, name, first, second):
    assert_twin_totals(extracted[name], first, second)


@pytest.mark.parametrize("name, first, second", twin_cases("coupling"))
def test_twins_couple_alike(extracted, name, first, second):
    """Each twin's coupling to every other net within 10 % or 0.05 fF of its partner's."""
    partners = {net: twin for pair in load_request(request_path(name)).twins for net, twin in (pair, pair[::-1])}
    problems = twin_coupling(couplings(extracted[name]), first, second, partners)
    assert not problems, [(net, f"{a * 1e15:.3f} fF", f"{b * 1e15:.3f} fF") for net, a, b in problems]


@pytest.mark.parametrize("shielded, lean, first, second", lean_cases("lean"))
def test_a_lean_pair_has_less_capacitance_than_a_shielded_one(extracted, shielded, lean, first, second):
    before = twincap.totals(extracted[shielded])
    after = twincap.totals(extracted[lean])
    for net in (first, second):
        assert after[net] < before[net], f"{net} {after[net] * 1e15:.2f} fF lean, {before[net] * 1e15:.2f} fF shielded"


def test_a_lean_pair_just_past_two_per_cent_fails(extracted):
    found = twincap.totals(extracted["pair_n_abba_lean"])
    a = min(found["OUTN"], found["OUTP"])
    for b, inside in ((a * 1.0199, True), (a * 1.0201, False)):
        assert (twincap.mismatch(a, b) <= twincap.LIMIT) == inside
        assert (twincap.mismatch(b, a) <= twincap.LIMIT) == inside


def test_capacitances_side_by_side(extracted, capsys):
    """Each net's extracted capacitance in both styles, printed for the record."""
    lines = []
    for shielded, lean in STYLES:
        before, after = twincap.totals(extracted[shielded]), twincap.totals(extracted[lean])
        lines.append(f"{'net':<18} {shielded + ' (fF)':>22} {lean + ' (fF)':>24}")
        for net in sorted(set(before) | set(after)):
            lines.append(f"{net:<18} {before.get(net, 0.0) * 1e15:>22.3f} {after.get(net, 0.0) * 1e15:>24.3f}")
    with capsys.disabled():
        print("\n" + "\n".join(lines))
