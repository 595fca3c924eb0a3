import math
from dataclasses import dataclass, field

import klayout.db as db

from genmatch import router as grid_router
from genmatch import tech
from genmatch.fields import RequestError
from genmatch.placement import DUMMY, twin_partners
from genmatch.request import MOS, strip_current

ACCESS_GAP = 400          # device body to the nearest access track
STUB_WIDTH = 260          # Metal1 access stub under a Via1
MIN_PITCH = 440           # Metal2 tracks: Mn.a plus V.b between pads
PITCH_Y = 500             # Metal1 and Metal3 tracks
SPARE_TRACKS = 3          # free tracks beyond the twin combs on each side of a row
LEAN_TRACKS = 2           # tracks beside a lean twin comb that no other net takes
SHARED_TERMINALS = {"sg13_lv_nmos": ("s", "d"), "sg13_lv_pmos": ("s", "d"), "rppd": ("p", "n")}


class WiringError(ValueError):
    pass


@dataclass
class Access:
    net: str
    node: tuple               # (layer index, i, j) on the routing grid
    row: int
    col: int
    side: str                 # "top" or "bottom" of the unit
    group: str | None = None  # the unit's group in a row cell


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
    letters = request.twin_devices(net_a, net_b)
    if letters is None:
        raise WiringError(f"twins: {net_a} and {net_b} are not on the same terminal of two devices")
    return letters


def side_nets(devices, geometry):
    """Nets whose pins leave the units of `devices` downwards and upwards."""
    sides = {pin.terminal: pin.side for pin in geometry.pins}
    result = {"bottom": set(), "top": set()}
    for terms in devices.values():
        for terminal, net in terms.items():
            if terminal in sides:
                result[sides[terminal]].add(net)
    return result


def tracks_beside(devices, geometry, side, twins=(), bulk=None, lean=()):
    """Tracks a row needs beyond its access track on one side: two per net and spares, or, where
    more, three for each comb of a single net (a spine with an empty track each side, which the
    next comb cannot share), two for each twinned net, and for each lean pair its two spines,
    the LEAN_TRACKS beyond them and one that the next comb's empty track cannot share. The bulk
    net drops to the ring."""
    nets = side_nets(devices, geometry)[side]
    leaned = {net for pair in lean for net in pair} & nets
    twinned = ({net for pair in twins for net in pair} & nets) - leaned
    singles = nets - twinned - leaned - {bulk}
    combs = 3 * len(singles) + 2 * len(twinned) + 2
    if leaned:
        combs += (3 + LEAN_TRACKS) * len(leaned) // 2
    return max(2 * len(nets) + SPARE_TRACKS, combs)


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


def jog(metal1, cuts, offset):
    """The Metal1 of a stub whose strip lies `offset` off its column: the stub moved onto the
    strip, and a bar along the access track from the column over to it, covering the Via1 cuts."""
    x = metal1.center().x
    y = cuts[0].center().y
    reach = grid_router.PAD[1][1] // 2
    half = metal1.width() // 2
    bar = db.Box(min(x, x + offset) - half, min([y - reach] + [cut.bottom - tech.VIA_ENDCAP for cut in cuts]),
                 max(x, x + offset) + half, max([y + reach] + [cut.top + tech.VIA_ENDCAP for cut in cuts]))
    return [bar, metal1.moved(offset, 0)]


def pin_kind(request, terminal):
    if request.device in MOS:
        return {"d": "drain strip", "s": "source strip", "g": "gate strap"}[terminal]
    return f"{terminal} head"


