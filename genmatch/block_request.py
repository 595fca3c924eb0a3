import math
from dataclasses import dataclass, field
from pathlib import Path

from genmatch.fields import (LEAN, RequestError, identifier, is_number, known_keys, mapping, names, read_yaml,
                             twin_list, twin_pair)
from genmatch.request import load_request

KEYS = ("name", "ports", "labels", "cells", "instances", "nets", "twins", "quiet")
REQUIRED = ("name", "ports", "instances", "nets")
INSTANCE_KEYS = ("cell", "slot", "place")
ALIGN = {"beside": ("bottom", "middle", "top"),   # to the right of a neighbour, the first the default
         "above": ("left", "middle", "right")}     # on top of it
ORIGIN = "origin"
NET_KEYS = ("pins", "current", "budget")
QUIET_TRACKS = 4         # tracks from a twin net that no other net takes, 2 um apart


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str                # cell request name, also its subcircuit
    slot: tuple              # (row, column) in the block's grid of slots, or None
    ports: tuple             # the cell's ports, in its subcircuit's order
    place: tuple = None      # (side, neighbour, align) or (ORIGIN, None, None) when placed by adjacency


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
    quiet: tuple = ()        # nets kept from other nets over their wiring in the cells and, like twins, on the tracks
    budgets: dict = field(default_factory=dict)    # net -> most wiring capacitance in F, read on the extraction
    order: tuple = ()        # instances placed by adjacency, each after its neighbour

    def net_of(self, instance, port):
        for net, pins in self.nets.items():
            if (instance, port) in pins:
                return net
        raise KeyError(f"{instance}.{port}")


# LOADING

def load_block(path):
    return parse_block(read_yaml(path), Path(path).parent)


# FIELDS

def check_slot(field, slot, slots, name):
    if not (isinstance(slot, list) and len(slot) == 2 and all(
            isinstance(k, int) and not isinstance(k, bool) and k >= 0 for k in slot)):
        raise RequestError(field, f"must be [row, column] of whole numbers, got {slot!r}")
    slot = tuple(slot)
    if slot in slots:
        raise RequestError(field, f"slot {list(slot)} is taken by {slots[slot]}")
    slots[slot] = name
    return slot


def check_place(field, place):
    """(side, neighbour, align) of a `place` entry, or (ORIGIN, None, None)."""
    if place == ORIGIN:
        return ORIGIN, None, None
    sides = [key for key in place if key in ALIGN] if isinstance(place, dict) else []
    if len(sides) != 1 or any(key not in ALIGN and key != "align" for key in place):
        raise RequestError(field, f"must be {ORIGIN}, {{beside: INSTANCE}} or {{above: INSTANCE}}, with an align "
                                  f"if needed, got {place!r}")
    side = sides[0]
    neighbour = identifier(field, place[side], f"the instance {side} which it sits")
    align = place.get("align", ALIGN[side][0])
    if align not in ALIGN[side]:
        raise RequestError(field, f"align {side} a neighbour must be {', '.join(ALIGN[side])}, got {align!r}")
    return side, neighbour, align


def entries(data, section, keys, what):
    """(name, field, entry) of each entry of a mapping section, its name and keys checked."""
    for name, entry in mapping(section, data[section]).items():
        field = f"{section}.{name}"
        identifier(field, name, what)
        mapping(field, entry, keys)
        yield name, field, entry


def check_instances(data, folder):
    instances = {}
    slots = {}
    for name, field, entry in entries(data, "instances", INSTANCE_KEYS, "instance name"):
        if "cell" not in entry:
            raise RequestError(f"{field}.cell", "required field is missing")
        if "slot" not in entry and "place" not in entry:
            raise RequestError(f"{field}.slot", "required field is missing: give a slot or a place")
        if "slot" in entry and "place" in entry:
            raise RequestError(f"{field}.place", "give a slot or a place, not both")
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
        if "slot" in entry:
            slot, place = check_slot(f"{field}.slot", entry["slot"], slots, name), None
        else:
            slot, place = None, check_place(f"{field}.place", entry["place"])
        instances[name] = Instance(name, cell, slot, tuple(request.nets()), place)
    return instances


