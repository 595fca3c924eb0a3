import json
import math
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from genmatch import router as grid_router
from genmatch import tech, views
from genmatch.request import (LEAN, RequestError, identifier, is_number, known_keys, load_request, read_yaml,
                              twin_list, twin_pair)

KEYS = ("name", "ports", "labels", "cells", "instances", "nets", "twins", "quiet")
REQUIRED = ("name", "ports", "instances", "nets")
INSTANCE_KEYS = ("cell", "slot", "place")
ALIGN = {"beside": ("bottom", "middle", "top"),   # to the right of a neighbour, the first the default
         "above": ("left", "middle", "right")}     # on top of it
ORIGIN = "origin"
NET_KEYS = ("pins", "current", "budget")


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


def check_instances(data, folder):
    instances = {}
    slots = {}
    for name, entry in mapping("instances", data["instances"]).items():
        field = f"instances.{name}"
        identifier(field, name, "instance name")
        mapping(field, entry, INSTANCE_KEYS)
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


# LAYOUT

PITCH = 500              # block routing pitch both ways, the cells' Metal3 track pitch
TRACK_Y = 280            # y of every Metal3 track modulo PITCH in the block
GAP = 3000               # between neighbouring cells and rows: rings, wells and Metal3 channels
MARGIN = 6000            # routing grid beyond the cells
SHIFT = 250              # a cell moves at most this far from its place in a centred row, for pin access
LANDING = 800            # Metal5 landing under a TopVia1
LANDING_REACH = GAP // 2  # from the left edge of a cell to the centre of its landings, in the gap
QUIET_TRACKS = 4         # tracks from a twin net that no other net takes, 2 um apart
SHIELD_MARGIN = 500      # around a quiet net's wiring inside a cell, kept from other nets' block wires
PLATE_MARGIN = 1000      # beside a bottom plate where only its net may pass
BAR = 790                # our own Metal2 and Metal3 bars: next pads overlap them, M2.d and M3.d hold
RING_RULES = (           # (layer, layer, space, rule) between the outermost shapes of two cells
    ("Activ", "Activ", tech.ACT_SPACE, "Act.b"),
    ("pSD", "pSD", tech.PSD_SPACE, "pSD.b"),
    ("pSD", "N+Activ", tech.PSD_TO_NACTIV, "pSD.d"),
    ("NWell", "P+Activ", tech.NWELL_TO_PTAP, "NW.f"),
    ("NWell", "N+Activ", tech.NWELL_TO_NACTIV, "NW.d"),
    ("Metal1", "Metal1", tech.M1_WIDE_SPACE, "M1.e"),
    *((f"Metal{k}", f"Metal{k}", tech.MN_WIDE_SPACE, f"M{k}.e") for k in range(2, 6)),
    ("TopMetal1", "TopMetal1", tech.TM1_SPACE, "TM1.b"),
    ("MIM", "MIM", tech.MIM_SPACE, "MIM.b"),
)
LEF_LAYER = {"Metal1": tech.METAL1, "Metal2": tech.METAL2, "Metal3": tech.METAL3, "Metal4": tech.METAL4,
             "Metal5": tech.METAL5, "TopMetal1": tech.TOPMETAL1}


@dataclass
class Placed:
    instance: Instance
    layout: object           # the built cell's own layout
    width: int
    height: int
    track: int               # y of its Metal3 tracks modulo PITCH, in its own frame
    pins: dict               # port -> (LEF layer, [boxes]) in its own frame
    wiring: dict = field(default_factory=dict)   # net -> Region of its routes inside the cell, own frame
    outer: dict = field(default_factory=dict)    # layer of RING_RULES -> bounding box of its shapes, own frame
    wells: frozenset = frozenset()               # ports whose Metal1 pins lie in NWell
    x: int = 0
    y: int = 0
    shift: int = 0           # beyond the ring spacing from its neighbour, for the block grid

    def box(self, box):
        return box.moved(self.x, self.y)


