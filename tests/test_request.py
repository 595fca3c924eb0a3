import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from genmatch.fields import RequestError, RequestLoader
from genmatch.request import CellRequest, load_request, parse_request

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "request"
GOOD = CASES / "good_pair.yaml"
MISSING = CASES / "no_such_request.yaml"

BAD_CASES = [
    ("missing_length.yaml", "l"),
    ("unknown_key.yaml", "spacing"),
    ("unknown_device.yaml", "device"),
    ("pattern_letter.yaml", "pattern"),
    ("no_centroid.yaml", "pattern"),
    ("narrow_width.yaml", "w"),
    ("unused_current.yaml", "currents.VDD"),
    ("garbled.yaml", "file"),
    ("duplicate_key.yaml", "file"),
]
BAD_PATHS = [(CASES / name, field) for name, field in BAD_CASES] + [(MISSING, "file")]


def good_data():
    return yaml.load(GOOD.read_text(), Loader=RequestLoader)


def parse_with(**changes):
    data = good_data()
    for key, value in changes.items():
        if value is None:
            data.pop(key, None)
        else:
            data[key] = value
    return parse_request(data)


def error_field(**changes):
    with pytest.raises(RequestError) as caught:
        parse_with(**changes)
    return caught.value.field


# GOOD REQUEST

def test_good_pair_parses():
    request = load_request(GOOD)
    assert isinstance(request, CellRequest)
    assert request.name == "pair_case"
    assert request.device == "sg13_lv_nmos"
    assert (request.w, request.l, request.fingers) == (2.0, 0.5, 2)
    assert request.devices["A"] == {"d": "OUTN", "g": "INP", "s": "TAIL"}
    assert request.rows == ["ABBA"]
    assert request.ratio is None
    assert request.dummies == 1
    assert (request.guard_ring, request.bulk) == ("ptap", "VSS")
    assert request.twins == [("INP", "INN"), ("OUTN", "OUTP")]
    assert request.currents == {"TAIL": 60e-6, "OUTN": 30e-6, "OUTP": 30e-6}
    assert request.terminal_order() == ("d", "g", "s")


def test_nets_in_first_use_order():
    assert load_request(GOOD).nets() == ["OUTN", "INP", "TAIL", "OUTP", "INN", "VSS"]


def test_bulk_not_repeated_in_nets():
    devices = {"A": {"d": "VSS", "g": "IN", "s": "VSS"}}
    request = parse_with(devices=devices, pattern="A", twins=None, currents=None)
    assert request.nets() == ["VSS", "IN"]


def test_request_is_frozen():
    request = load_request(GOOD)
    with pytest.raises(AttributeError):
        request.w = 1.0


def test_defaults():
    request = parse_with(fingers=None, dummies=None, twins=None, currents=None)
    assert (request.fingers, request.dummies, request.twins, request.currents) == (1, 1, [], {})


def test_rows():
    request = parse_with(pattern=None, rows=["ABBA", "BAAB"])
    assert request.rows == ["ABBA", "BAAB"]


def test_ratio():
    devices = {"A": {"d": "REF", "g": "REF", "s": "VSS"}, "B": {"d": "OUT", "g": "REF", "s": "VSS"}}
    request = parse_with(devices=devices, pattern=None, ratio={"A": 1, "B": 4}, twins=None, currents=None)
    assert request.rows is None
    assert request.ratio == {"A": 1, "B": 4}


def test_capacitor_in_a_ring():
    devices = {"A": {"p": "TOP", "n": "BOT"}, "B": {"p": "TOP", "n": "BOT2"}}
    request = parse_with(device="cap_cmim", w=5.0, l=5.0, fingers=None, devices=devices,
                         twins=None, currents=None)
    assert request.terminal_order() == ("p", "n")
    assert request.nets() == ["TOP", "BOT", "BOT2", "VSS"]


@pytest.mark.parametrize("device, devices", [
    ("cap_cmim", {"A": {"p": "TOP", "n": "BOT"}, "B": {"p": "TOP", "n": "BOT2"}}),
    ("sg13_lv_nmos", None),
])
def test_cell_without_ring_is_refused(device, devices):
    changes = dict(guard_ring="none", bulk=None, twins=None, currents=None)
    if device == "cap_cmim":
        changes.update(device=device, w=5.0, l=5.0, fingers=None, devices=devices)
    with pytest.raises(RequestError) as caught:
        parse_with(**changes)
    assert caught.value.field == "guard_ring"
    assert "LU.a and LU.b" in caught.value.message