def placing_order(instances):
    """Instances placed by adjacency, each after its neighbour, from the one at the origin; others in
    request order. Refuses a block that mixes slots and places, and any neighbour that is missing, the
    instance itself, a second origin or part of a cycle."""
    placed = [name for name, instance in instances.items() if instance.place is not None]
    if not placed:
        return ()
    slotted = [name for name, instance in instances.items() if instance.slot is not None]
    if slotted:
        raise RequestError(f"instances.{placed[0]}.place", f"{slotted[0]} has a slot; a block places every "
                                                           f"instance by slot or every instance by place")
    origins = [name for name in placed if instances[name].place[0] == ORIGIN]
    if len(origins) > 1:
        raise RequestError(f"instances.{origins[1]}.place", f"{origins[0]} is at the {ORIGIN} already")
    for name in placed:
        side, neighbour, _ = instances[name].place
        if side == ORIGIN:
            continue
        if neighbour == name:
            raise RequestError(f"instances.{name}.place", f"{name} cannot be placed {side} itself")
        if neighbour not in instances:
            raise RequestError(f"instances.{name}.place", f"no instance {neighbour}")
    for name in placed:
        chain = [name]
        while instances[chain[-1]].place[0] != ORIGIN:
            neighbour = instances[chain[-1]].place[1]
            if neighbour in chain:
                cycle = chain[chain.index(neighbour):]
                first = min(cycle, key=placed.index)
                raise RequestError(f"instances.{first}.place", f"{', '.join(cycle + [neighbour])} form a cycle, "
                                                               f"which no instance at the {ORIGIN} anchors")
            chain.append(neighbour)
    order = []
    while len(order) < len(placed):
        order += [name for name in placed if name not in order and (
            instances[name].place[0] == ORIGIN or instances[name].place[1] in order)]
    return tuple(order)


def check_nets(data, instances):
    nets = {}
    currents = {}
    budgets = {}
    owner = {}
    for net, field, entry in entries(data, "nets", NET_KEYS, "net"):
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
        if "budget" in entry:
            budget = entry["budget"]
            if not is_number(budget) or not math.isfinite(budget) or budget <= 0:
                raise RequestError(f"{field}.budget", f"must be a positive capacitance in fF, got {budget!r}")
            budgets[net] = budget * 1e-15
    for instance in instances.values():
        for port in instance.ports:
            if (instance.name, port) not in owner:
                raise RequestError(f"instances.{instance.name}", f"port {port} of cell {instance.cell} is on no net")
    return nets, currents, budgets


def check_twins(data, nets):
    pairs = []
    paired = set()
    for index, pair in enumerate(twin_list(data)):
        nets_of_pair, lean = twin_pair(f"twins.{index}", pair, nets, "is not a net of the block", paired)
        if lean:
            raise RequestError(f"twins.{index}", f"{LEAN} is drawn inside cells only; the block router keeps a twin "
                                                 f"{QUIET_TRACKS} tracks from every net, its partner included")
        pairs.append(nets_of_pair)
        paired.update(nets_of_pair)
    return pairs


def parse_block(data, folder):
    if data is None:
        raise RequestError("file", "the block request is empty")
    if not isinstance(data, dict):
        raise RequestError("file", f"the top level must be a mapping, got {type(data).__name__}")
    known_keys(data, KEYS, REQUIRED)
    name = identifier("name", data["name"])
    ports = names("ports", data["ports"], "port")
    labels = names("labels", data.get("labels", []))
    cells = data.get("cells", "cells")
    if not isinstance(cells, str) or not (folder / cells).is_dir():
        raise RequestError("cells", f"no folder of cell requests {cells!r} beside the block request")
    cells = folder / cells
    instances = check_instances(data, cells)
    order = placing_order(instances)
    if name in {instance.cell for instance in instances.values()}:
        raise RequestError("name", f"{name} is also the name of a cell")
    nets, currents, budgets = check_nets(data, instances)
    for index, port in enumerate(ports):
        if port not in nets:
            raise RequestError(f"ports.{index}", f"port {port} reaches no instance")
    for index, label in enumerate(labels):
        if label not in nets:
            raise RequestError(f"labels.{index}", f"net {label} is not a net of the block")
        if label in ports:
            raise RequestError(f"labels.{index}", f"{label} is a port, which is labelled anyway")
    twins = check_twins(data, nets)
    quiet = names("quiet", data.get("quiet", []))
    for index, net in enumerate(quiet):
        if net not in nets:
            raise RequestError(f"quiet.{index}", f"net {net} is not a net of the block")
    return BlockRequest(name, ports, labels, cells, instances, nets, currents, twins, tuple(quiet), budgets,
                        order)