def make_access(request, slots, geometries, grid, layout, cell):
    """Fixed stubs from every matched unit's pins to its access nodes, each sized for its own
    share of the net's current. `geometries` maps each group's name to its unit geometry.

    Returns the access nodes and, for each net, its stub metal as (layer name, box).
    """
    found = []
    stubs = {}
    for slot in slots:
        if slot.device == DUMMY:
            continue
        terms = request.devices[slot.device]
        geometry = geometries[slot.group]
        fingers = request.group_of(slot.device).fingers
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
                found.append(Access(net, (2, i, j), slot.row, slot.col, pin.side, slot.group))
                continue
            current = strip_current(request, slot.device, pin.terminal, pin.bordered, fingers)
            refuse_strip(request, slot.device, pin, net, current)
            j = bottom if pin.side == "bottom" else top
            y = grid.y0 + j * grid.pitch_y
            drawn = stub(x, y, slot.y + pin.start, current, request.currents.get(net, 0.0))
            if drawn is None:
                raise WiringError(f"currents.{net}: the Via1 cuts that {current * 1e3:.3g} mA needs "
                                  f"do not fit on the access stub of a {pin_kind(request, pin.terminal)}")
            metal1, cuts, metal2 = drawn
            for box in jog(metal1, cuts, pin.jog) if pin.jog else [metal1]:
                cell.shapes(layout.layer(*tech.METAL1)).insert(box)
                stubs.setdefault(net, []).append(("Metal1", box))
            for box in cuts:
                cell.shapes(layout.layer(*tech.VIA1)).insert(box)
            if metal2 is not None:
                cell.shapes(layout.layer(*tech.METAL2)).insert(metal2)
                stubs[net].append(("Metal2", metal2))
            found.append(Access(net, (1, i, j), slot.row, slot.col, pin.side, slot.group))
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

    `pins` maps each net to its access nodes in the row, all on one track. A pin on Metal3, the
    pad of a capacitor unit, drops to its branch by a Via2. Returns the spine track of each net,
    or None when no free set of tracks exists.
    """
    g = router.grid
    nodes = [node for net in nets for node in pins[net]]
    j_access = nodes[0][2]
    drops = {net: {frozenset((node, (1, node[1], node[2]))) for node in pins[net] if node[0] == 2}
             for net in nets}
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
            plan[net] |= {(1, i, k) for _, i, _ in pins[net] for k in span} | set(pins[net])
        fenced = {(2, i, fence) for fence in fences for i in range(low - 1, high + 2)}
        fenced = {node for node in fenced if g.inside(node[1], node[2])}
        # the empty tracks become shields on the bulk, so none may cross a pin's pad
        if all(router.free(node, net) for net in nets for node in plan[net]) and all(
                router.reserved.get(node) is None and router.owner.get(node) is None
                and node not in router.keepout for node in fenced):
            for net, spine in zip(nets, spines):
                record = router.nets[net]
                record.nodes |= plan[net]
                record.edges |= drops[net]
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


def lean_comb(router, nets, pins, side, ends=None):
    """Spines of a lean twin pair on the two tracks next to the access track, with no shield.
    LEAN_TRACKS are kept empty beside them on Metal3, and on Metal1 outside the access track,
    from LEAN_TRACKS columns before their start to as many past their end.

    The spines change tracks wherever the units along the row change from one net's to the
    other's, so each net lies over its own units on one track and over its twin's on the other,
    the reverse of its twin, and every branch stops at the spine of its own net. Each net then
    lies where its twin lies over the exchanged units, and both get equal lengths and vias.
    The net of the units at the row's ends has the near track there, so every branch stops at
    the near track, unless `ends` names the net that must have it, so that joins between rows
    stay mirrors. Where the row does not begin and end with units of one net, or a change finds
    no free columns, every branch runs on to the far spine as in a shielded comb.

    Returns each net's track at the ends of the row, or None when no tracks are free.
    """
    g = router.grid
    nodes = [node for net in nets for node in pins[net]]
    j_access = nodes[0][2]
    low = min(node[1] for node in nodes)
    high = max(node[1] for node in nodes)
    step = -1 if side == "bottom" else 1
    columns = range(low - LEAN_TRACKS, high + LEAN_TRACKS + 1)
    changes = lean_crossings(router, nets, pins, j_access, ends)
    for crossed in ([True] if changes else []) + [False]:
        j = j_access + step
        while g.inside(0, j + (1 + LEAN_TRACKS) * step):
            near, far = j, j + step
            if crossed:
                plan = crossed_spines(nets, pins, j_access, near, far, low, high, *changes)
            else:
                plan = run_on_spines(nets, pins, j_access, near, far, low, high)
            inward = [near - k * step for k in range(1, LEAN_TRACKS + 1)]
            outward = [far + k * step for k in range(1, LEAN_TRACKS + 1)]
            fenced = {(2, i, k) for k in inward + outward for i in columns}
            fenced |= {(0, i, k) for k in [near, far] + outward for i in columns}
            fenced = {node for node in fenced if g.inside(node[1], node[2])}
            fenced -= {node for net in nets for node in plan[net][0]}
            if all(router.free(node, net) for net in nets for node in plan[net][0]) and all(
                    router.reserved.get(node) is None and router.owner.get(node) is None
                    and node not in router.keepout for node in fenced):
                for net in nets:
                    record = router.nets[net]
                    record.nodes |= plan[net][0]
                    record.edges |= plan[net][1]
                    for node in plan[net][0]:
                        router.owner[node] = net
                    router.fence(record)
                for node in fenced:
                    router.owner[node] = grid_router.fence_of(nets[0])
                if crossed and changes[0][0] != nets[0]:
                    return {nets[0]: far, nets[1]: near}
                return {nets[0]: near, nets[1]: far}
            j += step
    return None


def chain(nodes):
    return {frozenset(pair) for pair in zip(nodes, nodes[1:])}


def run_on_spines(nets, pins, j_access, near, far, low, high):
    """Each net's nodes and edges where every branch runs on to the far spine."""
    plan = {}
    step = 1 if far > j_access else -1
    for net, spine in zip(nets, (near, far)):
        run = [(2, i, spine) for i in range(low, high + 1)]
        nodes, edges = set(run), chain(run)
        for pin in pins[net]:
            reach = [(1, pin[1], k) for k in range(j_access, far + step, step)]
            nodes |= set(reach)
            edges |= chain(reach) | {frozenset(((1, pin[1], spine), (2, pin[1], spine)))}
        plan[net] = (nodes, edges)
    return plan


