import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from genmatch.request import RequestError, RequestLoader, identifier, is_number, load_request

KEYS = ("name", "ports", "labels", "cells", "instances", "nets", "twins")
REQUIRED = ("name", "ports", "instances", "nets")
INSTANCE_KEYS = ("cell", "slot")
NET_KEYS = ("pins", "current")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str                # cell request name, also its subcircuit
    slot: tuple              # (row, column) in the block's grid of slots
    ports: tuple             # the cell's ports, in its subcircuit's order


@dataclass(frozen=True)
class BlockRequest:
    name: str
    ports: list
    labels: list             # inner nets that benches probe
    cells: Path              # folder of the cell requests
    instances: dict          # name -> Instance
    nets: dict               # net -> list of (instance, port)
    currents: dict           # net -> A
    twins: list

    def net_of(self, instance, port):
        for net, pins in self.nets.items():
            if (instance, port) in pins:
                return net
        raise KeyError(f"{instance}.{port}")


# LOADING

def load_block(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RequestError("file", f"no such file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RequestError("file", f"cannot read {path}: {error}") from None
    try:
        data = yaml.load(text, Loader=RequestLoader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise RequestError("file", f"garbled YAML in {path}{where}: {problem}") from None
    return parse_block(data, path.parent)


def mapping(field, value, keys=None):
    if not isinstance(value, dict) or not value:
        raise RequestError(field, "must be a mapping of at least one entry")
    if keys is not None:
        for key in value:
            if key not in keys:
                raise RequestError(f"{field}.{key}", "unknown key")
    return value


def names(field, value, what="net"):
    if not isinstance(value, list):
        raise RequestError(field, f"must be a list of {what} names")
    found = []
    for index, name in enumerate(value):
        identifier(f"{field}.{index}", name, what)
        if name in found:
            raise RequestError(f"{field}.{index}", f"{what} {name} is given twice")
        found.append(name)
    return found


# FIELDS

def check_instances(data, folder):
    instances = {}
    slots = {}
    for name, entry in mapping("instances", data["instances"]).items():
        field = f"instances.{name}"
        identifier(field, name, "instance name")
        mapping(field, entry, INSTANCE_KEYS)
        for key in INSTANCE_KEYS:
            if key not in entry:
                raise RequestError(f"{field}.{key}", "required field is missing")
        cell = identifier(f"{field}.cell", entry["cell"], "cell name")
        path = folder / f"{cell}.yaml"
        if not path.is_file():
            raise RequestError(f"{field}.cell", f"no cell request {path}")
        try:
            request = load_request(path)
        except RequestError as error:
            raise RequestError(f"{field}.cell", f"{path.name}: {error}") from None
        if request.name != cell:
            raise RequestError(f"{field}.cell", f"{path.name} names its cell {request.name}")
        slot = entry["slot"]
        if not (isinstance(slot, list) and len(slot) == 2 and all(
                isinstance(k, int) and not isinstance(k, bool) and k >= 0 for k in slot)):
            raise RequestError(f"{field}.slot", f"must be [row, column] of whole numbers, got {slot!r}")
        slot = tuple(slot)
        if slot in slots:
            raise RequestError(f"{field}.slot", f"slot {list(slot)} is taken by {slots[slot]}")
        slots[slot] = name
        instances[name] = Instance(name, cell, slot, tuple(request.nets()))
    return instances


def check_nets(data, instances):
    nets = {}
    currents = {}
    owner = {}
    for net, entry in mapping("nets", data["nets"]).items():
        field = f"nets.{net}"
        identifier(field, net, "net")
        mapping(field, entry, NET_KEYS)
        if "pins" not in entry:
            raise RequestError(f"{field}.pins", "required field is missing")
        pins = entry["pins"]
        if not isinstance(pins, list) or not pins:
            raise RequestError(f"{field}.pins", "must be a list of INSTANCE.PORT")
        found = []
        for pin in pins:
            if not isinstance(pin, str) or pin.count(".") != 1:
                raise RequestError(f"{field}.pins", f"{pin!r} is not INSTANCE.PORT")
            instance, port = pin.split(".")
            if instance not in instances:
                raise RequestError(f"{field}.pins", f"{pin}: no instance {instance}")
            if port not in instances[instance].ports:
                raise RequestError(f"{field}.pins", f"{pin}: cell {instances[instance].cell} has no port {port}")
            if (instance, port) in owner:
                raise RequestError(f"{field}.pins", f"{pin} is on net {owner[(instance, port)]} already")
            owner[(instance, port)] = net
            found.append((instance, port))
        nets[net] = found
        current = entry.get("current", 0.0)
        if not is_number(current) or not math.isfinite(current) or current < 0:
            raise RequestError(f"{field}.current", f"must be a current of at least 0 A, got {current!r}")
        currents[net] = float(current)
    for instance in instances.values():
        for port in instance.ports:
            if (instance.name, port) not in owner:
                raise RequestError(f"instances.{instance.name}", f"port {port} of cell {instance.cell} is on no net")
    return nets, currents


def check_twins(data, nets):
    twins = data.get("twins", [])
    if not isinstance(twins, list):
        raise RequestError("twins", "must be a list of net pairs")
    pairs = []
    paired = set()
    for index, pair in enumerate(twins):
        field = f"twins.{index}"
        if not isinstance(pair, list) or len(pair) != 2:
            raise RequestError(field, f"must be a pair of nets, got {pair!r}")
        for net in pair:
            identifier(field, net, "net")
            if net not in nets:
                raise RequestError(field, f"net {net} is not a net of the block")
            if net in paired:
                raise RequestError(field, f"net {net} is already in a pair")
        if pair[0] == pair[1]:
            raise RequestError(field, f"net {pair[0]} cannot be its own twin")
        paired.update(pair)
        pairs.append(tuple(pair))
    return pairs


def parse_block(data, folder):
    if data is None:
        raise RequestError("file", "the block request is empty")
    if not isinstance(data, dict):
        raise RequestError("file", f"the top level must be a mapping, got {type(data).__name__}")
    for key in data:
        if key not in KEYS:
            raise RequestError(str(key), "unknown key")
    for key in REQUIRED:
        if key not in data:
            raise RequestError(key, "required field is missing")
    name = identifier("name", data["name"])
    ports = names("ports", data["ports"], "port")
    labels = names("labels", data.get("labels", []))
    cells = data.get("cells", "cells")
    if not isinstance(cells, str) or not (folder / cells).is_dir():
        raise RequestError("cells", f"no folder of cell requests {cells!r} beside the block request")
    cells = folder / cells
    instances = check_instances(data, cells)
    if name in {instance.cell for instance in instances.values()}:
        raise RequestError("name", f"{name} is also the name of a cell")
    nets, currents = check_nets(data, instances)
    for index, port in enumerate(ports):
        if port not in nets:
            raise RequestError(f"ports.{index}", f"port {port} reaches no instance")
    for index, label in enumerate(labels):
        if label not in nets:
            raise RequestError(f"labels.{index}", f"net {label} is not a net of the block")
        if label in ports:
            raise RequestError(f"labels.{index}", f"{label} is a port, which is labelled anyway")
    twins = check_twins(data, nets)
    return BlockRequest(name, ports, labels, cells, instances, nets, currents, twins)


# NETLIST

def subcircuit(text, cell):
    """The `.subckt cell` ... `.ends` lines of a generated cell netlist."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise RequestError("cells", f"the netlist of {cell} holds {len(start)} subcircuits named {cell}")
    end = next((k for k in range(start[0], len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise RequestError("cells", f"the netlist of {cell} has no .ends")
    return lines[start[0]:end + 1]


def netlist_text(block, built, source):
    """`.subckt NAME` with one X line per instance, after the subcircuits of its cells, read
    from `built` (a folder of built cells, one folder each)."""
    lines = [f"* generated by genmatch from {source}; do not edit"]
    for cell in sorted({instance.cell for instance in block.instances.values()}):
        path = Path(built) / cell / f"{cell}.spice"
        if not path.is_file():
            raise RequestError("cells", f"{cell} is not built: no {path}")
        lines += [""] + subcircuit(path.read_text(), cell)
    lines += ["", f".subckt {block.name} {' '.join(block.ports)}"]
    for name in sorted(block.instances):
        instance = block.instances[name]
        nodes = [block.net_of(name, port) for port in instance.ports]
        lines.append(f"X{name} {' '.join(nodes)} {instance.cell}")
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def write_netlist(block, built, out, source):
    """Write OUT/NAME.spice, all or nothing."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = netlist_text(block, built, source)
    handle = tempfile.NamedTemporaryFile("w", dir=out, delete=False, suffix=".spice")
    try:
        handle.write(text)
        handle.close()
        shutil.move(handle.name, out / f"{block.name}.spice")
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return out / f"{block.name}.spice"
