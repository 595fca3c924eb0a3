from dataclasses import dataclass, field

import klayout.db as db

from genmatch import tech
from genmatch.placement import DUMMY, twin_partners

STUB_WIDTH = 260          # Metal1 stub under a Via1, V1.c on both sides with margin
STUB_OVERLAP = 100        # stub reaches this far into a diffusion strip
FIRST_GAP = 400           # Activ edge to the nearest trunk edge
TRUNK_GAP = 280           # edge to edge between trunks, above Mn.e
TRUNK_OVERHANG = 150      # trunk beyond the outermost stub centre (V1 half width plus endcap)
DUMMY_BAR = (400, 700)    # dummy Metal1 bar, below the Activ edge
GATE_STUB_START = 300     # gate stub starts inside the gate strap


class WiringError(ValueError):
    pass


@dataclass
class Trunk:
    net: str
    side: str            # "top" for gates, "bottom" for sources and drains
    box: db.Box = None
    current: float = 0.0
    stubs: list = field(default_factory=list)    # stub boxes of this net
    shield: bool = False                           # a bulk trunk that flanks a twin pair


def trunk_order(nets, currents, twins):
    """Largest current first, each twin directly after its partner."""
    partner = {}
    for a, b in twins:
        partner[a], partner[b] = b, a
    ranked = sorted(nets, key=lambda net: (-currents.get(net, 0.0), nets.index(net)))
    order = []
    for net in ranked:
        if net in order:
            continue
        order.append(net)
        mate = partner.get(net)
        if mate in nets and mate not in order:
            order.append(mate)
    return order


def flank_twins(order, twins, bulk):
    """Put a bulk shield beside each twin pair that has no trunk on its outer side.

    Both nets of a pair then see a trunk on each side, so their capacitances stay equal.
    """
    pairs = {frozenset(pair) for pair in twins}
    stack = list(order)
    k = 0
    while k < len(stack) - 1:
        if frozenset((stack[k], stack[k + 1])) in pairs:
            if k == 0:
                stack.insert(0, None)
                k += 1
            if k + 2 == len(stack):
                stack.append(None)
            k += 2
        else:
            k += 1
    return [bulk if net is None else net for net in stack], [net is None for net in stack]


def twin_map(request, grid):
    """For each twin pair, the unit columns the pattern pairs, never a mirror about the axis."""
    result = {}
    for a, b in request.twins:
        first, second = letter_pair(request, a, b)
        result[(a, b)] = [pair for row in grid for pair in twin_partners(row, first, second)]
    return result


def letter_pair(request, net_a, net_b):
    """Devices (X, Y) with net_a on a terminal of X and net_b on the same terminal of Y."""
    for x, terms_x in request.devices.items():
        for y, terms_y in request.devices.items():
            if x != y and any(terms_x[t] == net_a and terms_y[t] == net_b for t in terms_x):
                return x, y
    raise WiringError(f"twins: {net_a} and {net_b} are not on the same terminal of two devices")


