import klayout.db as db

from genmatch import tech

RING_WIDTH = 360          # Activ and Metal1 width of a ring side
CONT_ENCLOSURE = 100      # Activ and Metal1 around each ring contact
CONT_PITCH = 360          # Cnt.a plus 0.2 um, the array spacing of Cnt.b1
IMPLANT_MARGIN = 100      # pSD or nSD beyond the ring Activ on both sides
WELL_MARGIN = 400         # NWell beyond an ntap ring Activ, above NW.e
DOUBLE_GAP = 1000         # inner ring Activ to outer ring Activ, so NWell keeps NW.f from the ptap


class RingError(ValueError):
    pass


def ring_region(inner, width=RING_WIDTH):
    outer = inner.enlarged(width, width)
    return db.Region(outer) - db.Region(inner)


def metal_width(current):
    """Width of a ring's Metal1 that carries `current` (A) of its net, widened outward beyond
    the tap where the net needs it."""
    return max(RING_WIDTH, tech.snap_up(tech.wire_width("Metal1", current)))


def side_contacts(start, stop, fixed, vertical):
    """Contact boxes centred along one side from start to stop (database units)."""
    length = stop - start - 2 * CONT_ENCLOSURE
    if length < tech.CONT_SIZE:
        return []
    count = (length - tech.CONT_SIZE) // CONT_PITCH + 1
    used = (count - 1) * CONT_PITCH + tech.CONT_SIZE
    first = start + CONT_ENCLOSURE + (length - used) // 2
    first -= first % tech.GRID
    half = tech.CONT_SIZE // 2
    boxes = []
    for k in range(count):
        a = first + k * CONT_PITCH
        if vertical:
            boxes.append(db.Box(fixed - half, a, fixed + half, a + tech.CONT_SIZE))
        else:
            boxes.append(db.Box(a, fixed - half, a + tech.CONT_SIZE, fixed + half))
    return boxes


def ring_contacts(inner):
    """Contacts along all four sides; corners belong to the top and bottom sides."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    mid = RING_WIDTH // 2
    bottom = inner.bottom - mid
    top = inner.top + mid
    left = inner.left - mid
    right = inner.right + mid
    boxes = side_contacts(outer.left, outer.right, bottom, False)
    boxes += side_contacts(outer.left, outer.right, top, False)
    boxes += side_contacts(inner.bottom, inner.top, left, True)
    boxes += side_contacts(inner.bottom, inner.top, right, True)
    return boxes


def draw_ring(layout, cell, inner, kind, well=None, metal=RING_WIDTH):
    """A closed tap ring whose hole is `inner`, with Metal1 `metal` wide; returns the ring's
    Metal1 region.

    An ntap ring's NWell covers its hole too unless `well` is "ring", as in a double ring.
    """
    if kind not in ("ptap", "ntap"):
        raise RingError(f"guard_ring: unknown ring kind {kind}")
    if inner.width() % tech.GRID or inner.height() % tech.GRID:
        raise RingError("guard_ring: the hole is off the kit grid")
    ring = ring_region(inner)

    def put(layer, region):
        cell.shapes(layout.layer(*layer)).insert(region)

    put(tech.ACTIV, ring)
    metal1 = ring + (ring_region(inner, max(metal, RING_WIDTH)) - ring_region(inner))
    put(tech.METAL1, metal1)
    implant = ring.sized(IMPLANT_MARGIN)
    if kind == "ptap":
        put(tech.PSD, implant)
    if kind == "ntap" and well == "ring":
        put(tech.NWELL, ring.sized(WELL_MARGIN))
    elif kind == "ntap":
        put(tech.NWELL, db.Region(inner.enlarged(RING_WIDTH + WELL_MARGIN, RING_WIDTH + WELL_MARGIN)))
    contacts = db.Region()
    for box in ring_contacts(inner):
        contacts.insert(box)
    put(tech.CONT, contacts)
    return metal1


def draw_double(layout, cell, inner, metal=(RING_WIDTH, RING_WIDTH)):
    """A ptap ring whose hole is `inner`, inside an ntap ring in its own NWell, with Metal1
    `metal` wide on the inner and the outer ring.

    Returns the Metal1 regions of the inner and the outer ring, and the outer ring's hole.
    """
    inner_ring = draw_ring(layout, cell, inner, "ptap", metal=metal[0])
    gap = max(DOUBLE_GAP, metal[0] - RING_WIDTH + tech.M1_SPACE)
    outer_hole = inner.enlarged(RING_WIDTH + gap, RING_WIDTH + gap)
    outer_ring = draw_ring(layout, cell, outer_hole, "ntap", well="ring", metal=metal[1])
    return inner_ring, outer_ring, outer_hole