def lean_crossings(router, nets, pins, j_access, ends=None):
    """The net on the near track before each change of tracks and after the last, and at each
    change the columns (p, q, r): both nets leave their tracks at p, the net that had the near
    track rises to the far one at q and its twin to the near one at r. A change lies between
    each two runs of neighbouring pins of one net, and none of its columns is a pin's on the
    access track, which the other nets' branches need. None where the row does not begin and
    end with pins of one net or a change finds no columns."""
    runs = []
    for column, net in sorted((node[1], net) for net in nets for node in pins[net]):
        if runs and runs[-1][0] == net:
            runs[-1][2] = column
        else:
            runs.append([net, column, column])
    if len(runs) % 2 == 0:
        return None
    crossings = []
    for before, after in zip(runs, runs[1:]):
        free = [i for i in range(before[2] + 1, after[1]) if router.reserved.get((1, i, j_access)) is None]
        found = []
        for p in free:
            q = next((i for i in free if i >= p + 2), None)
            r = next((i for i in free if q is not None and i > q), None)
            if r is not None:
                found.append((abs(p + r - before[2] - after[1]), p, q, r))
        if not found:
            return None
        crossings.append(min(found)[1:])
    first = runs[0][0] if ends is None else ends
    second = nets[1] if first == nets[0] else nets[0]
    return [(first, second)[k % 2] for k in range(len(runs))], crossings


