import heapq
from dataclasses import dataclass, field

import klayout.db as db

from genmatch import tech

LAYERS = ("Metal1", "Metal2", "Metal3")     # horizontal, vertical, horizontal
DRAWING = {"Metal1": tech.METAL1, "Metal2": tech.METAL2, "Metal3": tech.METAL3}
HORIZONTAL = (True, False, True)
CUTS = {(0, 1): "Via1", (1, 2): "Via2"}
CUT_DRAWING = {"Via1": tech.VIA1, "Via2": tech.VIA2}
TRACK_WIDTH = (210, 200, 200)               # as wide across as a pad, so pads make no jogs
PAD = ((290, 210), (200, 290), (290, 200))  # (x, y) of a line end or via pad: V.c1 endcaps along the track
SPACE = (tech.M1_SPACE, tech.MN_SPACE, tech.MN_SPACE)
VIA_COST = 4
MAX_RIPUPS = 3                              # rip-up and re-route rounds per net
MIN_RUN = (2, 2, 2)                         # nodes a run needs for M1.d and Mn.d with these pads


@dataclass(frozen=True)
class Stack:
    """The layers a router works on, lowest first, and what it draws on them."""
    layers: tuple               # layer names
    drawing: dict               # layer or cut name -> (layer, datatype)
    horizontal: tuple
    cuts: dict                  # (lower, upper) -> cut name
    track_width: tuple
    pad: tuple                  # (x, y) of a line end or via pad
    space: tuple
    enclosure: tuple            # cut enclosure across a horizontal track of the layer
    min_run: tuple


CELL_STACK = Stack(LAYERS, {**DRAWING, **CUT_DRAWING}, HORIZONTAL, CUTS, TRACK_WIDTH, PAD, SPACE,
                   (tech.VIA_M1_ENC, tech.VIA_MN_ENC, tech.VIA_MN_ENC), MIN_RUN)

# Metal4 and Metal5, Via3 and Via4 have the rules of Metal3 and Via2 (M4, M5, V3, V4)
BLOCK_STACK = Stack(("Metal3", "Metal4", "Metal5"),
                    {"Metal3": tech.METAL3, "Metal4": tech.METAL4, "Metal5": tech.METAL5,
                     "Via3": tech.VIA3, "Via4": tech.VIA4},
                    (True, False, True), {(0, 1): "Via3", (1, 2): "Via4"}, (200, 200, 200),
                    ((290, 200), (200, 290), (290, 200)), (tech.MN_SPACE,) * 3, (tech.VIA_MN_ENC,) * 3, (2, 2, 2))


class RoutingError(ValueError):
    pass


@dataclass
class Grid:
    x0: int
    y0: int
    pitch_x: int
    pitch_y: int
    columns: int
    rows: int

    def point(self, i, j):
        return db.Point(self.x0 + i * self.pitch_x, self.y0 + j * self.pitch_y)

    def inside(self, i, j):
        return 0 <= i < self.columns and 0 <= j < self.rows


@dataclass
class Net:
    name: str
    current: float
    pins: list                    # groups of access nodes; a group is reached at any of its nodes
    targets: set = field(default_factory=set)      # nodes already of the net, such as the ring
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)        # frozenset pairs of nodes
    tracks: tuple = (1, 1, 1)                      # tracks side by side on each layer, for its current
    port: tuple = None                             # node at the middle of the run that gets the label
    junction: int = 1                              # tracks each way a via block needs for its cuts


def tracks_for(current, grid, stack=CELL_STACK):
    """The smallest whole number of tracks on each layer that carries `current`
    (SG13G2 Process Specification, section 2.15)."""
    result = []
    for index, layer in enumerate(stack.layers):
        across = grid.pitch_y if stack.horizontal[index] else grid.pitch_x
        need = tech.wire_width(layer, current)
        count = 1
        while stack.track_width[index] + (count - 1) * across < need:
            count += 1
        result.append(count)
    return tuple(result)


