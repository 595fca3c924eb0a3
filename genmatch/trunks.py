from dataclasses import dataclass, field

import klayout.db as db

from genmatch import tech
from genmatch.placement import DUMMY, twin_partners

STUB_WIDTH = 260          # Metal1 stub under a Via1, V1.c on both sides with margin
FIRST_GAP = 400           # Activ edge to the nearest trunk edge
TRUNK_GAP = 280           # edge to edge between trunks, above Mn.e
TRUNK_OVERHANG = 150      # trunk beyond the outermost stub centre (V1 half width plus endcap)
ROW_GAP = 400             # between the trunk stacks of neighbouring rows
JOIN_GAP = 600            # outermost stub to the first Metal3 joiner
JOIN_SPACE = 280          # edge to edge between joiners


class WiringError(ValueError):
    pass


@dataclass
class Trunk:
    net: str
    side: str            # "top" for gates, "bottom" for sources and drains
    row: int
    box: db.Box = None
    current: float = 0.0
    stubs: list = field(default_factory=list)    # stub boxes of this trunk
    to_ring: bool = False                          # a bulk trunk, tied to the ring at both ends
    shield: bool = False                           # a bulk trunk that flanks a twin pair


@dataclass
class Wiring:
    trunks: list                  # every Trunk, rows bottom to top
    twins: dict                   # (net, net) -> unit column pairs
    joiners: list = field(default_factory=list)    # (net, Metal3 box)
    row_pitch: int = 0

    def port_trunk(self, net):
        """The trunk that carries the net's label: the first one in the bottom row."""
        for trunk in self.trunks:
            if trunk.net == net and not trunk.to_ring:
                return trunk
        return None


# NET ORDER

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


# TWIN MAP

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


# STACKS

def stacks(request, geometry):
    """Per side, the trunks of one row: (net, shield, width), nearest the row first."""
    sides = {"bottom": [], "top": []}
    pin_side = {pin.terminal: pin.side for pin in geometry.pins}
    for terms in request.devices.values():
        for terminal, net in terms.items():
            if terminal not in pin_side:
                continue
            side = pin_side[terminal]
            if net not in sides[side]:
                sides[side].append(net)
    nets = request.nets()
    result = {}
    for side, listed in sides.items():
        listed = [net for net in nets if net in listed]
        order = trunk_order(listed, request.currents, request.twins)
        if request.guard_ring != "none":
            order, flags = flank_twins(order, request.twins, request.bulk)
        else:
            flags = [False] * len(order)
        result[side] = [(net, shield, tech.wire_width("Metal2", 0.0 if shield else request.currents.get(net, 0.0)))
                        for net, shield in zip(order, flags)]
    return result


def depth(stack):
    return FIRST_GAP + sum(width for _, _, width in stack) + TRUNK_GAP * max(0, len(stack) - 1)


def row_pitch(request, geometry):
    stack = stacks(request, geometry)
    return depth(stack["bottom"]) + geometry.body.height() + depth(stack["top"]) + ROW_GAP + 2 * tech.VIA_ENDCAP


# WIRING