def test_capacitor_without_bulk():
    devices = {"A": {"p": "TOP", "n": "BOT"}, "B": {"p": "TOP", "n": "BOT2"}}
    assert error_field(device="cap_cmim", w=5.0, l=5.0, fingers=None, devices=devices, bulk=None,
                       twins=None, currents=None) == "bulk"


# BAD CASES

@pytest.mark.parametrize("path, field", BAD_PATHS, ids=[path.stem for path, _ in BAD_PATHS])
def test_bad_case(path, field):
    with pytest.raises(RequestError) as caught:
        load_request(path)
    assert caught.value.field == field
    assert str(caught.value) == f"{field}: {caught.value.message}"


def test_top_level_not_mapping(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- name\n- device\n")
    with pytest.raises(RequestError) as caught:
        load_request(path)
    assert caught.value.field == "file"


@pytest.mark.parametrize("changes, field", [
    ({"pattern": None}, "pattern"),
    ({"rows": ["ABBA"]}, "pattern"),
    ({"name": "2pair"}, "name"),
    ({"w": True}, "w"),
    ({"w": "2.0"}, "w"),
    ({"w": 2.001}, "w"),
    ({"w": 0.305}, "w"),
    ({"l": -0.5}, "l"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 2.0}, "fingers"),
    ({"dummies": -1}, "dummies"),
    ({"devices": {}}, "devices"),
    ({"devices": {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"}, "D": {"d": "X", "g": "Y", "s": "Z"}},
      "pattern": "ADDA"}, "devices.D"),
    ({"devices": {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"}, "B": {"d": "OUTP", "g": "INN"}}}, "devices.B.s"),
    ({"devices": {"A": {"d": "OUTN", "g": "INP", "s": "TAIL", "b": "VSS"},
                  "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}}, "devices.A.b"),
    ({"devices": {"A": {"d": "OUTN", "g": True, "s": "TAIL"}, "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}},
     "devices.A.g"),
    ({"pattern": "AAAA"}, "pattern"),
    ({"pattern": None, "rows": ["ABBA", "BAA"]}, "rows"),
    ({"pattern": None, "rows": ["AABB", "AABB"]}, "rows"),
    ({"pattern": None, "ratio": {"A": 1, "B": 0}}, "ratio.B"),
    ({"pattern": None, "ratio": {"A": 1}}, "ratio"),
    ({"guard_ring": "nwell"}, "guard_ring"),
    ({"guard_ring": "ntap"}, "guard_ring"),
    ({"bulk": None}, "bulk"),
    ({"twins": [["INP", "INP"]]}, "twins.0"),
    ({"twins": [["INP", "INN"], ["INP", "OUTP"]]}, "twins.1"),
    ({"twins": [["INP", "VDD"]]}, "twins.0"),
    ({"twins": [["INP", "INN", "TAIL"]]}, "twins.0"),
    ({"twins": [["INP", "OUTP"]]}, "twins.0"),
    ({"twins": [["TAIL", "INN"]]}, "twins.0"),
    ({"pattern": "ABBAAB", "twins": [["OUTN", "OUTP"]]}, "pattern"),
    ({"currents": {"TAIL": -1e-6}}, "currents.TAIL"),
    ({"currents": {"TAIL": False}}, "currents.TAIL"),
])
def test_bad_field(changes, field):
    assert error_field(**changes) == field


# TWINS

MIRROR = {"A": {"d": "IREF", "g": "IREF", "s": "VSS"}, "B": {"d": "OUT", "g": "IREF", "s": "VSS"}}


@pytest.mark.parametrize("ratio, good", [({"A": 1, "B": 4}, False), ({"A": 4, "B": 1}, False),
                                         ({"A": 2, "B": 2}, True)])
def test_twins_need_equal_unit_counts_in_every_row(ratio, good):
    changes = dict(devices=MIRROR, pattern=None, ratio=ratio, twins=[["IREF", "OUT"]], currents=None)
    if good:
        assert parse_with(**changes).twins == [("IREF", "OUT")]
    else:
        with pytest.raises(RequestError) as caught:
            parse_with(**changes)
        assert caught.value.field == "twins.0"
        assert "units in row" in caught.value.message


def test_twins_counted_per_row():
    changes = dict(pattern=None, rows=["AABB", "BBAA"])
    assert parse_with(**changes).twins == [("INP", "INN"), ("OUTN", "OUTP")]
    # a common centroid for both, but two A units against one B in each row
    assert parse_with(pattern=None, rows=["AAB", "BAA"], twins=None).rows == ["AAB", "BAA"]
    assert error_field(pattern=None, rows=["AAB", "BAA"]) == "twins.0"


def test_pmos_with_ptap():
    assert error_field(device="sg13_lv_pmos") == "guard_ring"


def test_fingers_only_on_mos():
    devices = {"A": {"p": "P1", "n": "N1"}, "B": {"p": "P2", "n": "N2"}}
    assert error_field(device="rppd", w=1.0, l=2.0, devices=devices, twins=None, currents=None) == "fingers"


def test_current_on_bulk():
    assert parse_with(currents={"VSS": 1e-4}).currents == {"VSS": 1e-4}


# LIMITS

@pytest.mark.parametrize("w, fingers, good", [
    (0.15, 1, True),
    (0.145, 1, False),
    (0.30, 2, True),
    (0.29, 2, False),
    (0.13, 1, False),
    (0.29, 1, True),
    (0.295, 1, False),
    (0.3, 1, True),
    (0.305, 1, True),
])
def test_finger_width_limits(w, fingers, good):
    if good:
        assert parse_with(w=w, fingers=fingers).w == w
    else:
        assert error_field(w=w, fingers=fingers) == "w"


@pytest.mark.parametrize("l, good", [(0.13, True), (0.125, False)])
def test_length_limit(l, good):
    if good:
        assert parse_with(l=l).l == l
    else:
        assert error_field(l=l) == "l"


@pytest.mark.parametrize("device, w, l, field", [
    ("cap_cmim", 1.14, 1.145, None),
    ("cap_cmim", 1.135, 1.145, "w"),
    ("cap_cmim", 1.145, 1.135, "l"),
    ("cap_cmim", 1.14, 1.14, "l"),          # 1.2996 um2, under MIM.f
    ("cap_cmim", 75.0, 75.0, None),
    ("cap_cmim", 75.0, 75.005, "l"),        # over MIM.g
    ("rppd", 0.5, 0.5, None),
    ("rppd", 0.495, 0.5, "w"),
    ("rppd", 0.5, 0.495, "l"),
])
def test_passive_limits(device, w, l, field):
    devices = {"A": {"p": "P1", "n": "N1"}, "B": {"p": "P2", "n": "N2"}}
    changes = dict(device=device, w=w, l=l, fingers=None, devices=devices, twins=None, currents=None)
    if field is None:
        assert parse_with(**changes).device == device
    else:
        assert error_field(**changes) == field


# CLI

@pytest.mark.parametrize("path, field", BAD_PATHS, ids=[path.stem for path, _ in BAD_PATHS])
def test_cli_refuses_bad_request(path, field, tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "genmatch", "build", str(path), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert re.search(rf"^error: {re.escape(field)}: ", result.stderr, re.MULTILINE), result.stderr
    assert not out.exists()


# DOUBLE RING

def test_double_ring_takes_its_outer_net():
    request = parse_with(guard_ring="double", guard_net="VDD")
    assert request.guard_net == "VDD"
    assert request.nets()[-2:] == ["VSS", "VDD"]


@pytest.mark.parametrize("changes, field", [
    ({"guard_ring": "double"}, "guard_net"),
    ({"guard_ring": "ptap", "guard_net": "VDD"}, "guard_net"),
    ({"guard_ring": "double", "guard_net": "VSS"}, "guard_net"),
    ({"guard_ring": "double", "guard_net": "VDD", "device": "sg13_lv_pmos"}, "guard_ring"),
])
def test_double_ring_fields(changes, field):
    with pytest.raises(RequestError) as error:
        parse_with(**changes)
    assert error.value.field == field