def crossed_spines(nets, pins, j_access, near, far, low, high, owners, crossings):
    """Each net's nodes and edges where the spines change tracks at `crossings`, the net of
    `owners` having the near track before each. At a change both nets drop to Metal1 at p
    under the track they leave and rise by Metal2 onto the other, the net that had the near
    track at q and its twin at r, so each has the same length and four vias there. Each net
    takes either part at every other change."""
    plan = {net: (set(), set()) for net in nets}

    def add(net, path):
        plan[net][0].update(path)
        plan[net][1].update(chain(path))

    starts = dict.fromkeys(nets, low)
    for owner, crossing in zip(owners, crossings + [None]):
        end = high if crossing is None else crossing[0]
        for net in nets:
            track = near if net == owner else far
            add(net, [(2, i, track) for i in range(starts[net], end + 1)])
            for pin in pins[net]:
                if starts[net] <= pin[1] <= end:
                    reach = range(j_access, track + 1) if track > j_access else range(j_access, track - 1, -1)
                    add(net, [(1, pin[1], k) for k in reach] + [(2, pin[1], track)])
        if crossing is None:
            break
        p, q, r = crossing
        other = nets[1] if owner == nets[0] else nets[0]
        add(owner, [(2, p, near), (1, p, near)] + [(0, i, near) for i in range(p, q + 1)]
            + [(1, q, near), (1, q, far), (2, q, far)])
        add(other, [(2, p, far), (1, p, far)] + [(0, i, far) for i in range(p, r + 1)]
            + [(1, r, far), (1, r, near), (2, r, near)])
        # each Metal2 pad of a drop to Metal1 grows by one track to meet M2.d, the first net's
        # towards the access track and its twin's away from it
        add(owner, [(1, p, near), (1, p, 2 * near - far)])
        add(other, [(1, p, far), (1, p, 2 * far - near)])
        starts[owner], starts[other] = q, r
    return plan