def wire(layout, top, request, grid, slots, geometry):
    """One Metal2 trunk per net above (gates) or below (sources and drains) each row of units.

    A net with trunks in more than one place is joined by Metal3 at both ends of the rows.
    Trunks of the bulk net are left for the caller to tie to the ring.
    """
    twins = twin_map(request, grid)
    m1 = layout.layer(*tech.METAL1)
    v1 = layout.layer(*tech.VIA1)
    m3 = layout.layer(*tech.METAL3)
    v2 = layout.layer(*tech.VIA2)
    body = geometry.body
    stack = stacks(request, geometry)
    bulk = request.bulk if request.guard_ring != "none" else None
    rows = sorted({slot.row for slot in slots if slot.device != DUMMY})
    row_y = {slot.row: slot.y for slot in slots}
    used = {row: {net for slot in slots if slot.row == row and slot.device != DUMMY
                  for net in request.devices[slot.device].values()} for row in rows}

    # TRUNKS
    trunks = []
    for row in rows:
        y0 = row_y[row]
        for side in ("bottom", "top"):
            offset = FIRST_GAP
            for net, shield, width in stack[side]:
                if not shield and net not in used[row]:
                    continue
                if side == "bottom":
                    edge = y0 + body.bottom - offset
                    box = db.Box(0, edge - width, 0, edge)
                else:
                    edge = y0 + body.top + offset
                    box = db.Box(0, edge, 0, edge + width)
                current = 0.0 if shield else request.currents.get(net, 0.0)
                trunks.append(Trunk(net, side, row, box, current, to_ring=(net == bulk), shield=shield))
                offset += width + TRUNK_GAP
    by_place = {(t.row, t.side, t.net): t for t in trunks if not t.shield}

    # STUB POSITIONS
    stubs = []           # (trunk, pin, slot)
    for slot in slots:
        if slot.device == DUMMY:
            continue
        terms = request.devices[slot.device]
        for pin in geometry.pins:
            stubs.append((by_place[(slot.row, pin.side, terms[pin.terminal])], pin, slot))
    if not stubs:
        raise WiringError("pattern: no matched units to wire")
    left = min(slot.x + pin.x for _, pin, slot in stubs) - TRUNK_OVERHANG
    right = max(slot.x + pin.x for _, pin, slot in stubs) + TRUNK_OVERHANG
    left -= left % tech.GRID
    right += -right % tech.GRID
    for trunk in trunks:
        trunk.box = db.Box(left, trunk.box.bottom, right, trunk.box.top)

    # STUBS
    # every stub on a side runs past all trunks of its row, so twin stubs cross the same trunks
    for trunk, pin, slot in stubs:
        same = [t for t in trunks if t.row == trunk.row and t.side == trunk.side]
        width = max(STUB_WIDTH, tech.wire_width(pin.layer, trunk.current))
        width += width % (2 * tech.GRID)
        x = slot.x + pin.x
        if trunk.side == "bottom":
            low = min(t.box.bottom for t in same) - tech.VIA_ENDCAP
            box = db.Box(x - width // 2, low, x + width // 2, slot.y + pin.start)
        else:
            high = max(t.box.top for t in same) + tech.VIA_ENDCAP
            box = db.Box(x - width // 2, slot.y + pin.start, x + width // 2, high)
        via = "Via1" if pin.layer == "Metal1" else "Via2"
        top.shapes(m1 if pin.layer == "Metal1" else m3).insert(box)
        trunk.stubs.append(box)
        for cut in via_cuts(box & trunk.box, tech.cut_count(via, trunk.current), trunk.net, via):
            top.shapes(v1 if via == "Via1" else v2).insert(cut)

    wiring = Wiring(trunks, twins)
    active = [slot for slot in slots if slot.device != DUMMY]
    body_left = min(slot.x + body.left for slot in active)
    body_right = max(slot.x + body.right for slot in active)
    join(layout, top, wiring, request, min(left, body_left), max(right, body_right))
    m2 = layout.layer(*tech.METAL2)
    for trunk in trunks:
        if not trunk.to_ring:
            top.shapes(m2).insert(trunk.box)
    return wiring


def join(layout, top, wiring, request, left, right):
    """Metal3 joiners at both ends for nets with several trunks; inner and outer swap sides.

    `left` and `right` bound the units and stubs that the joiners must clear.
    """
    places = {}
    for trunk in wiring.trunks:
        if not trunk.to_ring:
            places.setdefault(trunk.net, []).append(trunk)
    joined = [net for net in request.nets() if len(places.get(net, [])) > 1]
    if not joined:
        return
    m3 = layout.layer(*tech.METAL3)
    v2 = layout.layer(*tech.VIA2)
    widths = [tech.wire_width("Metal3", request.currents.get(net, 0.0)) for net in joined]
    pitch = max(widths) + JOIN_SPACE
    for k, net in enumerate(joined):
        width = widths[k]
        width += width % (2 * tech.GRID)
        left_x = left - JOIN_GAP - k * pitch
        right_x = right + JOIN_GAP + (len(joined) - 1 - k) * pitch
        trunks = places[net]
        low = min(t.box.bottom for t in trunks) - tech.VIA_ENDCAP
        high = max(t.box.top for t in trunks) + tech.VIA_ENDCAP
        for x in (left_x, right_x):
            joiner = db.Box(x - width // 2, low, x + width // 2, high)
            top.shapes(m3).insert(joiner)
            wiring.joiners.append((net, joiner))
        reach = width // 2 + tech.VIA_ENDCAP
        for trunk in trunks:
            trunk.box = db.Box(left_x - reach, trunk.box.bottom, right_x + reach, trunk.box.top)
            for x in (left_x, right_x):
                overlap = trunk.box & db.Box(x - width // 2, low, x + width // 2, high)
                for cut in via_cuts(overlap, tech.cut_count("Via2", trunk.current), net, "Via2"):
                    top.shapes(v2).insert(cut)


def via_cuts(overlap, needed, net, layer):
    """`needed` cuts inside the overlap of a vertical stub or joiner and a horizontal trunk."""
    inner = overlap.enlarged(-(tech.VIA_M1_ENC if layer == "Via1" else tech.VIA_MN_ENC), -tech.VIA_MN_ENC)
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    cols = max(0, (inner.width() - tech.VIA_SIZE) // pitch + 1)
    rows = max(0, (inner.height() - tech.VIA_SIZE) // pitch + 1)
    if cols * rows < needed:
        raise WiringError(f"currents.{net}: {needed} {layer} cuts do not fit where its wires meet")
    cuts = [(r, c) for r in range(rows) for c in range(cols)][:needed]
    used_cols = max(c for _, c in cuts) + 1
    used_rows = max(r for r, _ in cuts) + 1
    x0 = inner.center().x - ((used_cols - 1) * pitch + tech.VIA_SIZE) // 2
    y0 = inner.center().y - ((used_rows - 1) * pitch + tech.VIA_SIZE) // 2
    x0 -= x0 % tech.GRID
    y0 -= y0 % tech.GRID
    return [db.Box(x0 + c * pitch, y0 + r * pitch, x0 + c * pitch + tech.VIA_SIZE, y0 + r * pitch + tech.VIA_SIZE)
            for r, c in cuts]