def wire(layout, top, request, grid, slots, leaf, unit_origin):
    """One Metal2 trunk per net above (gates) or below (sources and drains) one row of units.

    `leaf` is the MosLeaf geometry in unit coordinates, `unit_origin` maps a slot to its offset.
    Returns the trunks, the twin map and the shield trunks, which the caller draws out to the ring.
    """
    if len(grid) != 1:
        raise WiringError("rows: the trunk wiring takes one row of units")
    twins = twin_map(request, grid)
    m1 = layout.layer(*tech.METAL1)
    m2 = layout.layer(*tech.METAL2)
    v1 = layout.layer(*tech.VIA1)
    activ = leaf.activ

    # NETS PER SIDE
    sides = {}
    for letter, terms in request.devices.items():
        for terminal, net in terms.items():
            side = "top" if terminal == "g" else "bottom"
            if sides.setdefault(net, side) != side:
                raise WiringError(f"devices.{letter}.{terminal}: net {net} is on a gate and a diffusion, "
                                  "which the trunk wiring cannot join")
    nets = request.nets()
    trunks = {}
    shields = []
    for side in ("bottom", "top"):
        listed = [net for net in nets if sides.get(net) == side]
        order = trunk_order(listed, request.currents, request.twins)
        if request.guard_ring != "none":
            order, flags = flank_twins(order, request.twins, request.bulk)
        else:
            flags = [False] * len(order)
        offset = FIRST_GAP
        for net, shield in zip(order, flags):
            current = 0.0 if shield else request.currents.get(net, 0.0)
            width = tech.wire_width("Metal2", current)
            if side == "bottom":
                edge = activ.bottom - offset
                box = db.Box(0, edge - width, 0, edge)
            else:
                edge = activ.top + offset
                box = db.Box(0, edge, 0, edge + width)
            trunk = Trunk(net, side, box, current, shield=shield)
            if shield:
                shields.append(trunk)
            else:
                trunks[net] = trunk
            offset += width + TRUNK_GAP

    # STUB POSITIONS
    stubs = []           # (net, centre x, side)
    for slot in slots:
        if slot.device == DUMMY:
            continue
        ox, _ = unit_origin(slot)
        terms = request.devices[slot.device]
        for index, strip in enumerate(leaf.strips):
            net = terms[leaf.terminal_of_strip(index)]
            stubs.append((net, ox + strip.center().x, "bottom"))
        stubs.append((terms["g"], ox + activ.center().x, "top"))
    if not stubs:
        raise WiringError("pattern: no matched units to wire")
    left = min(x for _, x, _ in stubs) - TRUNK_OVERHANG
    right = max(x for _, x, _ in stubs) + TRUNK_OVERHANG
    left -= left % tech.GRID
    right += -right % tech.GRID
    for trunk in list(trunks.values()) + shields:
        trunk.box = db.Box(left, trunk.box.bottom, right, trunk.box.top)
        if not trunk.shield:
            top.shapes(m2).insert(trunk.box)

    # every stub on a side runs past all trunks, so twin stubs cross the same trunks
    every = list(trunks.values()) + shields
    low = min(t.box.bottom for t in every if t.side == "bottom") - tech.VIA_ENDCAP
    high = max(t.box.top for t in every if t.side == "top") + tech.VIA_ENDCAP
    for net, x, side in stubs:
        trunk = trunks[net]
        width = max(STUB_WIDTH, tech.wire_width("Metal1", trunk.current))
        width += width % (2 * tech.GRID)
        if side == "bottom":
            box = db.Box(x - width // 2, low, x + width // 2, activ.bottom + STUB_OVERLAP)
        else:
            box = db.Box(x - width // 2, activ.top + GATE_STUB_START, x + width // 2, high)
        top.shapes(m1).insert(box)
        trunk.stubs.append(box)
        for cut in via_cuts(box & trunk.box, tech.cut_count("Via1", trunk.current), net):
            top.shapes(v1).insert(cut)
    return trunks, twins, shields


def via_cuts(overlap, needed, net):
    """`needed` Via1 cuts inside the overlap of a vertical Metal1 stub and a horizontal Metal2 trunk."""
    inner = overlap.enlarged(-tech.VIA_M1_ENC, -tech.VIA_MN_ENC)
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    cols = max(0, (inner.width() - tech.VIA_SIZE) // pitch + 1)
    rows = max(0, (inner.height() - tech.VIA_SIZE) // pitch + 1)
    if cols * rows < needed:
        raise WiringError(f"currents.{net}: {needed} Via1 cuts do not fit where its stub meets its trunk")
    cuts = []
    for r in range(rows):
        for c in range(cols):
            if len(cuts) == needed:
                break
            cuts.append((r, c))
    used_cols = max(c for _, c in cuts) + 1
    used_rows = max(r for r, _ in cuts) + 1
    x0 = inner.center().x - ((used_cols - 1) * pitch + tech.VIA_SIZE) // 2
    y0 = inner.center().y - ((used_rows - 1) * pitch + tech.VIA_SIZE) // 2
    x0 -= x0 % tech.GRID
    y0 -= y0 % tech.GRID
    return [db.Box(x0 + c * pitch, y0 + r * pitch, x0 + c * pitch + tech.VIA_SIZE, y0 + r * pitch + tech.VIA_SIZE)
            for r, c in cuts]


def dummy_bars(slots, leaf, unit_origin):
    """Metal1 that ties each dummy's diffusions and gate strap together, per end of the row.

    Returns (side, boxes) where side is -1 for the left end and +1 for the right end; the
    caller extends the bars to the ring.
    """
    cols = max(slot.col for slot in slots) + 1
    result = []
    for slot in slots:
        if slot.device != DUMMY:
            continue
        ox, oy = unit_origin(slot)
        activ = leaf.activ
        xs = [ox + s.center().x for s in leaf.strips]
        half = STUB_WIDTH // 2
        boxes = [db.Box(x - half, oy + activ.bottom - DUMMY_BAR[1], x + half, oy + activ.bottom + STUB_OVERLAP)
                 for x in xs]
        boxes.append(db.Box(xs[0] - half, oy + activ.bottom - DUMMY_BAR[1],
                            xs[-1] + half, oy + activ.bottom - DUMMY_BAR[0]))
        side = -1 if 2 * slot.col < cols - 1 else 1
        result.append((side, boxes))
    return result
