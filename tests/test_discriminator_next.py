import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest
import yaml

from genmatch.block_request import load_block, parse_block
from genmatch.extracted import NetlistError, statements
from genmatch.fields import RequestError, RequestLoader

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "discriminator"
NEXT = DESIGN / "discriminator_next.yaml"
BUILT = ROOT / "build" / "designs" / "discriminator"
RAILS_CASE = ROOT / "tests" / "cases" / "next_block" / "rails.spice"
LEVERS = ["stage1_length=0.3", "rhpf_length=2", "cancel=2"]
KIT = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
RAILS = {"VDD", "VSS"}
SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)$")

spec = importlib.util.spec_from_file_location("preamp_sizing", ROOT / "studies" / "preamp_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# FLATTENING

def subcircuits(text):
    """{name: (ports, [(line number, words)])} of every subcircuit of a netlist."""
    found = {}
    current = None
    for number, line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside subcircuit {current}")
            if len(words) < 2 or words[1] in found:
                raise NetlistError(f"line {number}: a subcircuit without a name of its own: {line}")
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((number, words))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def um(number, text):
    match = SIZE.match(text)
    if match is None:
        raise NetlistError(f"line {number}: size {text!r} does not read")
    value = float(match.group(1)) * (1 if match.group(2) else 1e6)
    return round(value, 4)


def device_size(number, parameters):
    values = {}
    for parameter in parameters:
        name, _, value = parameter.partition("=")
        values[name.lower()] = value
    if "w" not in values or "l" not in values:
        raise NetlistError(f"line {number}: a device without w and l")
    ng = values.get("ng")
    if ng is not None and not ng.isdigit():
        raise NetlistError(f"line {number}: ng={ng} does not read")
    return um(number, values["w"]), um(number, values["l"]), None if ng is None else int(ng)


def flattened(text, top):
    """(model, terminal nets, w, l, ng) of every kit device under `top`, nets named as in `top`; the nets
    inside a cell are named INSTANCE.NET on the path of instances."""
    cells = subcircuits(text)
    devices = []

    def expand(name, nets, path):
        if name not in cells:
            raise NetlistError(f"no subcircuit {name}")
        for number, words in cells[name][1]:
            if not words[0].lower().startswith("x"):
                raise NetlistError(f"line {number}: {words[0]} is not a subcircuit or kit device")
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            if split < 3 or any("=" not in word for word in words[split:]):
                raise NetlistError(f"line {number}: {' '.join(words)} does not read as nodes, model, sizes")
            model = words[split - 1]
            nodes = [nets.get(node, f"{path}{node}") for node in words[1:split - 1]]
            if model in KIT:
                devices.append((model, tuple(nodes)) + device_size(number, words[split:]))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    raise NetlistError(f"line {number}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                expand(model, dict(zip(ports, nodes)), f"{path}{words[0]}.")
            else:
                raise NetlistError(f"line {number}: no subcircuit or kit device {model}")

    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    expand(top, {port: port for port in cells[top][0]}, "")
    return devices


def working(devices):
    """The devices that are not dummies; a dummy has every terminal on VDD or VSS."""
    return [device for device in devices if not set(device[1]) <= RAILS]


def describe(device):
    model, nets, w, l, ng = device
    return f"{model} ({' '.join(nets)}) w={w:g} l={l:g}" + ("" if ng is None else f" ng={ng}")


def assert_same_devices(ours, theirs, names=("the second block", "the study")):
    """The working devices of both netlists as equal multisets, or the first difference named."""
    counts = [Counter(working(ours)), Counter(working(theirs))]
    for device in sorted(set(counts[0]) | set(counts[1]), key=lambda d: (d[:4], d[4] or 0)):
        if counts[0][device] != counts[1][device]:
            raise AssertionError(f"first difference: {describe(device)} is {counts[0][device]} times in "
                                 f"{names[0]} and {counts[1][device]} times in {names[1]}")


def netlists():
    paths = [BUILT / "discriminator_next.spice", BUILT / "discriminator.spice"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is not built; run make first")
    # the text that the study writes to build/preamp_sizing/cand/discriminator.spice
    studied = sizing.variant(paths[1].read_text(), LEVERS)
    return paths[0].read_text(), studied


# SECOND BLOCK AGAINST THE STUDY

def test_second_block_realises_the_studied_sizing():
    ours, studied = netlists()
    mine = flattened(ours, "discriminator_next")
    theirs = flattened(studied, "discriminator")
    assert_same_devices(mine, theirs)
    sizes = Counter((model, w, l, ng) for model, _, w, l, ng in working(mine))
    assert sizes[("sg13_lv_nmos", 3.6, 0.3, 2)] == 4
    assert sizes[("sg13_lv_pmos", 2.7, 0.3, 2)] == 4
    assert sizes[("sg13_lv_nmos", 1.0, 0.5, 1)] == 9    # the CMFB pairs and the short, as in the first block
    assert sizes[("rppd", 2.0, 40.0, None)] == 1
    assert ("cap_cmim", ("INV1", "AZFBB"), 1.15, 1.15, None) in mine
    assert ("sg13_lv_nmos", ("AZFBB", "AZFB", "VSS", "VSS"), 0.5, 0.13, 1) in mine
    assert ("sg13_lv_pmos", ("AZFBB", "AZFB", "VDD", "VDD"), 1.0, 0.13, 1) in mine


def test_one_size_that_differs_fails():
    ours, studied = netlists()
    wider = studied.replace("cap_cmim w=1.15u l=1.15u", "cap_cmim w=1.2u l=1.15u")
    assert wider != studied
    with pytest.raises(AssertionError, match=r"first difference: cap_cmim \(INV1 AZFBB\) w=1.15 l=1.15 is 1 times"):
        assert_same_devices(flattened(ours, "discriminator_next"), flattened(wider, "discriminator"))


def test_the_first_block_differs_from_the_study():
    _, studied = netlists()
    first = (BUILT / "discriminator.spice").read_text()
    with pytest.raises(AssertionError, match="first difference"):
        assert_same_devices(flattened(first, "discriminator"), flattened(studied, "discriminator"),
                            ("the first block", "the study"))


# FLATTENING AND DUMMIES

def test_a_device_with_one_terminal_off_the_rails_is_kept():
    devices = flattened(RAILS_CASE.read_text(), "top")
    assert len(devices) == 8
    assert working(devices) == [
        ("sg13_lv_nmos", ("IN", "VSS", "VSS", "VSS"), 1.0, 0.5, 2),
        ("cap_cmim", ("Xone.INNER", "IN"), 1.15, 1.15, None),
        ("sg13_lv_nmos", ("MID", "VSS", "VSS", "VSS"), 1.0, 0.5, 2),
        ("cap_cmim", ("Xtwo.INNER", "MID"), 1.15, 1.15, None),
    ]


def test_the_same_devices_on_other_dummies_compare_equal():
    text = RAILS_CASE.read_text()
    fewer = text.replace("XP VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1\n", "")
    assert_same_devices(flattened(text, "top"), flattened(fewer, "top"))


@pytest.mark.parametrize("edit, problem", [
    (lambda t: t.replace(".ends top\n", ""), "subcircuit top has no .ends"),
    (lambda t: t.replace(".ends cell\n", ""), ".subckt inside subcircuit cell"),
    (lambda t: t.replace(".ends cell\n", ".ends cell\n.ends cell\n"), ".ends outside a subcircuit"),
    (lambda t: t.replace("Xtwo MID VDD VSS cell", "Xtwo MID VDD VSS cel"), "no subcircuit or kit device cel"),
    (lambda t: t.replace("Xtwo MID VDD VSS cell", "Xtwo MID VDD cell"), "2 nodes for the 3 ports of cell"),
    (lambda t: t.replace("w=1u l=0.5u ng=2", "w=wide l=0.5u ng=2"), "size 'wide' does not read"),
    (lambda t: t.replace("w=1u l=0.5u ng=2", "l=0.5u ng=2"), "without w and l"),
    (lambda t: t.replace("ng=2", "ng=two"), "ng=two does not read"),
    (lambda t: t.replace("XM A VSS", "RM A VSS"), "RM is not a subcircuit"),
    (lambda t: t.replace(".subckt top", ".subckt cell"), "without a name of its own"),
])
def test_garbled_netlist_fails(edit, problem):
    with pytest.raises(NetlistError, match=problem):
        flattened(edit(RAILS_CASE.read_text()), "top")


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit discriminator_next"):
        flattened(RAILS_CASE.read_text(), "discriminator_next")


# BLOCK REQUEST

def test_second_block_loads_with_its_cells():
    block = load_block(NEXT)
    cells = {instance.cell for instance in block.instances.values()}
    assert cells == {"disc_n1", "disc_caps", "disc_n013_gates", "disc_p013_gates", "next_n03", "next_n05", "next_p03",
                     "next_p05", "next_rhpf", "next_cancel", "next_n013_logic", "next_p013_logic", "disc_rcap"}
    assert block.nets["AZFBB"] == [("nlogic", "AZFBB"), ("plogic", "AZFBB"), ("cancel", "AZFBB")]
    assert block.twins == [("G1P", "G1N"), ("S1N", "S1P"), ("PLATEP", "PLATEN")]


def test_second_block_refuses_a_cell_port_on_no_net():
    data = yaml.load(NEXT.read_text(), Loader=RequestLoader)
    data["nets"]["AZFBB"]["pins"].remove("cancel.AZFBB")
    with pytest.raises(RequestError) as caught:
        parse_block(data, DESIGN)
    assert caught.value.field == "instances.cancel"
    assert "port AZFBB of cell next_cancel is on no net" in caught.value.message
