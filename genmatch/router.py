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

    def index(self, x, y):
        i, rx = divmod(x - self.x0, self.pitch_x)
        j, ry = divmod(y - self.y0, self.pitch_y)
        if rx or ry:
            raise RoutingError(f"point {x} {y} is off the routing grid")
        return i, j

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


class Router:
    """A* maze router on Metal1 to Metal3; nets are routed in a fixed order, without chance."""

    def __init__(self, grid):
        self.grid = grid
        self.owner = {}           # node -> net name, or "#" for a blockage
        self.keepout = {}         # node -> net name that alone may use it
        self.nets = {}

    # BLOCKAGES
    def block_region(self, layer, region, owner="#"):
        """Give `owner` every node whose pad on `layer` would come too close to `region`.

        A node near the metal of two different owners is blocked for all.
        """
        index = LAYERS.index(layer)
        pad_x, pad_y = PAD[index]
        reach = region.sized(SPACE[index])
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
                    self.owner[node] = owner if self.owner.get(node) in (None, owner) else "#"

    def claim(self, node, net):
        if self.owner.get(node) not in (None, net):
            raise RoutingError(f"{net}: its pin at {self.grid.point(*node[1:])} is blocked")
        self.owner[node] = net

    # SEARCH
    def free(self, node, net):
        layer, i, j = node
        if not self.grid.inside(i, j):
            return False
        if self.owner.get(node, net) != net:
            return False
        return self.keepout.get(node, net) == net

    def neighbours(self, node):
        layer, i, j = node
        if HORIZONTAL[layer]:
            yield (layer, i - 1, j), 1
            yield (layer, i + 1, j), 1
        else:
            yield (layer, i, j - 1), 1
            yield (layer, i, j + 1), 1
        if layer > 0:
            yield (layer - 1, i, j), VIA_COST
        if layer < len(LAYERS) - 1:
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
        for order, node in enumerate(sorted(sources)):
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
        for node in path:
            net.nodes.add(node)
            self.owner[node] = net.name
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
            if id(run) in seen or len(run) >= MIN_RUN[node[0]]:
                continue
            seen.add(id(run))
            layer = node[0]
            grown = False
            for end in sorted(run):
                for step in ((1, 0), (-1, 0)) if HORIZONTAL[layer] else ((0, 1), (0, -1)):
                    nxt = (layer, end[1] + step[0], end[2] + step[1])
                    if nxt not in net.nodes and self.free(nxt, net.name):
                        net.nodes.add(nxt)
                        net.edges.add(frozenset((end, nxt)))
                        self.owner[nxt] = net.name
                        grown = True
                        break
                if grown:
                    break
            if not grown:
                p = self.grid.point(*node[1:])
                raise RoutingError(f"{net.name}: a {LAYERS[layer]} run at {p.x} {p.y} is too short "
                                   "and has no free node to grow onto")

    def fence(self, net):
        """Line ends on a horizontal track keep the next node free of other nets."""
        g = self.grid
        for layer, i, j in net.nodes:
            pad_x = PAD[layer][0]
            if not HORIZONTAL[layer] or g.pitch_x - pad_x >= SPACE[layer]:
                continue
            for k in (i - 1, i + 1):
                self.keepout.setdefault((layer, k, j), net.name)

    def unroute(self, net):
        for node in net.nodes:
            if self.owner.get(node) == net.name:
                del self.owner[node]
        for node in [n for n, owner in self.keepout.items() if owner == net.name]:
            del self.keepout[node]
        net.nodes = set()
        net.edges = set()
        self.add_net(net)

    def route_net(self, net):
        """Join the net's pin groups into one tree, nearest group first."""
        groups = sorted(net.pins, key=lambda group: min(group))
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

def draw(layout, cell, router, net):
    """Tracks, pads and via cuts of one routed net."""
    g = router.grid
    shapes = {index: db.Region() for index in range(len(LAYERS))}
    for edge in net.edges:
        a, b = sorted(edge)
        if a[0] != b[0]:
            continue
        layer = a[0]
        pa, pb = g.point(*a[1:]), g.point(*b[1:])
        half = TRACK_WIDTH[layer] // 2
        shapes[layer].insert(db.Box(min(pa.x, pb.x) - half, min(pa.y, pb.y) - half,
                                    max(pa.x, pb.x) + half, max(pa.y, pb.y) + half))
    degree = {}
    for edge in net.edges:
        for node in edge:
            degree[node] = degree.get(node, 0) + 1
    cuts = []
    for edge in net.edges:
        a, b = sorted(edge)
        if a[0] == b[0]:
            continue
        cuts.append((CUTS[(a[0], b[0])], a))
    for node in net.nodes:
        layer = node[0]
        p = g.point(*node[1:])
        pad_x, pad_y = PAD[layer]
        shapes[layer].insert(db.Box(p.x - pad_x // 2, p.y - pad_y // 2, p.x + pad_x // 2, p.y + pad_y // 2))

    # one free node between two runs of the net on a track would leave a notch, so it is filled
    for layer, i, j in net.nodes:
        if not HORIZONTAL[layer] or g.pitch_x - PAD[layer][0] >= SPACE[layer]:
            continue
        if (layer, i + 2, j) in net.nodes and (layer, i + 1, j) not in net.nodes:
            a, b = g.point(i, j), g.point(i + 2, j)
            half = PAD[layer][1] // 2
            shapes[layer].insert(db.Box(a.x, a.y - half, b.x, b.y + half))
    for index, region in shapes.items():
        cell.shapes(layout.layer(*DRAWING[LAYERS[index]])).insert(region.merged())
    half = tech.VIA_SIZE // 2
    for name, node in cuts:
        p = g.point(*node[1:])
        cell.shapes(layout.layer(*CUT_DRAWING[name])).insert(db.Box(p.x - half, p.y - half, p.x + half, p.y + half))
    return shapes