def junction_size(current, grid, stack=CELL_STACK):
    """Tracks each way that a via block needs to hold the cuts of `current`; 1 for a single cut."""
    need = max(tech.cut_count(name, current) for name in stack.cuts.values())
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    count = 1
    while need > 1:
        count += 1
        sides = [(count - 1) * across + max(stack.pad[0]) - 2 * stack.enclosure[0] for across in (grid.pitch_x, grid.pitch_y)]
        if ((sides[0] - tech.VIA_SIZE) // pitch + 1) * ((sides[1] - tech.VIA_SIZE) // pitch + 1) >= need:
            break
    return count


def fence_of(net):
    """The owner of the empty tracks kept beside a comb of `net`, which no net may use."""
    return f"#{net}"


def junction(a, b, net):
    """The nodes a via between wide wires covers on both layers, as many tracks each way as the
    wider of the two or as its cuts need, so the block is as wide as either wire. None for a
    single cut between one-track wires."""
    across_x = across_y = max(net.tracks[a[0]], net.tracks[b[0]], net.junction)
    if across_x == 1:
        return None
    _, i, j = a
    return [(layer, i + di, j + dj) for layer in (a[0], b[0]) for di in range(across_x) for dj in range(across_y)]


def footprint(node, count, stack=CELL_STACK):
    """The nodes a wire of `count` tracks covers at `node`, side by side above or right of it."""
    layer, i, j = node
    if stack.horizontal[layer]:
        return [(layer, i, j + k) for k in range(count)]
    return [(layer, i + k, j) for k in range(count)]


class Router:
    """A* maze router on a stack of three layers, Metal1 to Metal3 unless told; nets are routed in a
    fixed order, without chance."""

    def __init__(self, grid, stack=CELL_STACK):
        self.grid = grid
        self.stack = stack
        self.reserved = {}        # node -> net name, or "#": fixed metal and pins, never ripped up
        self.owner = {}           # node -> net name of a routed wire
        self.keepout = {}         # node -> net name that alone may use it
        self.nets = {}

    # BLOCKAGES
    def block_region(self, layer, region, owner="#"):
        """Give `owner` every node whose pad on `layer` would come too close to `region`.

        A node near the metal of two different owners is blocked for all.
        """
        index = self.stack.layers.index(layer)
        pad_x, pad_y = self.stack.pad[index]
        reach = region.sized(self.stack.space[index])
        g = self.grid
        for polygon in reach.merged().each():
            box = polygon.bbox()
            i0 = max(0, -(-(box.left - pad_x // 2 - g.x0) // g.pitch_x))
            i1 = min(g.columns - 1, (box.right + pad_x // 2 - g.x0) // g.pitch_x)
            j0 = max(0, -(-(box.bottom - pad_y // 2 - g.y0) // g.pitch_y))
            j1 = min(g.rows - 1, (box.top + pad_y // 2 - g.y0) // g.pitch_y)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    p = g.point(i, j)
                    pad = db.Box(p.x - pad_x // 2, p.y - pad_y // 2, p.x + pad_x // 2, p.y + pad_y // 2)
                    if reach.interacting(db.Region(pad)).is_empty() and not polygon.inside(p):
                        continue
                    node = (index, i, j)
                    self.reserved[node] = owner if self.reserved.get(node) in (None, owner) else "#"

    def claim(self, node, net):
        if self.reserved.get(node) not in (None, net):
            raise RoutingError(f"{net}: its pin at {self.grid.point(*node[1:])} is blocked")
        self.reserved[node] = net

    # SEARCH
    def free(self, node, net):
        record = self.nets.get(net)
        count = record.tracks[node[0]] if record is not None else 1
        for layer, i, j in footprint(node, count, self.stack):
            if not self.grid.inside(i, j):
                return False
            covered = (layer, i, j)
            if self.reserved.get(covered, net) != net or self.owner.get(covered, net) != net:
                return False
            if self.keepout.get(covered, net) != net:
                return False
        return True

    def neighbours(self, node):
        layer, i, j = node
        if self.stack.horizontal[layer]:
            yield (layer, i - 1, j), 1
            yield (layer, i + 1, j), 1
        else:
            yield (layer, i, j - 1), 1
            yield (layer, i, j + 1), 1
        if layer > 0:
            yield (layer - 1, i, j), VIA_COST
        if layer < len(self.stack.layers) - 1:
            yield (layer + 1, i, j), VIA_COST

    def search(self, net, sources, targets, avoid=None):
        """Cheapest path from any source node to any target node, or None.

        `avoid`, when given, names nodes the path may not use.
        """
        box = [min(t[1] for t in targets), max(t[1] for t in targets),
               min(t[2] for t in targets), max(t[2] for t in targets)]

        def estimate(node):
            _, i, j = node
            dx = max(box[0] - i, 0, i - box[1])
            dy = max(box[2] - j, 0, j - box[3])
            return dx + dy

        heap = []
        best = {}
        came = {}
        for node in sorted(sources):
            if self.free(node, net.name):
                best[node] = 0
                heapq.heappush(heap, (estimate(node), 0, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, cost):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, weight in self.neighbours(node):
                if not self.free(step, net.name) or (avoid is not None and avoid(step)):
                    continue
                if step[0] != node[0]:
                    covered = junction(node, step, net)
                    if covered and not all(self.free(c, net.name) for c in covered):
                        continue
                total = cost + weight
                if total < best.get(step, total + 1):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(heap, (total + estimate(step), total, step))
        return None

    # NETS
    def add_net(self, net):
        for group in net.pins:
            for node in group:
                self.claim(node, net.name)
        for node in net.targets:
            self.claim(node, net.name)
        if len(net.pins) == 1 and not net.targets:
            net.nodes = {min(net.pins[0])}
        self.nets[net.name] = net

    def commit(self, net, path):
        for a, b in zip(path, path[1:]):
            net.edges.add(frozenset((a, b)))
            if a[0] != b[0]:
                covered = junction(a, b, net) or ()
                for node in covered:
                    self.owner[node] = net.name
                # a via block reaches past its nodes by a pad's length, too near the next tracks
                for layer, i, j in covered:
                    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                        self.keepout.setdefault((layer, i + di, j + dj), net.name)
        for node in path:
            net.nodes.add(node)
            for covered in footprint(node, net.tracks[node[0]], self.stack):
                self.owner[covered] = net.name
        self.fence(net)

    def pad_out(self, net):
        """Lengthen every run shorter than MIN_RUN along its track, onto free nodes."""
        runs = {}
        for node in net.nodes:
            runs.setdefault(node, {node})
        for edge in net.edges:
            a, b = sorted(edge)
            if a[0] == b[0]:
                merged = runs[a] | runs[b]
                for node in merged:
                    runs[node] = merged
        seen = set()
        for node in sorted(net.nodes):
            run = runs[node]
            if id(run) in seen or len(run) >= self.stack.min_run[node[0]]:
                continue
            seen.add(id(run))
            layer = node[0]
            grown = False
            for end in sorted(run):
                for step in ((1, 0), (-1, 0)) if self.stack.horizontal[layer] else ((0, 1), (0, -1)):
                    nxt = (layer, end[1] + step[0], end[2] + step[1])
                    if nxt not in net.nodes and self.free(nxt, net.name):
                        net.nodes.add(nxt)
                        net.edges.add(frozenset((end, nxt)))
                        for covered in footprint(nxt, net.tracks[layer], self.stack):
                            self.owner[covered] = net.name
                        grown = True
                        break
                if grown:
                    break
            # a run that ends on the net's own fixed metal, such as a drop onto the ring between
            # two other drops, is as long as that metal
            if not grown and not run & net.targets:
                p = self.grid.point(*node[1:])
                raise RoutingError(f"{net.name}: a {self.stack.layers[layer]} run at {p.x} {p.y} is too short "
                                   "and has no free node to grow onto")

    def fence(self, net):
        """Line ends on a horizontal track keep the next node free of other nets."""
        g = self.grid
        stack = self.stack
        for node in net.nodes:
            for layer, i, j in footprint(node, net.tracks[node[0]], stack):
                pad_x = stack.pad[layer][0]
                if not stack.horizontal[layer] or g.pitch_x - pad_x >= stack.space[layer]:
                    continue
                for k in (i - 1, i + 1):
                    self.keepout.setdefault((layer, k, j), net.name)

    def unroute(self, net):
        for node in [n for n, owner in self.owner.items() if owner in (net.name, fence_of(net.name))]:
            del self.owner[node]
        for node in [n for n, owner in self.keepout.items() if owner == net.name]:
            del self.keepout[node]
        net.nodes = set()
        net.edges = set()
        net.port = None
        self.add_net(net)

    def route_net(self, net, groups=None):
        """Join the net's pin groups, or the `groups` given, into one tree, nearest group first."""
        groups = sorted(net.pins if groups is None else groups, key=lambda group: min(group))
        if net.targets:
            tree = set(net.targets)
        else:
            tree = set(groups.pop(0))
            net.nodes |= tree
        while groups:
            groups.sort(key=lambda group: min(distance(a, b) for a in group for b in tree))
            group = groups.pop(0)
            if tree & set(group):
                continue
            path = self.search(net, set(group), tree)
            if path is None:
                return False
            self.commit(net, path)
            tree |= set(path)
        self.pad_out(net)
        self.fence(net)
        return True


def distance(a, b):
    return abs(a[1] - b[1]) + abs(a[2] - b[2]) + VIA_COST * abs(a[0] - b[0])


def route_all(router, items, route_item):
    """Route items (a net, or a twin pair as one) in order with `route_item(router, item)`, which
    returns False when it cannot. A failed item moves to the front and every item is routed
    again, a bounded number of times."""
    order = list(items)
    tries = {item: 0 for item in order}
    while True:
        failed = None
        for item in order:
            if not route_item(router, item):
                failed = item
                break
        if failed is None:
            return
        tries[failed] += 1
        if tries[failed] > MAX_RIPUPS:
            raise RoutingError(f"currents.{failed[0]}: net {' and '.join(failed)} cannot be routed")
        for item in order:
            for name in item:
                router.unroute(router.nets[name])
        order.remove(failed)
        order.insert(0, failed)


# DRAWING

def node_box(grid, node, count, along, stack=CELL_STACK):
    """A box over `count` tracks at `node`, reaching `along` / 2 either way along the track."""
    layer = node[0]
    first = grid.point(*node[1:])
    last = grid.point(*footprint(node, count, stack)[-1][1:])
    across = stack.track_width[layer] // 2
    if stack.horizontal[layer]:
        return db.Box(first.x - along // 2, first.y - across, first.x + along // 2, last.y + across)
    return db.Box(first.x - across, first.y - along // 2, last.x + across, first.y + along // 2)


def block_box(grid, covered, stack=CELL_STACK):
    box = db.Box()
    for node in covered:
        pad = stack.pad[node[0]]
        box += node_box(grid, node, 1, pad[0] if stack.horizontal[node[0]] else pad[1], stack)
    return box


def draw(layout, cell, router, net):
    """Tracks, pads and via cuts of one routed net."""
    g = router.grid
    stack = router.stack
    pad = stack.pad
    shapes = {index: db.Region() for index in range(len(stack.layers))}
    cuts = []
    for edge in net.edges:
        a, b = sorted(edge)
        if a[0] != b[0]:
            cuts.append((stack.cuts[(a[0], b[0])], a, b))
            continue
        layer = a[0]
        count = net.tracks[layer]
        shapes[layer].insert(node_box(g, a, count, 0, stack) + node_box(g, b, count, 0, stack))
    for node in net.nodes:
        layer = node[0]
        along = pad[layer][0] if stack.horizontal[layer] else pad[layer][1]
        shapes[layer].insert(node_box(g, node, net.tracks[layer], along, stack))

    # one free node between two runs of the net on a track would leave a notch, so it is filled
    for layer, i, j in net.nodes:
        if not stack.horizontal[layer] or g.pitch_x - pad[layer][0] >= stack.space[layer]:
            continue
        if (layer, i + 2, j) in net.nodes and (layer, i + 1, j) not in net.nodes:
            shapes[layer].insert(node_box(g, (layer, i, j), net.tracks[layer], 0, stack)
                                 + node_box(g, (layer, i + 2, j), net.tracks[layer], 0, stack))
    overlaps = []
    for name, lower, upper in cuts:
        overlap = (node_box(g, lower, net.tracks[lower[0]], pad[lower[0]][0], stack)
                   & node_box(g, upper, net.tracks[upper[0]], pad[upper[0]][1], stack))
        covered = junction(lower, upper, net)
        if covered:
            # wide wires meet in a block of both widths, drawn on both layers
            overlap = block_box(g, covered, stack)
            for layer in (lower[0], upper[0]):
                shapes[layer].insert(overlap)
        overlaps.append(overlap)

    # gaps under the spacing between a net's own shapes, such as two via blocks side by side, are filled
    for index, region in shapes.items():
        reach = (stack.space[index] + 1) // 2
        cell.shapes(layout.layer(*stack.drawing[stack.layers[index]])).insert(
            region.merged().sized(reach).sized(-reach))

    # CUTS
    for (name, lower, upper), overlap in zip(cuts, overlaps):
        horizontal = lower[0] if stack.horizontal[lower[0]] else upper[0]
        for cut in cut_array(overlap, tech.cut_count(name, net.current), net.name, name,
                             tech.VIA_MN_ENC, stack.enclosure[horizontal]):
            cell.shapes(layout.layer(*stack.drawing[name])).insert(cut)
    return shapes


def cut_array(overlap, needed, net, name, enclosure_x, enclosure_y):
    """`needed` cuts centred in the overlap of two pads, kept the enclosures inside its edges.

    Metal2 runs up and down, so it sets the enclosure across x; Metal1 or Metal3 sets it across y.
    """
    inner = overlap.enlarged(-enclosure_x, -enclosure_y)
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    cols = max(0, (inner.width() - tech.VIA_SIZE) // pitch + 1)
    rows = max(0, (inner.height() - tech.VIA_SIZE) // pitch + 1)
    if cols * rows < needed:
        raise RoutingError(f"currents.{net}: {needed} {name} cuts do not fit where its wires meet")
    places = [(r, c) for r in range(rows) for c in range(cols)][:needed]
    used_cols = max(c for _, c in places) + 1
    used_rows = max(r for r, _ in places) + 1
    x0 = inner.center().x - ((used_cols - 1) * pitch + tech.VIA_SIZE) // 2
    y0 = inner.center().y - ((used_rows - 1) * pitch + tech.VIA_SIZE) // 2
    x0 -= x0 % tech.GRID
    y0 -= y0 % tech.GRID
    return [db.Box(x0 + c * pitch, y0 + r * pitch, x0 + c * pitch + tech.VIA_SIZE, y0 + r * pitch + tech.VIA_SIZE)
            for r, c in places]