def lef_pins(text):
    """Port -> (layer, boxes in database units) of a generated cell LEF."""
    import re
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        layers = re.findall(r"LAYER (\S+) ;", match.group(2))
        if len(set(layers)) != 1:
            raise RequestError("cells", f"pin {match.group(1)} is on {len(set(layers))} layers")
        boxes = [db.Box(*(round(float(v) / tech.DBU) for v in rect))
                 for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", match.group(2))]
        pins[match.group(1)] = (layers[0], boxes)
    return pins


def read_cell(instance, built):
    folder = Path(built) / instance.cell
    gds, lef = folder / f"{instance.cell}.gds", folder / f"{instance.cell}.lef"
    for path in (gds, lef):
        if not path.is_file():
            raise RequestError("cells", f"{instance.cell} is not built: no {path}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(instance.cell)
    if top is None or top.bbox().left != 0 or top.bbox().bottom != 0:
        raise RequestError("cells", f"{gds} has no cell {instance.cell} with its corner at the origin")
    pins = lef_pins(lef.read_text())
    for port in instance.ports:
        if port not in pins:
            raise RequestError("cells", f"{lef} has no pin {port}")
    centres = {(box.bottom + box.top) // 2 % PITCH for layer, boxes in pins.values() for box in boxes
               if layer == "Metal3" or (layer == "Metal1" and box.width() > box.height())}
    if len(centres) != 1:
        raise RequestError("cells", f"the Metal3 pins of {instance.cell} are not on one track grid")
    outer, well = outer_layers(layout, top)
    wells = frozenset(port for port, (layer, boxes) in pins.items()
                      if layer == "Metal1" and any(not well.interacting(db.Region(b)).is_empty() for b in boxes))
    return Placed(instance, layout, top.bbox().width(), top.bbox().height(), centres.pop(), pins,
                  cell_wiring(folder / f"{instance.cell}.json"), outer, wells)


def outer_layers(layout, top):
    """Bounding box of each layer of RING_RULES that the cell draws, and its NWell."""
    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, well = region(tech.ACTIV), region(tech.PSD), region(tech.NWELL)
    regions = {"Activ": activ, "pSD": psd, "NWell": well, "P+Activ": (activ & psd) - well,
               "N+Activ": activ - psd - well, "MIM": region(tech.MIM)}
    regions.update((name, region(layer)) for name, layer in LEF_LAYER.items())
    return {name: r.bbox() for name, r in regions.items() if not r.is_empty()}, well


def cell_wiring(path):
    """Each net's routes and unit access nodes of a built cell, as boxes around its grid nodes and
    the runs between them."""
    if not path.is_file():
        raise RequestError("cells", f"no route record {path}")
    try:
        record = json.loads(path.read_text())
        grid = record["routing_grid"]
        runs = [(net, edge) for net, route in record["routes"].items() for edge in route["edges"]]
        runs += [(access["net"], [access["node"], access["node"]]) for access in record["access"]]

        def point(node):
            return grid["x0"] + node[1] * grid["pitch_x"], grid["y0"] + node[2] * grid["pitch_y"]

        ends = [(net, point(a), point(b)) for net, (a, b) in runs]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise RequestError("cells", f"garbled route record {path}: {error!r}")

    half = max(grid_router.TRACK_WIDTH) // 2
    wiring = {}
    for net, (xa, ya), (xb, yb) in ends:
        box = db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        wiring.setdefault(net, db.Region()).insert(box)
    return {net: region.merged() for net, region in wiring.items()}


def access_score(placed, x):
    """Metal3 pins of a cell at `x` that hold a whole pad around some grid node."""
    half = grid_router.BLOCK_STACK.pad[0][0] // 2
    count = 0
    for layer, boxes in placed.pins.values():
        if layer != "Metal3":
            continue
        if any(-(-(x + box.left + half) // PITCH) * PITCH + half <= x + box.right for box in boxes):
            count += 1
    return count


def pin_shift(placed, x, shifts):
    """The shift that gives most Metal3 pins a whole pad on the block grid, the smallest first."""
    return max(shifts, key=lambda s: (access_score(placed, x + s), -abs(s), -s))


def on_track(placed, y):
    """The lowest y from `y` up that puts the cell's Metal3 tracks on the block's."""
    return y + (TRACK_Y - y - placed.track) % PITCH


def place_cells(block, built):
    """Cells in their slots: rows bottom to top, columns left to right, each row centred on the block's
    axis, each cell moved by less than a pitch so its tracks and pins meet the block grid. A block placed
    by adjacency goes to `place_adjacent`."""
    cells = {name: read_cell(instance, built) for name, instance in sorted(block.instances.items())}
    if block.order:
        return place_adjacent(block, cells)
    rows = {}
    for name, placed in cells.items():
        rows.setdefault(placed.instance.slot[0], []).append(placed)
    rows = [sorted(rows[r], key=lambda p: p.instance.slot[1]) for r in sorted(rows)]
    widths = [sum(p.width for p in row) + GAP * (len(row) - 1) for row in rows]
    widest = max(widths)
    y = 0
    for row, width in zip(rows, widths):
        x = (widest - width) // 2 // tech.GRID * tech.GRID
        top = y
        for placed in row:
            placed.x = x + pin_shift(placed, x, range(-SHIFT, SHIFT, tech.GRID))
            placed.y = on_track(placed, y)
            top = max(top, placed.y + placed.height)
            x += placed.width + GAP
        y = top + GAP
    return cells


# ADJACENCY

def ring_spacing(block, low, high, axis):
    """(space, rule): the least distance between the outlines of cell `low` and cell `high` beyond it
    along `axis` ("x" or "y") that keeps every rule of RING_RULES between their outermost shapes, and
    NW.b between NWells on one net or NW.b1 between NWells on two."""
    def inset(placed, layer, far):
        box = placed.outer[layer]
        if axis == "x":
            return placed.width - box.right if far else box.left
        return placed.height - box.top if far else box.bottom

    nets = [{block.net_of(p.instance.name, port) for port in p.wells} for p in (low, high)]
    one_net = len(nets[0]) == 1 and nets[0] == nets[1]
    well = ("NWell", "NWell", tech.NWELL_SPACE, "NW.b") if one_net else \
        ("NWell", "NWell", tech.NWELL_SPACE_APART, "NW.b1")
    found = (0, None)
    for first, second, space, rule in RING_RULES + (well,):
        for a, b in ((first, second), (second, first)):
            if a in low.outer and b in high.outer:
                found = max(found, (space - inset(low, a, True) - inset(high, b, False), rule),
                            key=lambda f: f[0])
    return tech.snap_up(found[0]), found[1]


def clearance(block, one, other):
    """(gap, space, rule) of two placed cells along the axis where they lie apart by most beyond their
    spacing; a negative gap means their outlines overlap."""
    axes = []
    for axis, start, size in (("x", "x", "width"), ("y", "y", "height")):
        low, high = sorted((one, other), key=lambda p: getattr(p, start))
        axes.append((getattr(high, start) - getattr(low, start) - getattr(low, size), low, high, axis))
    apart = [(gap, *ring_spacing(block, low, high, axis)) for gap, low, high, axis in axes if gap >= 0]
    if not apart:
        return max(gap for gap, *_ in axes), 0, None
    return max(apart, key=lambda a: a[0] - a[1])


def aligned(align, room):
    """Offset of a cell from its neighbour's bottom or left edge, where the neighbour's edge is `room`
    longer than the cell's."""
    return {"bottom": 0, "left": 0, "middle": room // 2 // tech.GRID * tech.GRID}.get(align, room)


def place_adjacent(block, cells):
    """Each cell beside (to the right of) or above its neighbour at the ring spacing, aligned with it as
    asked, then moved away from the neighbour by less than a pitch so that its tracks and pins meet the
    block grid. Every pair of cells is then held to its spacing."""
    done = []
    for name in block.order:
        placed = cells[name]
        side, neighbour, align = placed.instance.place
        if side == ORIGIN:
            x, y, shifts = 0, 0, range(-SHIFT, SHIFT, tech.GRID)
        else:
            other = cells[neighbour]
            if side == "beside":
                space = ring_spacing(block, other, placed, "x")[0]
                x, shifts = other.x + other.width + space, range(0, 2 * SHIFT, tech.GRID)
                y = other.y + aligned(align, other.height - placed.height)
            else:
                space = ring_spacing(block, other, placed, "y")[0]
                x, shifts = other.x + aligned(align, other.width - placed.width), range(-SHIFT, SHIFT, tech.GRID)
                y = other.y + other.height + space
        placed.x = x + pin_shift(placed, x, shifts)
        placed.y = on_track(placed, y)
        placed.shift = placed.x - x if side == "beside" else placed.y - y if side == "above" else 0
        for other in done:
            gap, space, rule = clearance(block, placed, other)
            if gap < 0:
                raise RequestError(f"instances.{name}.place", f"{name} overlaps {other.instance.name}")
            if gap < space:
                raise RequestError(f"instances.{name}.place",
                                   f"{name} comes within {views.um(gap)} um of {other.instance.name}, whose "
                                   f"rings need {views.um(space)} um ({rule})")
        done.append(placed)
    return cells


# ACCESS SHAPES

@dataclass
class Access:
    net: str
    layer: int               # index in the block stack
    boxes: list              # metal of the net that a node must overlap
    extra: list = None       # (layer, datatype, box) drawn for this access


def bar(x, y, horizontal, left=None, right=None):
    if horizontal:
        left = x - BAR // 2 if left is None else left
        right = x + BAR // 2 if right is None else right
        return db.Box(left, y - tech.MN_WIDTH // 2, right, y + tech.MN_WIDTH // 2)
    return db.Box(x - tech.MN_WIDTH // 2, y - BAR // 2, x + tech.MN_WIDTH // 2, y + BAR // 2)


def cut(x, y, size=tech.VIA_SIZE):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def clear(region, shape, space):
    return region.interacting(db.Region(shape.enlarged(space, space))).is_empty()


def grid_xs(left, right):
    """Grid columns from the middle of [left, right] outwards."""
    first, last = -(-left // PITCH), right // PITCH
    middle = (first + last) // 2
    return sorted(range(first, last + 1), key=lambda k: (abs(k - middle), k))


def ring_access(placed, net, boxes, metal):
    """A Via1, Metal2, Via2 and Metal3 stack on the middle of the ring's bottom and top sides, where the
    cell's own Metal2 and Metal3 leave room."""
    found = []
    sides = sorted((b for b in map(placed.box, boxes) if b.width() > b.height()), key=lambda b: b.bottom)
    for side in (sides[0], sides[-1]):
        y = side.center().y
        for k in grid_xs(side.left + 2 * BAR, side.right - 2 * BAR):
            x = k * PITCH
            m2, m3 = bar(x, y, False), bar(x, y, True)
            if clear(metal["Metal2"], m2, tech.MN_SPACE) and clear(metal["Metal3"], m3, tech.MN_SPACE):
                found.append(Access(net, 0, [m3], [(tech.VIA1, cut(x, y)), (tech.METAL2, m2),
                                                   (tech.VIA2, cut(x, y)), (tech.METAL3, m3)]))
                break
    if not found:
        raise RequestError("instances", f"{placed.instance.name}: no room for a stack on its {net} ring")
    return found


def metal2_access(placed, net, boxes, metal):
    """A Via2 on the cell's Metal2 under its pin and a Metal3 bar from it to the nearest grid node."""
    runs = []
    for pin in map(placed.box, boxes):
        under = metal["Metal2"].interacting(db.Region(pin)).decompose_trapezoids_to_region()
        runs += [t.bbox() for t in under.interacting(db.Region(pin)).each()
                 if t.bbox().left <= pin.left and t.bbox().right >= pin.right]
    for box in sorted(runs, key=lambda b: (b.left, b.bottom)):
        x = box.center().x
        reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
        for j in range(-(-(box.bottom + reach - TRACK_Y) // PITCH), (box.top - reach - TRACK_Y) // PITCH + 1):
            y = TRACK_Y + j * PITCH
            for k in sorted((x // PITCH, x // PITCH + 1), key=lambda k: (abs(k * PITCH - x), k)):
                node = k * PITCH
                m3 = bar(node, y, True, min(node - BAR // 2, x - reach), max(node + BAR // 2, x + reach))
                if clear(metal["Metal3"], m3, tech.MN_SPACE):
                    return [Access(net, 0, [m3], [(tech.VIA2, cut(x, y)), (tech.METAL3, m3)])]
    raise RequestError("instances", f"{placed.instance.name}: no room for a Via2 on its {net} pin")


def top_metal_access(placed, net, boxes, tm1, mim, side):
    """A TopMetal1 strap from the net's outermost plate on `side` ("left" or "right") out of the cell to
    a TopVia1 on a Metal5 landing, which the block router takes as the net's pin."""
    boxes = list(map(placed.box, boxes))
    half = tech.TM1_WIDTH // 2
    if side == "left":
        box = min(boxes, key=lambda b: (b.left, b.bottom))
        x = (placed.x - LANDING_REACH) // PITCH * PITCH
        end = x - tech.TOPVIA1_SIZE // 2 - tech.TOPVIA1_TM1_ENC
        reach = (end, min(box.right, box.left + tech.TM1_WIDTH))
    else:
        box = max(boxes, key=lambda b: (b.right, -b.bottom))
        x = -(-(placed.x + placed.width + LANDING_REACH) // PITCH) * PITCH
        end = x + tech.TOPVIA1_SIZE // 2 + tech.TOPVIA1_TM1_ENC
        reach = (max(box.left, box.right - tech.TM1_WIDTH), end)
    y = box.center().y // tech.GRID * tech.GRID
    track = TRACK_Y + (y - TRACK_Y + PITCH // 2) // PITCH * PITCH
    strap = db.Box(reach[0], y - half, reach[1], y + half)
    own = tm1.interacting(db.Region(box))
    if not clear(tm1 - own, strap, tech.TM1_SPACE) or not clear(mim.not_interacting(own), strap, tech.MIM_TO_TM1):
        raise RequestError("instances", f"{placed.instance.name}: no room for a TopMetal1 strap from its {net} plate")

    # the cut sits on the strap's axis, and the landing reaches from it to the nearest track
    landing = db.Box(x - LANDING // 2, min(y, track) - LANDING // 2, x + LANDING // 2, max(y, track) + LANDING // 2)
    return [Access(net, 2, [landing], [(tech.TOPMETAL1, strap), (tech.TOPVIA1, cut(x, y, tech.TOPVIA1_SIZE)),
                                       (tech.METAL5, landing)])]


def strap_side(block, cells, name, net):
    """The side of cell `name` nearer, summed over the net's other instances, to their cells' centres."""
    placed = cells[name]
    others = [cells[instance] for instance, _ in block.nets[net] if instance != name]
    left, right = placed.x, placed.x + placed.width
    cost = {side: sum(abs(edge - (other.x + other.width // 2)) for other in others)
            for side, edge in (("left", left), ("right", right))}
    return "left" if cost["left"] <= cost["right"] else "right"


def cell_metal(placed):
    top = placed.layout.cell(placed.instance.cell)
    metal = {}
    for name, layer in list(LEF_LAYER.items()) + [("MIM", tech.MIM)]:
        index = placed.layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        metal[name] = region.merged().moved(placed.x, placed.y)
    return metal


def accesses(block, cells):
    """Access shapes of every instance pin, and the fixed metal of every cell on the block's layers."""
    found = {}
    metals = {}
    for name, placed in cells.items():
        metal = cell_metal(placed)
        metals[name] = metal
        for port in placed.instance.ports:
            net = block.net_of(name, port)
            layer, boxes = placed.pins[port]
            if layer == "Metal3":
                shapes = [Access(net, 0, [placed.box(b) for b in boxes])]
            elif layer == "Metal2":
                shapes = metal2_access(placed, net, boxes, metal)
            elif layer == "Metal1":
                shapes = ring_access(placed, net, boxes, metal)
            elif layer == "TopMetal1":
                shapes = top_metal_access(placed, net, boxes, metal["TopMetal1"], metal["MIM"],
                                          strap_side(block, cells, name, net))
            else:
                raise RequestError("cells", f"{placed.instance.cell}: pin {port} is on {layer}")
            found[(name, port)] = shapes
    return found, metals


def check_reach(cells, found, metals):
    """Refuse an access shape that comes nearer than its layer's spacing to another cell's metal or
    access shapes on that layer, such as a TopMetal1 strap out of a capacitor cell to a landing where
    a neighbour sits, or the Metal2 of a ring stack that reaches beyond its ring."""
    names = {layer: name for name, layer in LEF_LAYER.items()}
    shapes = [(name, port, layer, shape) for (name, port), found_shapes in sorted(found.items())
              for access in found_shapes for layer, shape in access.extra or () if layer in names]
    fixed = {(name, layer): metals[name][names[layer]].dup() for name in cells for layer in names}
    for name, _, layer, shape in shapes:
        fixed[(name, layer)].insert(shape)
    for name, port, layer, shape in shapes:
        space = tech.TM1_SPACE if layer == tech.TOPMETAL1 else tech.MN_SPACE
        for other in sorted(cells):
            if other != name and not clear(fixed[(other, layer)], shape, space):
                key = "place" if cells[name].instance.place else "slot"
                raise RequestError(f"instances.{name}.{key}", f"the access to its pin {port} comes within "
                                                               f"{views.um(space)} um of {names[layer]} of {other}")


# ROUTING

def reserve(router, index, region, owner, spaced=True):
    """Give `owner` the nodes of layer `index` whose pad overlaps `region`, and, where `region` is metal
    of that layer, no net the nodes whose pad comes nearer than the spacing without overlapping it. A
    node claimed by two owners is for no net."""
    stack, g = router.stack, router.grid
    pad_x, pad_y = stack.pad[index]
    space = stack.space[index] if spaced else 0
    for polygon in region.merged().each():
        near, over = set(), set()
        for box in (t.bbox() for t in db.Region(polygon).decompose_trapezoids_to_region().each()):
            for target, reach in ((near, space), (over, 0)):
                i0 = max(0, (box.left - reach - pad_x // 2 - g.x0) // g.pitch_x + 1)
                i1 = min(g.columns - 1, -(-(box.right + reach + pad_x // 2 - g.x0) // g.pitch_x) - 1)
                j0 = max(0, (box.bottom - reach - pad_y // 2 - g.y0) // g.pitch_y + 1)
                j1 = min(g.rows - 1, -(-(box.top + reach + pad_y // 2 - g.y0) // g.pitch_y) - 1)
                target.update((index, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1))
        for node in sorted(near):
            mine = owner if node in over else "#"
            router.reserved[node] = mine if router.reserved.get(node) in (None, mine) else "#"


def shield(router, region, net):
    """Give `net` alone the nodes of every block layer whose pad comes within SHIELD_MARGIN of `region`,
    other than pins, which keep their owners; a node that two nets claim is for both."""
    g = router.grid
    for index in range(len(router.stack.layers)):
        pad_x, pad_y = router.stack.pad[index]
        for box in region.each():
            box = box.bbox()
            i0 = max(0, (box.left - SHIELD_MARGIN - pad_x // 2 - g.x0) // g.pitch_x + 1)
            i1 = min(g.columns - 1, -(-(box.right + SHIELD_MARGIN + pad_x // 2 - g.x0) // g.pitch_x) - 1)
            j0 = max(0, (box.bottom - SHIELD_MARGIN - pad_y // 2 - g.y0) // g.pitch_y + 1)
            j1 = min(g.rows - 1, -(-(box.top + SHIELD_MARGIN + pad_y // 2 - g.y0) // g.pitch_y) - 1)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    node = (index, i, j)
                    if router.reserved.get(node, "#") != "#":
                        continue
                    router.shield[node] = router.shield.get(node, frozenset()) | {net}


def order_of(block):
    """Twin pairs first, then the quiet nets, then the other nets; each by declared current, largest
    first, then by name."""
    twin = {a: b for pair in block.twins for a, b in (pair, pair[::-1])}
    order = []
    for net in sorted(block.nets, key=lambda n: (n not in twin, n not in block.quiet, -block.currents[n], n)):
        if net in order:
            continue
        order.append(net)
        if net in twin:
            order.append(twin[net])
    return order


class BlockRouter(grid_router.Router):
    """The grid router, where a twin or quiet net and any net but its twin keep QUIET_TRACKS free tracks
    between them on every layer, so no aggressor runs along a twin or a quiet net."""

    twin = {}                # net -> its twin
    quiet = frozenset()      # nets other than twins that keep the same distance

    def __init__(self, grid, stack):
        super().__init__(grid, stack)
        self.shield = {}     # node -> the quiet nets whose wiring in a cell lies under or beside it

    def free(self, node, net):
        if not super().free(node, net):
            return False
        record = self.nets.get(net)
        count = record.tracks[node[0]] if record is not None else 1
        if any(net not in self.shield.get(covered, (net,)) for covered in grid_router.footprint(node, count, self.stack)):
            return False
        layer, i, j = node
        kept = net in self.twin or net in self.quiet
        offsets = [k for k in range(-QUIET_TRACKS, QUIET_TRACKS + 1) if k]
        sides = [(layer, i, j + k) for k in offsets] if self.stack.horizontal[layer] else [
            (layer, i + k, j) for k in offsets]
        for side in sides:
            other = self.owner.get(side)
            if other is None or other == net or other.startswith("#"):
                continue
            if kept and (other != self.twin.get(net) or self.reserved.get(node) != net) \
                    or (other in self.twin or other in self.quiet) and not kept:
                return False

        # a twin or quiet net off its own pins keeps the same distance from the pins of other nets in the cells
        if kept and self.reserved.get(node) != net:
            for side in sides:
                pin = self.reserved.get(side)
                if pin is not None and pin != net and not pin.startswith("#"):
                    return False
        return True


def route_block_net(router, net):
    """Join the net's pin groups into one tree, nearest group first; a group's other nodes join the
    tree too, since its pin metal joins them."""
    groups = sorted((set(group) for group in net.pins), key=min)
    tree = groups.pop(0)
    while groups:
        groups.sort(key=lambda group: (min(grid_router.distance(a, b) for a in group for b in tree), min(group)))
        group = groups.pop(0)
        if tree & group:
            continue
        path = router.search(net, group, tree)
        if path is None:
            return False
        router.commit(net, path)
        tree |= set(path) | group
    try:
        router.pad_out(net)
    except grid_router.RoutingError:
        return False
    return True


def run_lengths(net):
    """Pitches of wire of a routed net on each layer, vias left out."""
    lengths = {}
    for edge in net.edges:
        a, b = sorted(edge)
        if a[0] == b[0]:
            lengths[a[0]] = lengths.get(a[0], 0) + 1
    return lengths


def stretch(router, net, layer, count):
    """Add `count` pitches of wire to `net` on `layer` as straight dead ends, each from the end of one of
    its runs on that layer or from a via off one of its nodes on the next layer. Returns the pitches that
    found no room."""
    steps = ((1, 0), (-1, 0)) if router.stack.horizontal[layer] else ((0, 1), (0, -1))
    while count > 0:
        best = None
        for start in sorted(net.nodes):
            if start[0] == layer:
                head, prefix = start, [start]
            elif abs(start[0] - layer) == 1:
                head = (layer, start[1], start[2])
                if head in net.nodes or not router.free(head, net.name) or grid_router.junction(start, head, net):
                    continue
                prefix = [start, head]
            else:
                continue
            for di, dj in steps:
                path = list(prefix)
                while len(path) - len(prefix) < count:
                    _, i, j = path[-1]
                    step = (layer, i + di, j + dj)
                    if step in net.nodes or not router.free(step, net.name):
                        break
                    path.append(step)
                gain = len(path) - len(prefix)
                key = (-gain, len(prefix), start, (di, dj))
                if gain and (best is None or key < best[0]):
                    best = (key, path)
        if best is None:
            return count
        router.commit(net, best[1])
        count += best[0][0]
    return 0


def balance(router, first, second):
    """Give the twin with less wire on a layer dead ends there until both have as much, so that
    the two see the same wiring capacitance although their pins are not mirror images."""
    for layer in range(len(router.stack.layers)):
        lengths = [run_lengths(router.nets[net]).get(layer, 0) for net in (first, second)]
        if lengths[0] != lengths[1]:
            shorter = (first, second)[lengths[1] < lengths[0]]
            stretch(router, router.nets[shorter], layer, abs(lengths[0] - lengths[1]))


def route_block(block, cells):
    found, metals = accesses(block, cells)
    check_reach(cells, found, metals)
    box = db.Box()
    for placed in cells.values():
        box += db.Box(placed.x, placed.y, placed.x + placed.width, placed.y + placed.height)
    for shapes in found.values():
        for access in shapes:
            for b in access.boxes:
                box += b
    x0 = (box.left - MARGIN) // PITCH * PITCH
    y0 = TRACK_Y + (box.bottom - MARGIN - TRACK_Y) // PITCH * PITCH
    grid = grid_router.Grid(x0, y0, PITCH, PITCH, (box.right + MARGIN - x0) // PITCH + 1,
                            (box.top + MARGIN - y0) // PITCH + 1)
    stack = grid_router.BLOCK_STACK
    router = BlockRouter(grid, stack)
    router.twin = {a: b for pair in block.twins for a, b in (pair, pair[::-1])}
    router.quiet = frozenset(block.quiet)

    # FIXED METAL: a cell's metal on the block layers, its pins and our own stacks and landings
    for name in sorted(cells):
        placed = cells[name]
        for index, layer in enumerate(stack.layers):
            region = metals[name][layer]
            for port in placed.instance.ports:
                for access in found[(name, port)]:
                    if access.layer == index:
                        pin = db.Region()
                        for b in access.boxes:
                            pin.insert(b)
                        own = region.interacting(pin)
                        region = region - own
                        reserve(router, index, own + pin, access.net)
            reserve(router, index, region, "#")

        # a wire under, between or beside capacitors' Metal5 bottom plates would couple to the plates'
        # nets, so only the net of the Metal3 pins under a plate may pass there
        for plate in metals[name]["Metal5"].interacting(metals[name]["MIM"]).each():
            under = db.Region(plate)
            nets = {access.net for port in placed.instance.ports for access in found[(name, port)]
                    if access.layer == 0 and any(not under.interacting(db.Region(b)).is_empty() for b in access.boxes)}
            owner = nets.pop() if len(nets) == 1 else "#"
            for index in range(len(stack.layers)):
                reserve(router, index, under.sized(PLATE_MARGIN), owner, spaced=False)
    for key in sorted(found):
        for access in found[key]:
            for layer, shape in access.extra or ():
                if layer in (tech.METAL3, tech.METAL5) and shape not in access.boxes:
                    reserve(router, stack.layers.index("Metal3" if layer == tech.METAL3 else "Metal5"),
                            db.Region(shape), access.net)

    # a wire over or beside a quiet net's wiring in a cell would couple to it as much as a neighbour
    # on the block's own tracks, so every block layer there is for that net alone
    for name in sorted(cells):
        placed = cells[name]
        for port in placed.instance.ports:
            net = block.net_of(name, port)
            if net not in router.quiet or port not in placed.wiring:
                continue
            shield(router, placed.wiring[port].moved(placed.x, placed.y), net)

    # a block wire under a TopMetal1 strap would couple to a capacitor's top plate
    for key in sorted(found):
        for access in found[key]:
            for layer, shape in access.extra or ():
                if layer == tech.TOPMETAL1:
                    shield(router, db.Region(shape), access.net)

    # NETS
    for net in order_of(block):
        groups = []
        for instance, port in block.nets[net]:
            nodes = set()
            for access in found[(instance, port)]:
                for b in access.boxes:
                    for i in range(max(0, -(-(b.left - x0) // PITCH)), min(grid.columns, (b.right - x0) // PITCH + 1)):
                        for j in range(max(0, -(-(b.bottom - y0) // PITCH)), min(grid.rows, (b.top - y0) // PITCH + 1)):
                            if router.reserved.get((access.layer, i, j)) == net:
                                nodes.add((access.layer, i, j))
            if not nodes:
                raise RequestError(f"nets.{net}", f"{instance}.{port} offers no free grid node")
            groups.append(sorted(nodes))
        record = grid_router.Net(net, block.currents[net], groups)
        record.tracks = grid_router.tracks_for(record.current, grid, stack)
        record.junction = grid_router.junction_size(record.current, grid, stack)
        router.add_net(record)
    items = []
    for net in order_of(block):
        if not any(net in item for item in items):
            items.append((net, router.twin[net]) if net in router.twin else (net,))

    def route_item(router, item):
        if not all(route_block_net(router, router.nets[net]) for net in item):
            return False
        if len(item) == 2:
            balance(router, *item)
        return True

    grid_router.route_all(router, items, route_item)
    return router, found


# VIEWS

def label_node(router, net):
    """The middle node of the net's metal, lowest layer first, where its label goes."""
    nodes = sorted(router.nets[net].nodes)
    return nodes[len(nodes) // 2]


def block_lef(name, top, layout, pins, source):
    box = top.bbox()
    lines = [f"# generated by genmatch from {source}; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {views.um(box.width())} BY {views.um(box.height())} ;", "  SYMMETRY X Y ;"]
    for net, (layer_name, pin) in pins.items():
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer_name} ;",
                  f"        RECT {views.um(pin.left)} {views.um(pin.bottom)} {views.um(pin.right)} {views.um(pin.top)} ;",
                  "    END", f"  END {net}"]
    lines.append("  OBS")
    for layer_name, layer in LEF_LAYER.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index))
        for net, (pin_layer, pin) in pins.items():
            if pin_layer == layer_name:
                metal -= db.Region(pin)
        boxes = views.rectangles(metal)
        if boxes:
            lines.append(f"    LAYER {layer_name} ;")
            lines += [f"      RECT {views.um(b.left)} {views.um(b.bottom)} {views.um(b.right)} {views.um(b.top)} ;"
                      for b in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def build_layout(block, built):
    """The block's layout: its cells placed in their slots and its nets routed on Metal3 to Metal5."""
    cells = place_cells(block, built)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(block.name)
    for name in sorted(cells):
        placed = cells[name]
        cell = layout.create_cell(placed.instance.cell) if layout.cell(placed.instance.cell) is None \
            else layout.cell(placed.instance.cell)
        if cell.is_empty():
            cell.copy_tree(placed.layout.cell(placed.instance.cell))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(placed.x, placed.y)))
    names = [cell.name for cell in layout.each_cell()]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise RequestError("cells", f"two cells hold a subcell named {twice[0]}")
    router, found = route_block(block, cells)
    for key in sorted(found):
        for access in found[key]:
            for layer, shape in access.extra or ():
                top.shapes(layout.layer(*layer)).insert(shape)
    for net in order_of(block):
        grid_router.draw(layout, top, router, router.nets[net])

    # PORTS AND PROBED NETS
    stack = router.stack
    pins = {}
    for net in list(block.ports) + list(block.labels):
        node = label_node(router, net)
        layer_name = stack.layers[node[0]]
        pad = stack.pad[node[0]]
        box = grid_router.node_box(router.grid, node, 1, pad[0] if stack.horizontal[node[0]] else pad[1], stack)
        pin, text = tech.PIN_LAYERS[stack.drawing[layer_name]]
        top.shapes(layout.layer(*pin)).insert(box)
        top.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
        pins[net] = (layer_name, box)

    corner = top.bbox()
    shift = db.Trans(-corner.left, -corner.bottom)
    top.transform(shift)
    pins = {net: (layer, box.transformed(shift)) for net, (layer, box) in pins.items()}
    return layout, top, pins, router


def write_layout(block, built, out, source):
    """Write OUT/NAME.gds and OUT/NAME.lef, all or nothing."""
    from genmatch.build import write_gds

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layout, top, pins, _ = build_layout(block, built)
    gds = tempfile.NamedTemporaryFile(dir=out, delete=False, suffix=".gds")
    gds.close()
    lef = Path(gds.name).with_suffix(".lef")
    try:
        write_gds(layout, gds.name)
        lef.write_text(block_lef(block.name, top, layout, pins, source))
        shutil.move(gds.name, out / f"{block.name}.gds")
        shutil.move(lef, out / f"{block.name}.lef")
    except BaseException:
        Path(gds.name).unlink(missing_ok=True)
        lef.unlink(missing_ok=True)
        raise
    return out / f"{block.name}.gds"