def fed_comb(router, net, segments, side):
    """A comb cut into one spine segment per pair of twin units, each segment fed at its middle
    by a Metal2 drop from a trunk on the next track out. The units of a pair then see the same
    resistance to the trunk, so the trunk's own drop shifts both alike and makes no offset.

    `segments` holds the access nodes of each pair, all on one track. Returns the trunk's track,
    or None when a middle falls between grid columns, segments touch, or no tracks are free.
    """
    g = router.grid
    spans = []
    for nodes in segments:
        columns = [node[1] for node in nodes]
        low, high = min(columns), max(columns)
        if (low + high) % 2:
            return None
        spans.append((low, high, (low + high) // 2))
    spans.sort()
    if any(b[0] - a[1] < 2 for a, b in zip(spans, spans[1:])):
        return None
    feeds = [feed for _, _, feed in spans]
    j_access = segments[0][0][2]
    step = -1 if side == "bottom" else 1
    low, high = spans[0][0], spans[-1][1]
    j = j_access + step
    while g.inside(0, j + 2 * step) and g.inside(0, j - step):
        spine, trunk = j, j + step
        span = range(min(j_access, spine), max(j_access, spine) + 1)
        nodes = set()
        edges = set()
        for (a, b, feed), pins in zip(spans, sorted(segments, key=lambda nodes: min(n[1] for n in nodes))):
            nodes |= {(2, i, spine) for i in range(a, b + 1)}
            edges |= {frozenset(((2, i, spine), (2, i + 1, spine))) for i in range(a, b)}
            for _, i, _ in pins:
                nodes |= {(1, i, k) for k in span}
                edges |= {frozenset(((1, i, k), (1, i, k + 1))) for k in span[:-1]}
                edges.add(frozenset(((1, i, spine), (2, i, spine))))
            nodes |= {(1, feed, spine), (1, feed, trunk), (2, feed, trunk)}
            edges |= {frozenset(((2, feed, spine), (1, feed, spine))),
                      frozenset(((1, feed, spine), (1, feed, trunk))),
                      frozenset(((1, feed, trunk), (2, feed, trunk)))}
        nodes |= {(2, i, trunk) for i in range(feeds[0], feeds[-1] + 1)}
        edges |= {frozenset(((2, i, trunk), (2, i + 1, trunk))) for i in range(feeds[0], feeds[-1])}
        fenced = {(2, i, fence) for fence in (spine - step, trunk + step) for i in range(low - 1, high + 2)}
        fenced = {node for node in fenced if g.inside(node[1], node[2])}
        if all(router.free(node, net) for node in nodes) and all(
                router.reserved.get(node) in (None, net) and router.owner.get(node) is None
                and node not in router.keepout for node in fenced):
            record = router.nets[net]
            record.nodes |= nodes
            record.edges |= edges
            for node in nodes:
                router.owner[node] = net
            router.fence(record)
            for node in fenced:
                router.owner[node] = grid_router.fence_of(net)
            record.port = (2, (feeds[0] + feeds[-1]) // 2, trunk)
            return trunk
        j += step
    return None


def shared_pairs(request, grid_layout, net):
    """For a net on the same current-carrying terminal of both devices of a twin pair, the unit
    pairs of each row that the pattern exchanges; None for any other net."""
    for a, b in request.twins:
        first, second = letter_pair(request, a, b)
        terminals = [t for t in SHARED_TERMINALS.get(request.device, ())
                     if request.devices[first][t] == net == request.devices[second][t]]
        if terminals:
            return {r: twin_partners(row, first, second) for r, row in enumerate(grid_layout)}
    return None


def combs(router, access, nets, pairs=None, pads=False, lean=False):
    """Lay combs for `nets` in every row where all their pins leave on one Metal2 track, or with
    `pads`, where all their pins are Metal3 pads on one track. A `lean` twin pair gets lean combs.

    With `pairs` ({row: [(column, column)]}, one net only), each row gets a fed comb whose
    segments follow the pairs; a row where that cannot be drawn gets a plain comb.
    Returns {row: {net: spine track}} of the rows laid, or None when a row had no room.

    Where a twin pair's pins leave some rows downwards and others upwards, as across the groups
    of a row cell, the first net's spine is the lower one in every row, so that the twin of a
    join between rows is its mirror moved by the same one track everywhere.
    """
    laid = {}
    if any(router.nets[net].tracks != (1, 1, 1) or router.nets[net].junction > 1 for net in nets):
        return laid
    rows = {}
    for row in sorted({acc.row for acc in access if acc.net in nets}):
        mine = [acc for acc in access if acc.net in nets and acc.row == row]
        tracks = {acc.node[2] for acc in mine}
        sides = {acc.side for acc in mine}
        if any(acc.node[0] != (2 if pads else 1) for acc in mine) or len(tracks) != 1 or len(sides) != 1:
            continue
        if len(nets) == 1 and len(mine) < 2:
            continue
        rows[row] = (mine, sides.pop())
    mixed = len({side for _, side in rows.values()}) > 1
    for row, (mine, side) in rows.items():
        pins = {net: [acc.node for acc in mine if acc.net == net] for net in nets}
        if pairs is not None and pairs.get(row):
            segments = [[acc.node for acc in mine if acc.col in pair] for pair in pairs[row]]
            if all(segments):
                trunk = fed_comb(router, nets[0], segments, side)
                if trunk is not None:
                    laid[row] = {nets[0]: trunk}
                    continue
        order = nets[::-1] if mixed and side == "bottom" else nets
        if lean:
            spines = lean_comb(router, order, pins, side, ends=order[0] if len(rows) > 1 else None)
        else:
            spines = comb(router, order, pins, side)
        if spines is None:
            return None
        laid[row] = spines
    return laid


def drop_to_ring(router, net):
    """Join every pin of the bulk net to the ring by its own path, never through another pin's,
    so units of a row do not share a return wire and see the same resistance to the ring.

    Pins closer together than a via block of the net are the strips of one unit; a later one
    joins the earlier one's path, since their via blocks on the ring would overlap."""
    drops = []
    for group in sorted(net.pins):
        if set(group) & net.nodes:
            continue
        column = min(group)[1]
        near = {node for path in drops for node in path if abs(path[0][1] - column) <= net.junction}
        path = router.search(net, set(group), set(net.targets) | near)
        if path is None:
            return False
        router.commit(net, path)
        drops.append(path)
    router.pad_out(net)
    return True


def crowded(router, node, *nets):
    """A Metal2 node beside another net's Metal2, where a wire of `nets` would couple to it."""
    return node[0] == 1 and any(router.owner.get((1, node[1] + di, node[2])) not in (None, *nets)
                                for di in (-1, 1))


def connect_shields(router, bulk, twins):
    """Turn the empty tracks beside each twin comb into shields on the bulk net, so both twins
    see the bulk on their outer side, and join each shield to the bulk's metal from both of its
    ends, so neither twin alone has the join beside it. A shield that cannot be joined is left
    out, which leaves its track empty as before."""
    record = router.nets[bulk]
    for first, _ in twins:
        owner = grid_router.fence_of(first)
        fenced = sorted((node for node, name in router.owner.items() if name == owner), key=lambda n: (n[2], n[1]))
        runs = []
        for node in fenced:
            if runs and runs[-1][-1][2] == node[2] and runs[-1][-1][1] == node[1] - 1:
                runs[-1].append(node)
            else:
                runs.append([node])
        for run in runs:
            if len(run) < grid_router.MIN_RUN[2]:
                continue
            for node in run:
                del router.owner[node]
            inside = set(run)
            paths = []
            before = {}
            for end in (run[0], run[-1]):
                tree = (record.nodes | record.targets) - inside
                path = router.search(record, {end}, tree,
                                     avoid=lambda n, end=end: (n in inside and n != end) or crowded(router, n, bulk))
                if path is None:
                    break
                paths.append(path)
                for node in path:
                    before.setdefault(node, router.owner.get(node))
                    router.owner[node] = bulk
            if len(paths) < 2:
                for node, name in before.items():
                    if name is None:
                        router.owner.pop(node, None)
                    else:
                        router.owner[node] = name
                for node in run:
                    router.owner[node] = owner
                continue
            for a, b in zip(run, run[1:]):
                record.edges.add(frozenset((a, b)))
            record.nodes |= inside
            for node in run:
                router.owner[node] = bulk
            for path in paths:
                router.commit(record, path)
    router.pad_out(record)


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
        """Over the combs, or beside another net's Metal2, where one twin would pass closer to
        that net than the other twin does."""
        if node[0] != 1:
            return False
        return low <= node[1] <= high or crowded(router, node, a, b)

    base = rows[0]
    for row in rows[1:]:
        shift = spines[row][b] - spines[row][a]
        if spines[base][b] - spines[base][a] != shift:
            return False

        def mirror(node):
            return (node[0], low + high - node[1], node[2] + shift)

        # a join touches no unit, so its twin may be its mirror about the array axis, which puts
        # each twin beside the mirror of what the other passes; the first search only takes
        # nodes whose mirror is free, and moved copies of a free path are the fallback
        def unmirrored(node):
            twin = mirror(node)
            return over_pins(node) or over_pins(twin) or not router.free(twin, b) or twin in first.nodes

        sources = {node for node in spine(first, row) if mirror(node) in second.nodes}
        ends = {node for node in spine(first, base) if mirror(node) in second.nodes}
        path = router.search(first, sources, ends, avoid=unmirrored) if sources and ends else None
        candidates = []
        if path is not None and not set(path) & {mirror(node) for node in path}:
            candidates.append([mirror(node) for node in path])
        else:
            path = router.search(first, spine(first, row), spine(first, base), avoid=over_pins)
            if path is None:
                return False
        outward = -1 if path[len(path) // 2][1] < low else 1
        candidates += [[mirror(node) for node in path]]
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


# MIRRORED TWINS

def mirrors(access):
    """The array's mirrors about its centre, its horizontal axis and its vertical axis, each as the
    sums (i, j) that a node and its image share, None for a coordinate the mirror keeps."""
    nodes = [acc.node for acc in access]
    i_sum = min(node[1] for node in nodes) + max(node[1] for node in nodes)
    j_sum = min(node[2] for node in nodes) + max(node[2] for node in nodes)
    return [(i_sum, j_sum), (None, j_sum), (i_sum, None)]


def reflect(mirror, node):
    i_sum, j_sum = mirror
    layer, i, j = node
    return (layer, i if i_sum is None else i_sum - i, j if j_sum is None else j_sum - j)


def straddles(mirror, nodes):
    """Whether a mirror about an axis has nodes on both sides of it. A path across the axis
    meets its own image there, so such a net cannot be copied by that mirror."""
    if None not in mirror:
        return False
    k, total = (2, mirror[1]) if mirror[0] is None else (1, mirror[0])
    return len({2 * node[k] > total for node in nodes}) > 1


def twin_mirrors(pair, access, frame=None):
    """The mirrors of the array of `frame`, or of all of `access`, that map the units of the pair's
    first net onto its twin's, and those of them that can be drawn, with units of the first net
    on one side of the axis only."""
    a, b = pair
    pins = {net: {acc.node for acc in access if acc.net == net} for net in pair}
    found = [mirror for mirror in mirrors(frame or access)
             if {reflect(mirror, node) for node in pins[a]} == pins[b]]
    return found, [mirror for mirror in found if not straddles(mirror, pins[a])]


def mirror_twins(router, pair, access, frame=None):
    """Route a twin pair of Metal3 pads: the first net by A*, its twin by the mirror of every path
    in a mirror of the array that maps the first net's units onto the twin's, so both nets get
    equal lengths and vias. Each such mirror is tried in turn. The mirrors are those of the array
    of `frame`, the access nodes of the pair's group, or of all of `access`."""
    a, b = pair
    first, second = router.nets[a], router.nets[b]
    if first.tracks != (1, 1, 1) or second.tracks != (1, 1, 1):
        raise WiringError(f"twins: {a} and {b} need wires of more than one track, which a mirrored twin "
                          "cannot copy")
    found, drawable = twin_mirrors(pair, access, frame)
    if not found:
        raise WiringError(f"twins: no mirror of the array maps the units of {a} onto those of {b}")
    if not drawable:
        raise WiringError(f"twins: every mirror that maps the units of {a} onto those of {b} has units "
                          f"of {a} on both sides of its axis")
    for mirror in drawable:
        if mirrored_tree(router, first, second, mirror):
            return True
        router.unroute(first)
        router.unroute(second)
    return False


def exchanged_twins(router, pair, access):
    """Route a twin pair of Metal3 pads that no mirror of the array can draw, such as one row ABBA
    or the cross-quad AB over BA, as MOS twins are routed: twin combs in each row, whose branches
    follow the pattern's A and B exchange, and joins between rows mirrored about the array axis."""
    a, b = pair
    if router.nets[a].tracks != (1, 1, 1) or router.nets[b].tracks != (1, 1, 1):
        raise WiringError(f"twins: {a} and {b} need wires of more than one track, which twin combs "
                          "cannot draw")
    spines = combs(router, access, pair, pads=True)
    if spines is None or sorted(spines) != sorted({acc.row for acc in access if acc.net in pair}):
        return False
    return join_twins(router, pair, spines)


def mirrored_tree(router, first, second, mirror):
    """Join the first net's pins, drawing each path and its mirror together."""

    def image(nodes):
        return [reflect(mirror, node) for node in nodes]

    def blocked(node):
        twin = reflect(mirror, node)
        return twin == node or twin in first.nodes or not router.free(twin, second.name)

    groups = sorted(first.pins, key=min)
    tree = set(groups.pop(0))
    first.nodes |= tree
    second.nodes |= set(image(tree))
    while groups:
        groups.sort(key=lambda group: min(grid_router.distance(x, y) for x in group for y in tree))
        group = groups.pop(0)
        if tree & set(group):
            continue
        path = router.search(first, set(group), tree, avoid=blocked)
        if path is None or set(image(path)) & set(path):
            return False
        router.commit(first, path)
        router.commit(second, image(path))
        tree |= set(path)

    # runs too short for the area rules grow on the first net, and their mirrors on the twin
    before = set(first.edges)
    try:
        router.pad_out(first)
    except grid_router.RoutingError:
        return False
    for edge in sorted(sorted(edge) for edge in first.edges - before):
        twin = image(edge)
        if any(node in first.nodes or not router.free(node, second.name) for node in twin):
            return False
        router.commit(second, twin)
    router.fence(first)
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


def route_cell(layout, cell, request, grid_layout, slots, geometries, grid, targets, blockages,
               bulk_metal, net_metal):
    """Route every net of a cell.

    `geometries` maps each group's name to the geometry of its units;
    `targets` maps a net to grid nodes it already owns, such as the ring of the bulk net;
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
    access, stubs = make_access(request, slots, geometries, grid, layout, cell)
    # a stub's Metal1 carries only its strip's share, so no routed Metal1 may join it
    for net, boxes in stubs.items():
        for layer in grid_router.LAYERS[:2]:
            region = db.Region([box for name, box in boxes if name == layer])
            router.block_region(layer, region, owner="#" if layer == "Metal1" else net)
    twins = twin_map(request, grid_layout)
    shielded = [pair for pair in request.twins if pair not in request.lean]

    # NETS
    for net in request.nets():
        groups = [[acc.node] for acc in access if acc.net == net]
        owned = {node for node in targets.get(net, ()) if router.reserved.get(node) in (None, net)}
        if not groups and not (net == request.bulk and shielded):
            continue
        current = request.currents.get(net, 0.0)
        router.add_net(grid_router.Net(net, current, groups, owned, tracks=grid_router.tracks_for(current, grid),
                                       junction=grid_router.junction_size(current, grid)))

    # ORDER: lean pairs, whose combs lie next to their pins, then largest current first, a twin
    # pair as one item at its larger current
    pairs = {net: tuple(pair) for pair in request.twins for net in pair}
    leaned = {net for pair in request.lean for net in pair}
    items = []
    for net in sorted(router.nets, key=lambda n: (n not in leaned, -request.currents.get(n, 0.0),
                                                  request.nets().index(n))):
        item = pairs.get(net, (net,))
        if item not in items and all(name in router.nets for name in item) and router.nets[net].pins:
            items.append(item)

    def route_item(router, item):
        if item[0] == request.bulk:
            return drop_to_ring(router, router.nets[item[0]])
        # capacitor twins at Metal3 pads
        if len(item) == 2 and any(acc.node[0] == 2 for acc in access if acc.net in item):
            home = request.group_of(letter_pair(request, *item)[0]).name
            frame = [acc for acc in access if acc.group == home]
            if not twin_mirrors(item, access, frame)[1]:
                return exchanged_twins(router, item, access)
            return mirror_twins(router, item, access, frame)
        shared = shared_pairs(request, grid_layout, item[0]) if len(item) == 1 else None
        spines = combs(router, access, item, shared, lean=item in request.lean)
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
    if shielded and request.bulk in router.nets:
        connect_shields(router, request.bulk, shielded)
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
    if record.port is not None:
        return port_run(g, record)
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


def port_run(grid, record):
    """The box of the straight run through the net's port node, which lies at its middle."""
    layer, i, j = record.port
    run = {record.port}
    for di, dj in ((1, 0), (-1, 0)) if grid_router.HORIZONTAL[layer] else ((0, 1), (0, -1)):
        node = record.port
        while True:
            nxt = (layer, node[1] + di, node[2] + dj)
            if frozenset((node, nxt)) not in record.edges:
                break
            run.add(nxt)
            node = nxt
    low, high = min(run), max(run)
    a, b = grid.point(*low[1:]), grid.point(*high[1:])
    half = grid_router.TRACK_WIDTH[layer] // 2
    return grid_router.LAYERS[layer], db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half,
                                             max(a.x, b.x) + half, max(a.y, b.y) + half)
