import shutil
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from genmatch import guard_ring, leaves, router, tech, views, wiring
from genmatch.placement import DUMMY, place

UNIT_SPACE = 400            # Activ to Activ between neighbouring MOS units
RES_SPACE = 1000            # PolyRes to PolyRes between resistor units, above Sal.b and pSD.b
STUB_OVERLAP = 100          # a diffusion stub reaches this far into its strip
GATE_STUB_START = 300       # a gate stub starts inside the gate strap
DUMMY_BAR = (400, 700)      # dummy Metal1 bar below the Activ edge
CAP_SPACE = 800             # Metal5 plate to plate
STACK_PAD = 1000            # via stack pads at the centre of a capacitor unit
STACK_CUTS = 205            # cut centres of a 2 x 2 via array, V.b apart
DUMMY_TIE = 500             # Metal1 from a capacitor dummy to the ring
RING_MARGIN = 600           # wiring and devices to the ring hole
GATE_BAR = (150, 450)       # gate strap GatPoly above the Activ edge
GATE_OVERLAP = 30           # the strap overlaps gate ends that stop short of GATE_BAR (narrow fingers)
GATE_CONT = (220, 380)      # its contacts (Cnt.e needs 140)
GATE_M1 = (200, 400)        # its Metal1 bar
SIDES = ("bottom", "top", "left", "right")


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def gate_contact_xs(mos):
    """Gate contact centres, moved down to the 5 nm grid where L is an odd multiple of 5 nm."""
    return [(gate.left + gate.right) // (2 * tech.GRID) * tech.GRID for gate in mos.gates]


def gate_pin_x(mos, pitch=None, column=None):
    """The routing column nearest the Activ centre, the left one of two equally near.

    Columns run `pitch` apart through `column`, by default through the strip centres at the pitch
    of wiring.pitch_x, so with an odd finger count the middle gate may lie between two of them.
    """
    first = mos.strips[0].center().x if column is None else column
    if pitch is None:
        pitch = wiring.pitch_x(mos.strips[1].center().x - mos.strips[0].center().x)
    return first + (mos.activ.left + mos.activ.right - 2 * first) // (2 * pitch) * pitch


def strip_offsets(mos, pitch):
    """Each strip's centre less its routing column on a grid of `pitch`.

    Strips a whole number of pitches apart sit on their columns. Strips that are not, such as the
    dog-bone fingers under 0.3 um on the grid of wider ones, drift off by the same step at each
    strip, so the columns are placed to share that drift between both ends of the unit.
    """
    xs = [strip.center().x for strip in mos.strips]
    step = max(1, (2 * (xs[1] - xs[0]) + pitch) // (2 * pitch)) * pitch
    drift = xs[-1] - xs[0] - (len(xs) - 1) * step
    first = xs[0] + drift // (2 * tech.GRID) * tech.GRID
    return [x - first - k * step for k, x in enumerate(xs)]


def jogs_fit(mos, pitch):
    """Whether the strips' stubs, each jogged to its column along the access track, keep M1.b
    from each other and from those of the next unit or dummy in the row."""
    offsets = strip_offsets(mos, pitch)
    half = max(wiring.STUB_WIDTH, *(min(strip.width(), strip.height()) for strip in mos.strips)) // 2
    xs = [strip.center().x for strip in mos.strips]
    spans = [(min(x, x - offset) - half, max(x, x - offset) + half) for x, offset in zip(xs, offsets)]
    gaps = [right[0] - left[1] for left, right in zip(spans, spans[1:])]
    unit_pitch = -(-(mos.activ.width() + UNIT_SPACE) // pitch) * pitch
    gaps.append(unit_pitch + min(spans[0][0], xs[0] - half) - max(spans[-1][1], xs[-1] + half))
    return min(gaps) >= tech.M1_SPACE


def routing_pitch(request, layout, cells):
    """The column pitch of a cell's routing grid, for the leaf of each group in `cells`.

    MOS groups whose strip spacings need different pitches (wiring.pitch_x) share the narrowest
    of those pitches at which every group's jogs fit, which leaves the most columns.
    """
    if request.device not in leaves.MOS_PCELLS:
        return wiring.PITCH_Y
    moses = [leaves.read_mos_leaf(layout, cell) for cell in cells]
    pitches = sorted({wiring.pitch_x(mos.strips[1].center().x - mos.strips[0].center().x) for mos in moses})
    if len(pitches) == 1:
        return pitches[0]
    for pitch in pitches:
        if all(jogs_fit(mos, pitch) for mos in moses):
            return pitch
    pitch = pitches[0]
    group = next(group for group, mos in zip(request.groups, moses) if not jogs_fit(mos, pitch))
    raise wiring.WiringError(f"{group.field('fingers')}: the Metal1 jogs from its strips to the columns of a "
                             f"{pitch * tech.DBU:g} um routing grid, which other groups need, would break M1.b, "
                             "and no other pitch of the groups serves all of them; fewer fingers would fit")


def gate_strap(mos, pin=None):
    """The GatPoly bar over the gate ends, its contacts and the Metal1 bar out to the gate pin at
    `pin`, by default gate_pin_x."""
    top = mos.activ.top
    half = tech.CONT_SIZE // 2
    contacts = [db.Box(x - half, top + GATE_CONT[0], x + half, top + GATE_CONT[1]) for x in gate_contact_xs(mos)]

    # under 0.3 um the outer contacts stick out of their gates, so the bar reaches past them (Cnt.d)
    enclosure = tech.CONT_POLY_ENC
    bottom = min(top + GATE_BAR[0], min(gate.top for gate in mos.gates) - GATE_OVERLAP)
    poly = db.Box(min(mos.gates[0].left, contacts[0].left - enclosure), bottom,
                  max(mos.gates[-1].right, contacts[-1].right + enclosure), top + GATE_BAR[1])

    if pin is None:
        pin = gate_pin_x(mos)
    reach = wiring.STUB_WIDTH // 2
    metal = db.Box(min(contacts[0].left - tech.M1_ENDCAP, pin - reach), top + GATE_M1[0],
                   max(contacts[-1].right + tech.M1_ENDCAP, pin + reach), top + GATE_M1[1])
    return poly, contacts, metal


def make_mos_unit(layout, leaf_cell, geometry, name, pitch, gate=None):
    """The PCell leaf plus our own gate strap: a GatPoly bar over the gates, contacts and Metal1
    out to the gate pin at `gate`, by default gate_pin_x."""
    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(leaf_cell.cell_index(), db.Trans()))
    poly, contacts, metal = gate_strap(geometry, gate)
    unit.shapes(layout.layer(*tech.GATPOLY)).insert(poly)
    for contact in contacts:
        unit.shapes(layout.layer(*tech.CONT)).insert(contact)
    unit.shapes(layout.layer(*tech.METAL1)).insert(metal)

    # pSD of neighbouring PMOS units must merge (pSD.b), so it fills half the gap on each side
    implant = db.Region(leaf_cell.begin_shapes_rec(layout.layer(*tech.PSD))).bbox()
    if not implant.empty():
        activ = geometry.activ
        left = (activ.left + activ.right - pitch) // (2 * tech.GRID) * tech.GRID
        unit.shapes(layout.layer(*tech.PSD)).insert(db.Box(left, implant.bottom, left + pitch, implant.top))
    return unit


def mos_geometry(geometry, offsets=None, gate=None):
    """Pins of a MOS unit: each strip's on its column, `offsets` (strip_offsets) off the strip, and
    the gate's at `gate`. By default every strip lies on its column and the gate pin at gate_pin_x."""
    offsets = offsets or [0] * len(geometry.strips)
    pins = [leaves.Pin(geometry.terminal_of_strip(i), strip.center().x - offset, "bottom",
                       geometry.activ.bottom + STUB_OVERLAP, bordered=geometry.bordered(i),
                       metal=min(strip.width(), strip.height()), contacts=geometry.contacts[i], jog=offset)
            for i, (strip, offset) in enumerate(zip(geometry.strips, offsets))]
    gate = gate_pin_x(geometry) if gate is None else gate
    pins.append(leaves.Pin("g", gate, "top", geometry.activ.top + GATE_STUB_START, bordered=0,
                           metal=GATE_M1[1] - GATE_M1[0], contacts=len(geometry.gates)))
    return leaves.UnitGeometry(geometry.activ, pins)


def mos_dummy_metal(slot, geometry, x_ring, gate=None):
    """Metal1 that ties a MOS dummy's diffusions and gate strap to the ring at x_ring. The strap
    reaches its pin at `gate`, by default gate_pin_x."""
    half = wiring.STUB_WIDTH // 2
    xs = [slot.x + s.center().x for s in geometry.strips]
    bottom = slot.y + geometry.activ.bottom
    boxes = [db.Box(x - half, bottom - DUMMY_BAR[1], x + half, bottom + STUB_OVERLAP) for x in xs]
    boxes.append(db.Box(min(x_ring, xs[0] - half), bottom - DUMMY_BAR[1],
                        max(x_ring, xs[-1] + half), bottom - DUMMY_BAR[0]))
    pin = slot.x + (gate_pin_x(geometry) if gate is None else gate)
    top = slot.y + geometry.activ.top
    boxes.append(db.Box(min(x_ring, pin), top + GATE_M1[0], max(x_ring, pin), top + GATE_M1[1]))
    return boxes


def rppd_geometry(leaf):
    body = db.Box(leaf.body.left, leaf.bottom_pin.bottom, leaf.body.right, leaf.top_pin.top)
    pins = [leaves.Pin(terminal, pin.center().x, side, pin.center().y, metal=min(pin.width(), pin.height()),
                       contacts=count)
            for terminal, side, pin, count in (("n", "bottom", leaf.bottom_pin, leaf.contacts[0]),
                                               ("p", "top", leaf.top_pin, leaf.contacts[1]))]
    return leaves.UnitGeometry(body, pins)


def rppd_dummy_metal(slot, leaf, x_ring):
    """Metal1 from both ends of a dummy resistor to the ring at x_ring."""
    boxes = []
    for pin in (leaf.bottom_pin, leaf.top_pin):
        moved = pin.moved(slot.x, slot.y)
        boxes.append(db.Box(min(x_ring, moved.left), moved.bottom, max(x_ring, moved.right), moved.top))
    return boxes


def via_array(centre):
    half = tech.VIA_SIZE // 2
    return [db.Box(centre.x + dx - half, centre.y + dy - half, centre.x + dx + half, centre.y + dy + half)
            for dx in (-STACK_CUTS, STACK_CUTS) for dy in (-STACK_CUTS, STACK_CUTS)]


def stack_centre(cmim):
    """The MIM's centre, down to the grid: a side that is an odd multiple of 5 nm puts the centre half a
    grid step off it, and the stack, its pin and the routing grid would follow."""
    centre = cmim.mim.center()
    return db.Point(centre.x // tech.GRID * tech.GRID, centre.y // tech.GRID * tech.GRID)


def stack_pad(centre):
    half = STACK_PAD // 2
    return db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)


def make_cap_unit(layout, leaf_cell, cmim, name):
    """The MIM leaf plus a fixed via stack from its bottom plate down to a Metal3 pad."""
    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(leaf_cell.cell_index(), db.Trans()))
    centre = stack_centre(cmim)
    for layer in (tech.METAL4, tech.METAL3):
        unit.shapes(layout.layer(*layer)).insert(stack_pad(centre))
    for layer in (tech.VIA4, tech.VIA3):
        for cut in via_array(centre):
            unit.shapes(layout.layer(*layer)).insert(cut)
    return unit


def cap_geometry(cmim):
    centre = stack_centre(cmim)
    pins = [leaves.Pin("n", centre.x, "bottom", centre.y, "Metal3")]
    least = max(cmim.bottom_plate.height() + CAP_SPACE, mesh_plate(cmim.top_plate).height() + tech.TM1_SPACE)
    return leaves.UnitGeometry(stack_pad(centre), pins, least)


def cap_footprint(cmim):
    """Unit width with its spacing: Metal5 plates CAP_SPACE apart and mesh plates TM1.b apart."""
    return max(cmim.bottom_plate.width() + CAP_SPACE, mesh_plate(cmim.top_plate).width() + tech.TM1_SPACE)


def cap_dummy_metal(layout, top, slot, cmim, inner, grid, sides=SIDES):
    """The dummy's stack on down to Metal1 and a Metal1 bar to the nearest ring side.

    Returns (layer name, box) of the Metal1 to Metal3 it adds or owns.
    """
    centre = stack_centre(cmim) + db.Vector(slot.x, slot.y)
    added = [("Metal3", stack_pad(centre))]
    for name, layer in (("Metal2", tech.METAL2), ("Metal1", tech.METAL1)):
        top.shapes(layout.layer(*layer)).insert(stack_pad(centre))
        added.append((name, stack_pad(centre)))
    for layer in (tech.VIA2, tech.VIA1):
        for cut in via_array(centre):
            top.shapes(layout.layer(*layer)).insert(cut)
    reach = guard_ring.RING_WIDTH // 2
    half = DUMMY_TIE // 2
    side = nearest_side(slot, grid, sides)
    if side == "bottom":
        bar = db.Box(centre.x - half, inner.bottom - reach, centre.x + half, centre.y)
    elif side == "top":
        bar = db.Box(centre.x - half, centre.y, centre.x + half, inner.top + reach)
    elif side == "left":
        bar = db.Box(inner.left - reach, centre.y - half, centre.x, centre.y + half)
    else:
        bar = db.Box(centre.x, centre.y - half, inner.right + reach, centre.y + half)
    top.shapes(layout.layer(*tech.METAL1)).insert(bar)
    added.append(("Metal1", bar))
    return added


def nearest_side(slot, grid, sides=SIDES):
    """The array side of `sides` a dummy is fewest units from, bottom, top, left, right on a tie.

    Every unit between a dummy and that side is nearer to it, so it lies in the dummy ring too
    and the tie bar passes over dummies only.
    """
    steps = [(slot.row, "bottom"), (len(grid) - 1 - slot.row, "top"),
             (slot.col, "left"), (len(grid[0]) - 1 - slot.col, "right")]
    return min((step for step in steps if step[1] in sides), key=lambda step: step[0])[1]


def mesh_plate(plate):
    """The PCell's TopMetal1 plate, grown about its centre to TM1.a wherever it is narrower.

    The PCell covers its Vmim cuts by TV1.d only, so a MIM side under 2.4 um, which holds one row
    of cuts, gets a plate 1.26 um wide. Wider plates are kept as they are.
    """
    grow_x = max(0, tech.TM1_WIDTH - plate.width())
    grow_y = max(0, tech.TM1_WIDTH - plate.height())
    left = grow_x // (2 * tech.GRID) * tech.GRID
    bottom = grow_y // (2 * tech.GRID) * tech.GRID
    return db.Box(plate.left - left, plate.bottom - bottom, plate.right + grow_x - left, plate.top + grow_y - bottom)


def top_plate_mesh(layout, top, slots, cmim):
    """TopMetal1 straps between the top plates of all neighbouring units, dummies included."""
    plate = mesh_plate(cmim.top_plate)
    at = {(slot.row, slot.col): slot for slot in slots}
    half = tech.TM1_WIDTH // 2
    mesh = db.Region()
    for slot in slots:
        here = plate.moved(slot.x, slot.y)
        mesh.insert(here)
        right = at.get((slot.row, slot.col + 1))
        if right is not None:
            there = plate.moved(right.x, right.y)
            mesh.insert(db.Box(here.right, here.center().y - half, there.left, here.center().y + half))
        above = at.get((slot.row + 1, slot.col))
        if above is not None:
            there = plate.moved(above.x, above.y)
            mesh.insert(db.Box(here.center().x - half, here.top, here.center().x + half, there.bottom))
    mesh.merge()
    top.shapes(layout.layer(*tech.TOPMETAL1)).insert(mesh)
    return mesh


def guard_bridge(request, grid, outer_hole, side):
    """A Metal2 strap from the middle column of the outermost track on `side` across the inner ring
    to the outer ring, for a guard net that the devices use too. Returns its grid node, which the
    router then reaches like any pin, and its shapes as (layer, box), drawn after routing because
    the router takes all metal drawn before it as blockage."""
    current = request.currents.get(request.guard_net, 0.0)
    cuts = tech.cut_count("Via1", current)
    width = max(tech.MN_WIDTH, tech.wire_width("Metal2", current),
                cuts * tech.VIA_SIZE + (cuts - 1) * tech.VIA_SPACE + 2 * tech.VIA_MN_ENC)
    i = grid.columns // 2
    j = 0 if side == "bottom" else grid.rows - 1
    node = grid.point(i, j)
    half = guard_ring.RING_WIDTH // 2
    ring_y = outer_hole.bottom - half if side == "bottom" else outer_hole.top + half
    reach = router.PAD[1][1] // 2
    shapes = [(tech.METAL2, db.Box(node.x - width // 2, min(node.y, ring_y) - reach,
                                   node.x + width // 2, max(node.y, ring_y) + reach))]
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    first = node.x - ((cuts - 1) * pitch + tech.VIA_SIZE) // 2
    first -= first % tech.GRID
    cut = tech.VIA_SIZE // 2
    for k in range(cuts):
        x = first + k * pitch
        shapes.append((tech.VIA1, db.Box(x, ring_y - cut, x + tech.VIA_SIZE, ring_y + cut)))
    return (1, i, j), shapes


def label(layout, cell, layer, box, net):
    pin, text = tech.PIN_LAYERS[layer]
    cell.shapes(layout.layer(*pin)).insert(box)
    cell.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


@dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    grid: list
    slots: list
    wiring: object
    pins: dict = field(default_factory=dict)     # net -> (LEF layer, region)
    shift: db.Trans = None                       # applied when the cell moved to the origin


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@dataclass
class Band:
    """The rows of one group: its unit, their geometry and pitches, and where they sit."""
    group: object
    unit: db.Cell
    geometry: leaves.UnitGeometry
    pitch: int                  # the routing grid's column pitch
    footprint: int              # unit width with its spacing
    grid: list
    dummy_metal: object = None  # slot, x_ring -> Metal1 boxes of a MOS or Rppd dummy
    cmim: object = None
    unit_pitch: int = 0
    row_pitch: int = 0
    below: int = 0              # tracks beyond the access track below and above its rows
    above: int = 0
    x: int = 0                  # offset of its first unit's origin
    y: int = 0
    first_row: int = 0
    slots: list = field(default_factory=list)

    def last_y(self):
        return self.y + (len(self.grid) - 1) * self.row_pitch


def make_band(layout, request, group, leaf_cell, pitch):
    """The unit cell of a group and its geometry, for a routing grid of column `pitch`. A plain
    request's unit keeps its old name."""
    name = f"{request.name}_unit" if group.name is None else f"{request.name}_{group.name}_unit"
    grid = group.grid(request.device)
    if request.device in leaves.MOS_PCELLS:
        mos = leaves.read_mos_leaf(layout, leaf_cell)
        offsets = strip_offsets(mos, pitch)
        gate = gate_pin_x(mos, pitch, mos.strips[0].center().x - offsets[0])
        footprint = mos.activ.width() + UNIT_SPACE
        unit = make_mos_unit(layout, leaf_cell, mos, name, -(-footprint // pitch) * pitch, gate)

        def dummy_metal(slot, x_ring):
            return mos_dummy_metal(slot, mos, x_ring, gate)
        return Band(group, unit, mos_geometry(mos, offsets, gate), pitch, footprint, grid, dummy_metal)
    if request.device == "rppd":
        rppd = leaves.read_rppd_leaf(layout, leaf_cell)

        def dummy_metal(slot, x_ring):
            return rppd_dummy_metal(slot, rppd, x_ring)
        return Band(group, leaf_cell, rppd_geometry(rppd), wiring.PITCH_Y, rppd.body.width() + RES_SPACE, grid,
                    dummy_metal)
    cmim = leaves.read_cmim_leaf(layout, leaf_cell)
    unit = make_cap_unit(layout, leaf_cell, cmim, name)
    return Band(group, unit, cap_geometry(cmim), wiring.PITCH_Y, cap_footprint(cmim), grid, cmim=cmim)


def aligned(value, step, residue):
    """The least number of at least `value` that leaves `residue` modulo `step`."""
    return value + (residue - value) % step


def stack_bands(bands, pitch, x0, y0, twins=(), bulk=None, lean=()):
    """Pitches of each band, its rows stacked on the band below it, and its centre on the first
    band's centre, with every pin on the routing grid."""
    pitch_y = wiring.PITCH_Y
    for band in bands:
        geometry = band.geometry
        band.unit_pitch = -(-band.footprint // pitch) * pitch
        if band.cmim is not None:
            band.row_pitch = -(-geometry.min_pitch_y // pitch_y) * pitch_y
        else:
            devices = band.group.devices
            band.below = wiring.tracks_beside(devices, geometry, "bottom", twins, bulk, lean)
            band.above = wiring.tracks_beside(devices, geometry, "top", twins, bulk, lean)
            height = geometry.body.height() + 2 * wiring.ACCESS_GAP + (band.below + band.above) * pitch_y
            band.row_pitch = -(-height // pitch_y) * pitch_y

    def centre2(band, x):
        body = band.geometry.body
        return 2 * x + (len(band.grid[0]) - 1) * band.unit_pitch + body.left + body.right

    first = bands[0]
    for k, band in enumerate(bands):
        base = (x0 - band.geometry.pins[0].x) % pitch
        band.x = base + (centre2(first, 0) - centre2(band, base) + pitch) // (2 * pitch) * pitch
        if k == 0:
            continue
        below = bands[k - 1]
        band.first_row = below.first_row + len(below.grid)
        if band.cmim is not None:
            least = below.last_y() + max(
                below.cmim.bottom_plate.top + CAP_SPACE - band.cmim.bottom_plate.bottom,
                mesh_plate(below.cmim.top_plate).top + tech.TM1_SPACE - mesh_plate(band.cmim.top_plate).bottom)
            band.y = aligned(least, pitch_y, (y0 - band.geometry.pins[0].start) % pitch_y)
        else:
            gap = (below.geometry.body.top + 2 * wiring.ACCESS_GAP + (below.above + band.below) * pitch_y
                   - band.geometry.body.bottom)
            band.y = below.last_y() + -(-gap // pitch_y) * pitch_y


def band_sides(k, count):
    """Ring sides a capacitor dummy of band k may be tied to without passing over another band."""
    return tuple(side for side, open_side in (("bottom", k == 0), ("top", k == count - 1),
                                              ("left", True), ("right", True)) if open_side)


def build_units(request, work):
    leaves_gds, leaf_list = leaves.build_leaves(request, work)
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.read(str(leaves_gds))
    top = layout.create_cell(request.name)
    cells = [layout.cell(leaves.leaf_of(request, group).name) for group in request.groups]
    pitch = routing_pitch(request, layout, cells)
    bands = [make_band(layout, request, group, cell, pitch) for group, cell in zip(request.groups, cells)]
    cmim = bands[0].cmim

    # PLACEMENT ON THE ROUTING GRID
    pitch_y = wiring.PITCH_Y
    x0 = bands[0].geometry.pins[0].x % pitch
    y0 = (bands[0].geometry.pins[0].start % pitch_y) if cmim is not None else 0
    stack_bands(bands, pitch, x0, y0, request.twins, request.bulk, request.lean)
    slots = []
    for band in bands:
        for slot in place(band.grid, band.unit_pitch, band.row_pitch):
            band.slots.append(replace(slot, row=band.first_row + slot.row, x=band.x + slot.x, y=band.y + slot.y,
                                      group=band.group.name))
        for slot in band.slots:
            instance = top.insert(db.CellInstArray(band.unit.cell_index(), db.Trans(slot.x, slot.y)))
            instance.set_property(tech.DEVICE_PROPERTY, slot.device)
            if slot.group is not None:
                instance.set_property(tech.GROUP_PROPERTY, slot.group)
        slots += band.slots
    grid = request.grid()

    units = top.bbox()
    j_low = j_high = None
    for band in bands:
        if cmim is not None:
            box = db.Box()
            for slot in band.slots:
                box += band.unit.bbox().moved(slot.x, slot.y)
            low = (box.bottom - y0) // pitch_y - 3
            high = (band.last_y() - y0) // pitch_y + -(-(box.top - band.last_y() - y0) // pitch_y) + 3
        else:
            low = wiring.access_rows(band.geometry, y0 - band.y)[0] - band.below
            high = (band.last_y() - y0) // pitch_y + wiring.access_rows(band.geometry, y0)[1] + band.above
        j_low = low if j_low is None else min(j_low, low)
        j_high = high if j_high is None else max(j_high, high)
    i_low = (units.left - RING_MARGIN - x0) // pitch - 2
    i_high = -(-(units.right + RING_MARGIN - x0) // pitch) + 2
    route_grid = router.Grid(x0 + i_low * pitch, y0 + j_low * pitch_y, pitch, pitch_y,
                             i_high - i_low + 1, j_high - j_low + 1)

    # RING ON THE OUTERMOST TRACKS
    half = guard_ring.RING_WIDTH // 2
    corner_low = route_grid.point(0, 0)
    corner_high = route_grid.point(route_grid.columns - 1, route_grid.rows - 1)
    inner = db.Box(corner_low.x + half, corner_low.y + half, corner_high.x - half, corner_high.y - half)
    built = Built(layout, top, grid, slots, None)
    ring_metal = guard_ring.metal_width(request.currents.get(request.bulk, 0.0))
    if request.guard_ring == "double":
        guard_metal = guard_ring.metal_width(request.currents.get(request.guard_net, 0.0))
        ring, outer_ring, outer_hole = guard_ring.draw_double(layout, top, inner, (ring_metal, guard_metal))
        outer_side = db.Box(outer_hole.left, outer_hole.bottom - guard_ring.RING_WIDTH,
                            outer_hole.right, outer_hole.bottom)
        label(layout, top, tech.METAL1, outer_side, request.guard_net)
        built.pins[request.guard_net] = ("Metal1", outer_ring)
    else:
        ring = guard_ring.draw_ring(layout, top, inner, request.guard_ring, metal=ring_metal)
    bottom_side = db.Box(inner.left, inner.bottom - guard_ring.RING_WIDTH, inner.right, inner.bottom)
    label(layout, top, tech.METAL1, bottom_side, request.bulk)
    built.pins[request.bulk] = ("Metal1", ring)
    bulk_nodes = {(0, i, j) for i in range(route_grid.columns) for j in (0, route_grid.rows - 1)}
    bulk_nodes |= {(0, i, j) for i in (0, route_grid.columns - 1) for j in range(route_grid.rows)}
    targets = {request.bulk: bulk_nodes}
    bridge = []
    if request.guard_ring == "double" and request.guard_net in request.device_nets():
        tops = set()
        for band in bands:
            tops |= wiring.side_nets(band.group.devices, band.geometry)["top"]
        side = "top" if request.guard_net in tops else "bottom"
        node, bridge = guard_bridge(request, route_grid, outer_hole, side)
        targets[request.guard_net] = {node}

    # DUMMIES AND TOP PLATES
    bulk_metal = {name: db.Region() for name in router.LAYERS}
    bulk_metal["Metal1"] += ring
    m1 = layout.layer(*tech.METAL1)
    for k, band in enumerate(bands):
        cols = len(band.grid[0])
        for slot in band.slots:
            if slot.device != DUMMY:
                continue
            if cmim is not None:
                local = replace(slot, row=slot.row - band.first_row)
                for name, box in cap_dummy_metal(layout, top, local, band.cmim, inner, band.grid,
                                                 band_sides(k, len(bands))):
                    bulk_metal[name].insert(box)
                continue
            # no route joins a dummy's metal, which carries nothing, so it stays out of bulk_metal
            x_ring = corner_low.x if 2 * slot.col < cols - 1 else corner_high.x
            for box in band.dummy_metal(slot, x_ring):
                top.shapes(m1).insert(box)
    net_metal = {}
    if cmim is not None:
        for band in bands:
            plates = {terms["p"] for terms in band.group.devices.values()}
            if len(plates) != 1:
                raise wiring.WiringError(f"{band.group.field('devices')}: the capacitors of one array share "
                                         "one top plate net")
            plate = plates.pop()
            mesh = top_plate_mesh(layout, top, band.slots, band.cmim)
            centre = band.slots[len(band.slots) // 2]
            label(layout, top, tech.TOPMETAL1, band.cmim.top_plate.moved(centre.x, centre.y), plate)
            built.pins[plate] = ("TopMetal1", mesh)
            for slot in band.slots:
                if slot.device != DUMMY:
                    net = request.devices[slot.device]["n"]
                    pad = stack_pad(stack_centre(band.cmim) + db.Vector(slot.x, slot.y))
                    net_metal.setdefault(net, db.Region()).insert(pad)

    # ROUTING
    blockages = {}
    for name in router.LAYERS:
        fixed = flat(layout, top, router.DRAWING[name]) - bulk_metal[name]
        if name == "Metal3":
            for region in net_metal.values():
                fixed -= region
        blockages[name] = fixed
    geometries = {band.group.name: band.geometry for band in bands}
    routed = wiring.route_cell(layout, top, request, grid, slots, geometries, route_grid, targets,
                               blockages, bulk_metal, net_metal)
    built.wiring = routed
    for layer, box in bridge:
        top.shapes(layout.layer(*layer)).insert(box)
    for net in request.nets():
        if net in (request.bulk, request.guard_net) or net not in routed.router.nets:
            continue
        layer_name, box = wiring.port_box(routed, net)
        label(layout, top, router.DRAWING[layer_name], box, net)
        built.pins[net] = (layer_name, db.Region(box))
    return built


def move_to_origin(built):
    """Shift the cell so its lower left corner is at the origin, as the LEF assumes."""
    box = built.top.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    built.top.transform(shift)
    built.shift = shift
    built.slots = [replace(slot, x=slot.x - box.left, y=slot.y - box.bottom) for slot in built.slots]
    built.pins = {net: (layer, region.transformed(shift)) for net, (layer, region) in built.pins.items()}


def build(request, out, source, request_text=None):
    """Build every view of `request` into folder `out`, all or nothing."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        built = build_units(request, work)
        move_to_origin(built)
        write_gds(built.layout, work / f"{request.name}.gds")
        if request_text is not None:
            (work / "request.yaml").write_text(request_text)
        views.write_all(request, built, work, source)
        if out.exists():
            shutil.rmtree(out)
        work.rename(out)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    return out
