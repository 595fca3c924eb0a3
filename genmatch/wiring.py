import math
from dataclasses import dataclass, field

import klayout.db as db

from genmatch import router as grid_router
from genmatch import tech
from genmatch.placement import DUMMY, twin_partners
from genmatch.request import MOS, RequestError, strip_current

ACCESS_GAP = 400          # device body to the nearest access track
STUB_WIDTH = 260          # Metal1 access stub under a Via1
MIN_PITCH = 440           # Metal2 tracks: Mn.a plus V.b between pads
PITCH_Y = 500             # Metal1 and Metal3 tracks
SPARE_TRACKS = 3          # free tracks beyond the twin combs on each side of a row


class WiringError(ValueError):
    pass


@dataclass
class Access:
    net: str
    node: tuple               # (layer index, i, j) on the routing grid
    row: int
    col: int
    side: str                 # "top" or "bottom" of the unit


@dataclass
class Routed:
    router: grid_router.Router
    access: list
    twins: dict               # (net, net) -> [(row, unit column, partner column)]
    stubs: dict = field(default_factory=dict)      # net -> (layer name, box) of its stubs

    def length_and_vias(self, net):
        """Track length in database units and the number of via junctions of a routed net."""
        g = self.router.grid
        length = vias = 0
        for edge in self.router.nets[net].edges:
            a, b = sorted(edge)
            if a[0] != b[0]:
                vias += 1
            else:
                length += abs(a[1] - b[1]) * g.pitch_x + abs(a[2] - b[2]) * g.pitch_y
        return length, vias


# GRID

