import klayout.db as db
import pytest

from genmatch import build, leaves, tech, wiring
from genmatch.placement import Slot

# (PCell, w, l, fingers): odd and even counts, L under 0.3 um, on and just past 0.3 um, odd
# multiples of 5 nm, and fingers under 0.3 um where the kit draws a dog-bone Activ
SIZES = [
    ("nmos", 2.0, 1.0, 1),
    ("nmos", 2.0, 0.5, 3),
    ("nmos", 12.0, 0.5, 4),
    ("nmos", 0.2, 0.15, 1),
    ("nmos", 0.15, 0.13, 1),
    ("pmos", 7.8, 0.13, 3),
    ("nmos", 4.12, 0.13, 2),
    ("nmos", 2.0, 0.2, 2),
    ("nmos", 1.0, 0.295, 2),
    ("nmos", 1.0, 0.3, 2),
    ("nmos", 4.98, 0.335, 2),
    ("nmos", 1.2, 0.855, 4),
    ("pmos", 0.45, 0.135, 3),
]
IDS = [f"{pcell}_w{w:g}_l{l:g}_ng{n}" for pcell, w, l, n in SIZES]


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    """Every size of SIZES as a PCell leaf read back and turned into a unit, by id."""
    wanted = [leaves.Leaf(name.replace(".", "p"), pcell, {"w": leaves.um(w), "l": leaves.um(l), "ng": str(n)})
              for name, (pcell, w, l, n) in zip(IDS, SIZES)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(leaves, "leaves_for", lambda _: wanted)
        gds, _ = leaves.build_leaves(None, tmp_path_factory.mktemp("leaves"))
    layout = db.Layout()
    layout.read(str(gds))
    result = {}
    for name, leaf in zip(IDS, wanted):
        cell = layout.cell(leaf.name)
        mos = leaves.read_mos_leaf(layout, cell)
        pitch = wiring.pitch_x(mos.strips[1].center().x - mos.strips[0].center().x)
        footprint = mos.activ.width() + build.UNIT_SPACE
        unit = build.make_mos_unit(layout, cell, mos, f"{leaf.name}_unit", -(-footprint // pitch) * pitch)
        result[name] = (layout, unit, mos, pitch)
    return result


def own_shapes(layout, unit, layer):
    return [shape.bbox() for shape in unit.shapes(layout.layer(*layer)).each()]


def on_grid(box):
    return all(value % tech.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("name", IDS)
def test_every_pin_is_on_a_routing_column(units, name):
    _, _, mos, pitch = units[name]
    first = mos.strips[0].center().x
    pins = build.mos_geometry(mos).pins
    assert [(pin.x - first) % pitch for pin in pins] == [0] * len(pins)
    gate = [pin for pin in pins if pin.terminal == "g"]
    assert len(gate) == 1
    # nearest column to the Activ centre, the left one of two
    offset = 2 * gate[0].x - (mos.activ.left + mos.activ.right)
    assert -2 * pitch < offset <= 0


@pytest.mark.parametrize("name", IDS)
def test_gate_metal_covers_the_gate_stub(units, name):
    layout, unit, mos, _ = units[name]
    pin = build.gate_pin_x(mos)
    stub = db.Box(pin - wiring.STUB_WIDTH // 2, mos.activ.top + build.GATE_M1[0],
                  pin + wiring.STUB_WIDTH // 2, mos.activ.top + build.GATE_M1[1])
    assert (db.Region(stub) - db.Region(own_shapes(layout, unit, tech.METAL1))).is_empty()


@pytest.mark.parametrize("name", IDS)
def test_gate_contacts_are_enclosed_by_gatpoly(units, name):
    layout, unit, mos, _ = units[name]
    poly = db.Region(unit.begin_shapes_rec(layout.layer(*tech.GATPOLY))).merged()
    contacts = own_shapes(layout, unit, tech.CONT)
    assert len(contacts) == len(mos.gates)
    enclosure = tech.CONT_POLY_ENC
    for contact in contacts:
        assert (db.Region(contact.enlarged(enclosure, enclosure)) - poly).is_empty(), contact


@pytest.mark.parametrize("name", IDS)
def test_strap_overlaps_every_gate_and_keeps_off_the_activ(units, name):
    layout, unit, mos, _ = units[name]
    straps = own_shapes(layout, unit, tech.GATPOLY)
    assert len(straps) == 1
    strap = straps[0]
    assert all(not (db.Region(gate) & db.Region(strap)).is_empty() for gate in mos.gates)
    assert strap.bottom - mos.activ.top >= tech.GAT_TO_ACTIV


@pytest.mark.parametrize("name", IDS)
def test_unit_and_dummy_shapes_are_on_the_grid(units, name):
    layout, unit, mos, pitch = units[name]
    boxes = [box for layer in (tech.GATPOLY, tech.CONT, tech.METAL1, tech.PSD)
             for box in own_shapes(layout, unit, layer)]
    slot = Slot(0, 0, "D", 4 * pitch, 0)
    boxes += build.mos_dummy_metal(slot, mos, -pitch)
    assert [box for box in boxes if not on_grid(box)] == []
    assert all(pin.x % tech.GRID == 0 for pin in build.mos_geometry(mos).pins)


@pytest.mark.parametrize("name", [name for name in IDS if name.startswith("pmos")])
def test_pmos_implant_fills_the_unit_pitch(units, name):
    layout, unit, mos, pitch = units[name]
    implant = own_shapes(layout, unit, tech.PSD)
    assert len(implant) == 1
    assert implant[0].width() == -(-(mos.activ.width() + build.UNIT_SPACE) // pitch) * pitch
    assert abs(implant[0].left + implant[0].right - mos.activ.left - mos.activ.right) < 2 * tech.GRID


@pytest.mark.parametrize("left, right, contact", [(340, 470, 405), (340, 675, 505), (340, 1195, 765)])
def test_gate_contact_moves_down_to_the_grid(left, right, contact):
    mos = leaves.MosLeaf(db.Box(0, 0, right + 340, 1000), [db.Box(left, -180, right, 1180)],
                         [db.Box(70, 0, 230, 1000), db.Box(right + 110, 0, right + 270, 1000)], 1000, [3, 3])
    assert build.gate_contact_xs(mos) == [contact]
