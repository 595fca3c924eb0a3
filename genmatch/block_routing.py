from dataclasses import dataclass

import klayout.db as db

from genmatch import router as grid_router
from genmatch import tech, views
from genmatch.block_placement import GAP, LEF_LAYER, PITCH, TRACK_Y
from genmatch.block_request import QUIET_TRACKS
from genmatch.fields import RequestError

MARGIN = 6000            # routing grid beyond the cells
LANDING = 800            # Metal5 landing under a TopVia1
LANDING_REACH = GAP // 2  # from the left edge of a cell to the centre of its landings, in the gap
SHIELD_MARGIN = 500      # around a quiet net's wiring inside a cell, kept from other nets' block wires
PLATE_MARGIN = 1000      # beside a bottom plate where only its net may pass
BAR = 790                # our own Metal2 and Metal3 bars: next pads overlap them, M2.d and M3.d hold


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