def pitch_x(spacing):
    """The narrowest Metal2 pitch of at least MIN_PITCH that divides the pin spacing."""
    for parts in range(max(1, spacing // MIN_PITCH), 0, -1):
        pitch = spacing // parts
        if spacing % parts == 0 and pitch % tech.GRID == 0 and pitch >= MIN_PITCH:
            return pitch
    return spacing


def twin_map(request, grid):
    """For each twin pair, the unit columns the pattern pairs, never a mirror about the axis."""
    result = {}
    for a, b in request.twins:
        first, second = letter_pair(request, a, b)
        result[(a, b)] = [(r, pair) for r, row in enumerate(grid) for pair in twin_partners(row, first, second)]
    return result


def letter_pair(request, net_a, net_b):
    """Devices (X, Y) with net_a on a terminal of X and net_b on the same terminal of Y."""
    for x, terms_x in request.devices.items():
        for y, terms_y in request.devices.items():
            if x != y and any(terms_x[t] == net_a and terms_y[t] == net_b for t in terms_x):
                return x, y
    raise WiringError(f"twins: {net_a} and {net_b} are not on the same terminal of two devices")


def side_nets(request, geometry):
    """Nets whose pins leave the units downwards and upwards."""
    sides = {pin.terminal: pin.side for pin in geometry.pins}
    result = {"bottom": set(), "top": set()}
    for terms in request.devices.values():
        for terminal, net in terms.items():
            if terminal in sides:
                result[sides[terminal]].add(net)
    return result


def tracks_beside(request, geometry, side):
    """Tracks a row needs beyond its access track on one side: two per net, spares, twin fences."""
    return 2 * len(side_nets(request, geometry)[side]) + SPARE_TRACKS


# ACCESS

def access_rows(geometry, grid_y0):
    """The access track below and above a unit at y = 0, in grid rows relative to grid_y0."""
    bottom = math.floor((geometry.body.bottom - ACCESS_GAP - grid_y0) / PITCH_Y)
    top = math.ceil((geometry.body.top + ACCESS_GAP - grid_y0) / PITCH_Y)
    return bottom, top


def stub(x, y, start, current, whole=0.0):
    """An access stub from a pin's metal at `start` to the access node at (x, y), for its strip's
    `current`.

    Returns its Metal1 box, its Via1 cuts, stacked from the node towards the pin, and the Metal2
    that covers the cuts beyond the node's own pad (None for one cut), as wide as the net's
    `whole` current needs, like the routed Metal2 it joins.
    """
    width = max(STUB_WIDTH, tech.wire_width("Metal1", current))
    half = -(-width // (2 * tech.GRID)) * tech.GRID
    reach = grid_router.PAD[1][1] // 2
    step = 1 if start > y else -1
    count = tech.cut_count("Via1", current)
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    cut = tech.VIA_SIZE // 2
    centres = [y + step * k * pitch for k in range(count)]
    if (centres[-1] - start) * step > 0:
        return None
    far = centres[-1] + step * (cut + tech.VIA_ENDCAP)
    metal1 = db.Box(x - half, min(y - reach, start, far), x + half, max(y + reach, start, far))
    cuts = [db.Box(x - cut, c - cut, x + cut, c + cut) for c in centres]
    metal2 = None
    if count > 1:
        pad = -(-max(grid_router.PAD[1][0], tech.wire_width("Metal2", whole)) // (2 * tech.GRID)) * tech.GRID
        metal2 = db.Box(x - pad, min(y - step * reach, far), x + pad, max(y - step * reach, far))
    return metal1, cuts, metal2


def pin_kind(request, terminal):
    if request.device in MOS:
        return {"d": "drain strip", "s": "source strip", "g": "gate strap"}[terminal]
    return f"{terminal} head"


def make_access(request, slots, geometry, grid, layout, cell):
    """Fixed stubs from every matched unit's pins to its access nodes, each sized for its own
    share of the net's current.

    Returns the access nodes and, for each net, its stub metal as (layer name, box).
    """
    found = []
    stubs = {}
    for slot in slots:
        if slot.device == DUMMY:
            continue
        terms = request.devices[slot.device]
        bottom, top = access_rows(geometry, grid.y0 - slot.y)
        for pin in geometry.pins:
            net = terms[pin.terminal]
            x = slot.x + pin.x
            i, rest = divmod(x - grid.x0, grid.pitch_x)
            if rest:
                raise WiringError(f"{request.name}: a {pin.terminal} pin at {x} is off the routing grid")
            if pin.layer == "Metal3":
                j, rest = divmod(slot.y + pin.start - grid.y0, grid.pitch_y)
                if rest:
                    raise WiringError(f"{request.name}: a {pin.terminal} pin is off the routing grid")
                found.append(Access(net, (2, i, j), slot.row, slot.col, pin.side))
                continue
            current = strip_current(request, slot.device, pin.terminal, pin.bordered, request.fingers)
            refuse_strip(request, slot.device, pin, net, current)
            j = bottom if pin.side == "bottom" else top
            y = grid.y0 + j * grid.pitch_y
            drawn = stub(x, y, slot.y + pin.start, current, request.currents.get(net, 0.0))
            if drawn is None:
                raise WiringError(f"currents.{net}: the Via1 cuts that {current * 1e3:.3g} mA needs "
                                  f"do not fit on the access stub of a {pin_kind(request, pin.terminal)}")
            metal1, cuts, metal2 = drawn
            cell.shapes(layout.layer(*tech.METAL1)).insert(metal1)
            stubs.setdefault(net, []).append(("Metal1", metal1))
            for box in cuts:
                cell.shapes(layout.layer(*tech.VIA1)).insert(box)
            if metal2 is not None:
                cell.shapes(layout.layer(*tech.METAL2)).insert(metal2)
                stubs[net].append(("Metal2", metal2))
            found.append(Access(net, (1, i, j), slot.row, slot.col, pin.side))
    return found, stubs


def refuse_strip(request, letter, pin, net, current):
    """Stop when a strip's share is more than the leaf's own Metal1 and contacts carry."""
    if tech.wire_width("Metal1", current) <= pin.metal and tech.cut_count("Cont", current) <= pin.contacts:
        return
    remedy = "more fingers would carry it" if request.device in MOS else "a wider resistor would carry it"
    contacts = f"{pin.contacts} contact{'s' if pin.contacts != 1 else ''}"
    capacity = tech.strip_capacity(pin.metal, pin.contacts)
    raise RequestError(f"currents.{net}", f"a {pin_kind(request, pin.terminal)} of device {letter} carries "
                                          f"{current * 1e3:.4g} mA, more than its {pin.metal * tech.DBU:g} um of "
                                          f"Metal1 and {contacts} carry ({capacity * 1e3:.4g} mA); {remedy}")


# COMBS

def comb(router, nets, pins, side):
    """One spine per net on adjacent Metal3 tracks beside a row, each pin reached by a Metal2
    branch that runs on to the farthest spine, so twin nets get equal lengths and equal vias.
    An empty track is kept on both sides of the spines.

    `pins` maps each net to its access nodes in the row, all on one track. Returns the spine
    track of each net, or None when no free set of tracks exists.
    """
    g = router.grid
    nodes = [node for net in nets for node in pins[net]]
    j_access = nodes[0][2]
    low = min(node[1] for node in nodes)
    high = max(node[1] for node in nodes)
    step = -1 if side == "bottom" else 1
    count = len(nets)
    j = j_access + step
    while g.inside(0, j + count * step) and g.inside(0, j - step):
        spines = [j + k * step for k in range(count)]
        fences = (j - step, j + count * step)
        far = spines[-1]
        span = range(min(j_access, far), max(j_access, far) + 1)
        plan = {net: {(2, i, spine) for i in range(low, high + 1)} for net, spine in zip(nets, spines)}
        for net in nets:
            plan[net] |= {(1, i, k) for _, i, _ in pins[net] for k in span}
        fenced = {(2, i, fence) for fence in fences for i in range(low - 1, high + 2)}
        fenced = {node for node in fenced if g.inside(node[1], node[2])}
        if all(router.free(node, net) for net in nets for node in plan[net]) and all(
                router.reserved.get(node) in (None, *nets) and router.owner.get(node) is None
                and node not in router.keepout for node in fenced):
            for net, spine in zip(nets, spines):
                record = router.nets[net]
                record.nodes |= plan[net]
                for i in range(low, high):
                    record.edges.add(frozenset(((2, i, spine), (2, i + 1, spine))))
                for _, i, _ in pins[net]:
                    for k in span[:-1]:
                        record.edges.add(frozenset(((1, i, k), (1, i, k + 1))))
                    record.edges.add(frozenset(((1, i, spine), (2, i, spine))))
                for node in plan[net]:
                    router.owner[node] = net
                router.fence(record)
            for node in fenced:
                router.owner[node] = grid_router.fence_of(nets[0])
            return dict(zip(nets, spines))
        j += step
    return None


def combs(router, access, nets):
    """Lay combs for `nets` in every row where all their pins leave on one Metal2 track.

    Returns {row: {net: spine track}} of the rows laid, or None when a row had no room.
    """
    rows = sorted({acc.row for acc in access if acc.net in nets})
    laid = {}
    if any(router.nets[net].tracks != (1, 1, 1) or router.nets[net].junction > 1 for net in nets):
        return laid
    for row in rows:
        mine = [acc for acc in access if acc.net in nets and acc.row == row]
        pins = {net: [acc.node for acc in mine if acc.net == net] for net in nets}
        tracks = {acc.node[2] for acc in mine}
        sides = {acc.side for acc in mine}
        if any(acc.node[0] != 1 for acc in mine) or len(tracks) != 1 or len(sides) != 1:
            continue
        if len(nets) == 1 and len(mine) < 2:
            continue
        spines = comb(router, nets, pins, sides.pop())
        if spines is None:
            return None
        laid[row] = spines
    return laid


def join_twins(router, pair, spines):
    """Join the rows of a twin pair: the first net by A*, its twin by the mirrored path."""
    a, b = pair
    first, second = router.nets[a], router.nets[b]
    rows = sorted(spines)

    def spine(net, row):
        return {node for node in net.nodes if node[0] == 2 and node[2] == spines[row][net.name]}

    # joins run beside the pins, never over them, so both twins see the same surroundings
    columns = [node[1] for net in (first, second) for row in rows for node in spine(net, row)]
    low, high = min(columns), max(columns)

    def over_pins(node):
        return node[0] == 1 and low <= node[1] <= high

    base = rows[0]
    for row in rows[1:]:
        path = router.search(first, spine(first, row), spine(first, base), avoid=over_pins)
        if path is None:
            return False
        shift = spines[row][b] - spines[row][a]
        if spines[base][b] - spines[base][a] != shift:
            return False
        outward = -1 if path[len(path) // 2][1] < low else 1
        # a join touches no unit, so its twin may be its mirror about the array axis, which puts
        # each twin beside the mirror of what the other passes; moved copies are the fallback
        candidates = [[(layer, low + high - i, j + shift) for layer, i, j in path]]
        candidates += [[(layer, i + di, j + shift) for layer, i, j in path]
                       for di in (outward, -outward, 2 * outward, -2 * outward)]
        for moved in candidates:
            if moved[0] in second.nodes and moved[-1] in second.nodes and all(
                    router.free(node, b) and node not in first.nodes for node in moved):
                router.commit(first, path)
                router.commit(second, moved)
                break
        else:
            return False
    return True


def join_rows(router, net, spines):
    """Join the combs of a net from the middle of each row's spine, so current divides evenly."""
    rows = sorted(spines)
    record = router.nets[net]

    def spine(row):
        return sorted(node for node in record.nodes if node[0] == 2 and node[2] == spines[row][net])

    for row in rows[1:]:
        nodes = spine(row)
        middle = nodes[len(nodes) // 2]
        path = router.search(record, {middle}, set(spine(rows[0])))
        if path is None:
            return False
        router.commit(record, path)
    return True


def route_cell(layout, cell, request, grid_layout, slots, geometry, grid, bulk_nodes, blockages,
               bulk_metal, net_metal):
    """Route every net of a cell.

    `blockages` maps a layer name to fixed metal no net may touch, `bulk_metal` to the ring and
    what is tied to it, and `net_metal` maps a net to its fixed Metal3 pads.
    """
    router = grid_router.Router(grid)
    for layer, region in blockages.items():
        router.block_region(layer, region)
    for layer, region in bulk_metal.items():
        router.block_region(layer, region, owner=request.bulk)
    for net, region in net_metal.items():
        router.block_region("Metal3", region, owner=net)
    access, stubs = make_access(request, slots, geometry, grid, layout, cell)
    # a stub's Metal1 carries only its strip's share, so no routed Metal1 may join it
    for net, boxes in stubs.items():
        for layer in grid_router.LAYERS[:2]:
            region = db.Region([box for name, box in boxes if name == layer])
            router.block_region(layer, region, owner="#" if layer == "Metal1" else net)
    twins = twin_map(request, grid_layout)

    # NETS
    for net in request.nets():
        groups = [[acc.node] for acc in access if acc.net == net]
        targets = set()
        if net == request.bulk:
            targets = {node for node in bulk_nodes if router.reserved.get(node) in (None, net)}
        if not groups:
            continue
        current = request.currents.get(net, 0.0)
        router.add_net(grid_router.Net(net, current, groups, targets, tracks=grid_router.tracks_for(current, grid),
                                       junction=grid_router.junction_size(current, grid)))

    # ORDER: largest current first, a twin pair as one item at its larger current
    pairs = {net: tuple(pair) for pair in request.twins for net in pair}
    items = []
    for net in sorted(router.nets, key=lambda n: (-request.currents.get(n, 0.0), request.nets().index(n))):
        item = pairs.get(net, (net,))
        if item not in items and all(name in router.nets for name in item):
            items.append(item)

    def route_item(router, item):
        spines = combs(router, access, item)
        if spines is None:
            return False
        if len(item) == 2:
            if sorted(spines) != sorted({acc.row for acc in access if acc.net in item}):
                return False
            return join_twins(router, item, spines)
        if len(spines) > 1 and not join_rows(router, item[0], spines):
            return False
        net = router.nets[item[0]]
        pieces = components(net) + [[node] for group in net.pins for node in group if node not in net.nodes]
        if len(pieces) + bool(net.targets) > 1:
            return router.route_net(net, pieces)
        router.pad_out(net)
        return True

    grid_router.route_all(router, items, route_item)
    for net in router.nets.values():
        grid_router.draw(layout, cell, router, net)
    return Routed(router, access, twins, stubs)


def components(net):
    """The node sets of a net's separate pieces so far."""
    piece = {node: {node} for node in net.nodes}
    for edge in net.edges:
        a, b = tuple(edge)
        if piece[a] is not piece[b]:
            merged = piece[a] | piece[b]
            for node in merged:
                piece[node] = merged
    seen = []
    for node in sorted(net.nodes):
        if not any(piece[node] is s for s in seen):
            seen.append(piece[node])
    return [sorted(s) for s in seen]


def port_box(routed, net):
    """The longest horizontal Metal3 run of a net, else its longest Metal2 run."""
    g = routed.router.grid
    record = routed.router.nets[net]
    runs = []
    for layer in (2, 1):
        for edge in record.edges:
            a, b = sorted(edge)
            if a[0] == b[0] == layer:
                runs.append((layer, a, b))
        if runs:
            break
    if not runs:
        node = min(record.nodes)
        p = g.point(*node[1:])
        pad_x, pad_y = grid_router.PAD[node[0]]
        return grid_router.LAYERS[node[0]], db.Box(p.x - pad_x // 2, p.y - pad_y // 2, p.x + pad_x // 2, p.y + pad_y // 2)
    layer = runs[0][0]
    merged = db.Region()
    half = grid_router.TRACK_WIDTH[layer] // 2
    for _, a, b in runs:
        pa, pb = g.point(*a[1:]), g.point(*b[1:])
        merged.insert(db.Box(min(pa.x, pb.x) - half, min(pa.y, pb.y) - half, max(pa.x, pb.x) + half, max(pa.y, pb.y) + half))
    longest = max(merged.merged().each(), key=lambda polygon: (polygon.bbox().width() + polygon.bbox().height(),
                                                              -polygon.bbox().left, -polygon.bbox().bottom))
    return grid_router.LAYERS[layer], longest.bbox()
