import shutil
import tempfile
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from genmatch import guard_ring, leaves, tech, trunks, views
from genmatch.placement import DUMMY, place, single_row

UNIT_SPACE = 400            # Activ to Activ between neighbouring units
RING_MARGIN = 600           # wiring and devices to the ring hole
DEVICE_PROPERTY = 1         # GDS property attribute that carries a unit's device letter
GATE_BAR = (150, 450)       # gate strap GatPoly above the Activ edge
GATE_CONT = (220, 380)      # its contacts (Cnt.e needs 140)
GATE_M1 = (200, 400)        # its Metal1 bar


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def make_mos_unit(layout, leaf_cell, geometry, name):
    """The PCell leaf plus our own gate strap: a GatPoly bar over the gates, contacts and Metal1."""
    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(leaf_cell.cell_index(), db.Trans()))
    top = geometry.activ.top
    gates = geometry.gates
    unit.shapes(layout.layer(*tech.GATPOLY)).insert(
        db.Box(gates[0].left, top + GATE_BAR[0], gates[-1].right, top + GATE_BAR[1]))
    half = tech.CONT_SIZE // 2
    xs = [g.center().x for g in gates]
    for x in xs:
        unit.shapes(layout.layer(*tech.CONT)).insert(
            db.Box(x - half, top + GATE_CONT[0], x + half, top + GATE_CONT[1]))
    unit.shapes(layout.layer(*tech.METAL1)).insert(
        db.Box(xs[0] - half - tech.M1_ENDCAP, top + GATE_M1[0], xs[-1] + half + tech.M1_ENDCAP, top + GATE_M1[1]))
    return unit


def label(layout, cell, layer, box, net):
    pin, text = tech.PIN_LAYERS[layer]
    cell.shapes(layout.layer(*pin)).insert(box)
    cell.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


def build_mos(request, work):
    leaves_gds, leaf_list = leaves.build_leaves(request, work)
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.read(str(leaves_gds))
    leaf_cell = layout.cell(leaf_list[0].name)
    geometry = leaves.read_mos_leaf(layout, leaf_cell)

    top = layout.create_cell(request.name)
    unit = make_mos_unit(layout, leaf_cell, geometry, f"{request.name}_unit")
    grid = single_row(request.rows[0], request.dummies) if len(request.rows) == 1 else None
    if grid is None:
        raise trunks.WiringError("rows: the trunk wiring takes one row of units")
    pitch = geometry.activ.width() + UNIT_SPACE
    slots = place(grid, pitch, 0)

    # UNITS
    for slot in slots:
        instance = top.insert(db.CellInstArray(unit.cell_index(), db.Trans(slot.x, slot.y)))
        instance.set_property(DEVICE_PROPERTY, slot.device)

    # WIRING
    def origin(slot):
        return slot.x, slot.y

    trunk_map, twins, shields = trunks.wire(layout, top, request, grid, slots, geometry, origin)
    for trunk in trunk_map.values():
        label(layout, top, tech.METAL2, trunk.box, trunk.net)

    # RING AND DUMMIES
    if request.guard_ring == "none" and any(slot.device == DUMMY for slot in slots):
        raise trunks.WiringError("guard_ring: dummies are tied to the ring, so a cell with dummies needs one")
    m1 = layout.layer(*tech.METAL1)
    inner = top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    inner = db.Box(*(v - v % tech.GRID for v in (inner.left, inner.bottom)),
                   *(v + (-v) % tech.GRID for v in (inner.right, inner.top)))
    ring = None
    if request.guard_ring != "none":
        ring = guard_ring.draw_ring(layout, top, inner, request.guard_ring)
        bottom_side = db.Box(inner.left, inner.bottom - guard_ring.RING_WIDTH, inner.right, inner.bottom)
        label(layout, top, tech.METAL1, bottom_side, request.bulk)
        m2 = layout.layer(*tech.METAL2)
        v1 = layout.layer(*tech.VIA1)
        for shield in shields:
            x_left = inner.left - guard_ring.RING_WIDTH // 2
            x_right = inner.right + guard_ring.RING_WIDTH // 2
            half = tech.VIA_SIZE // 2
            box = db.Box(x_left - half - tech.VIA_ENDCAP, shield.box.bottom,
                         x_right + half + tech.VIA_ENDCAP, shield.box.top)
            top.shapes(m2).insert(box)
            y = box.center().y
            for x in (x_left, x_right):
                top.shapes(v1).insert(db.Box(x - half, y - half, x + half, y + half))
    reach = guard_ring.RING_WIDTH // 2
    gate_m1 = (geometry.activ.top + GATE_M1[0], geometry.activ.top + GATE_M1[1])
    for side, boxes in trunks.dummy_bars(slots, geometry, origin):
        bar = boxes[-1]
        x_ring = inner.left - reach if side < 0 else inner.right + reach
        for box in boxes:
            top.shapes(m1).insert(box)
        top.shapes(m1).insert(db.Box(min(x_ring, bar.left), bar.bottom, max(x_ring, bar.right), bar.top))
        centre = bar.center().x
        top.shapes(m1).insert(db.Box(min(x_ring, centre), gate_m1[0], max(x_ring, centre), gate_m1[1]))
    return layout, top, grid, slots, trunk_map, twins, ring


def move_to_origin(top, slots, trunk_map):
    """Shift the cell so its lower left corner is at the origin, as the LEF assumes."""
    box = top.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    top.transform(shift)
    for trunk in trunk_map.values():
        trunk.box = trunk.box.transformed(shift)
        trunk.stubs = [stub.transformed(shift) for stub in trunk.stubs]
    return [replace(slot, x=slot.x - box.left, y=slot.y - box.bottom) for slot in slots], shift


def build(request, out, source):
    """Build every view of `request` into folder `out`, all or nothing."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        if request.device not in leaves.MOS_PCELLS:
            raise leaves.LeafError(f"device: {request.device} cells are not built yet")
        layout, top, grid, slots, trunk_map, twins, ring = build_mos(request, work)
        slots, shift = move_to_origin(top, slots, trunk_map)
        pins = {net: ("Metal2", db.Region(trunk.box)) for net, trunk in trunk_map.items()}
        if ring is not None:
            pins[request.bulk] = ("Metal1", ring.transformed(shift))
        write_gds(layout, work / f"{request.name}.gds")
        views.write_all(request, layout, top, grid, slots, trunk_map, twins, work, pins, source)
        if out.exists():
            shutil.rmtree(out)
        work.rename(out)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    return out
