import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from genmatch import router as grid_router
from genmatch import tech, views
from genmatch.block_request import ORIGIN, Instance
from genmatch.fields import RequestError

PITCH = 500              # block routing pitch both ways, the cells' Metal3 track pitch
TRACK_Y = 280            # y of every Metal3 track modulo PITCH in the block
GAP = 3000               # between neighbouring cells and rows: rings, wells and Metal3 channels
SHIFT = 250              # a cell moves at most this far from its place in a centred row, for pin access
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


# BUILT CELLS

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


# SLOTS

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
