import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from genmatch import tech

JOB_SCRIPT = Path(__file__).with_name("pcell_job.py")
MOS_PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class LeafError(RuntimeError):
    pass


def um(value):
    """A length as the kit PCells want it, such as '2.5u'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass(frozen=True)
class Leaf:
    name: str
    pcell: str
    params: dict


def leaf_of(request, group):
    """The leaf of one group's units."""
    if request.device in MOS_PCELLS:
        params = {"w": um(group.w), "l": um(group.l), "ng": str(group.fingers)}
        tag = f"w{group.w:g}_l{group.l:g}_ng{group.fingers}".replace(".", "p")
        return Leaf(f"{request.name}_{MOS_PCELLS[request.device]}_{tag}", MOS_PCELLS[request.device], params)
    if request.device == "cap_cmim":
        params = {"w": um(group.w), "l": um(group.l)}
        tag = f"w{group.w:g}_l{group.l:g}".replace(".", "p")
        return Leaf(f"{request.name}_cmim_{tag}", "cmim", params)
    if request.device == "rppd":
        params = {"w": um(group.w), "l": um(group.l), "b": "0", "ps": "0.18u"}
        tag = f"w{group.w:g}_l{group.l:g}".replace(".", "p")
        return Leaf(f"{request.name}_rppd_{tag}", "rppd", params)
    raise LeafError(f"device: {request.device} leaves are not built yet")


def leaves_for(request):
    """The distinct leaves of a request, one for each size among its groups."""
    found = []
    for group in request.groups:
        leaf = leaf_of(request, group)
        if leaf not in found:
            found.append(leaf)
    return found


def klayout_command():
    exe = shutil.which("klayout")
    if exe is None:
        raise LeafError("klayout is not on PATH")
    return exe


def build_leaves(request, folder):
    """Run one `klayout -zz -r` process for every leaf of `request`; returns the GDS path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    leaves = leaves_for(request)
    job = folder / "leaves.json"
    out = folder / "leaves.gds"
    job.write_text(json.dumps({"leaves": [leaf.__dict__ for leaf in leaves]}, indent=1) + "\n")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LeafError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout")
    env.setdefault("HOME", str(folder))
    # The kit's PCell library writes preprocessed modules to the temporary folder under fixed
    # names and deletes them again, so jobs that run at once each need a folder of their own.
    private = folder / "tmp"
    private.mkdir(exist_ok=True)
    env["TMPDIR"] = str(private)
    command = [klayout_command(), "-zz", "-rd", f"job={job}", "-rd", f"out={out}",
               "-r", str(JOB_SCRIPT)]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    (folder / "leaves.log").write_text(result.stdout + result.stderr)
    shutil.rmtree(private, ignore_errors=True)
    if result.returncode != 0 or not out.exists():
        raise LeafError(f"klayout leaf job failed ({result.returncode}): "
                        f"{(result.stdout + result.stderr).strip()[-600:]}")
    return out, leaves


# UNIT GEOMETRY

@dataclass(frozen=True)
class Pin:
    terminal: str
    x: int               # stub centre on its routing column, in unit coordinates
    side: str            # "top" or "bottom": where the stub leaves the unit
    start: int           # y where the stub starts, inside the terminal's metal
    layer: str = "Metal1"  # Metal1 pins get an access stub; Metal3 pins sit on the grid
    bordered: int = 1    # gates beside the strip, for its share of the unit's current
    metal: int = 0       # narrowest width of the terminal's own Metal1
    contacts: int = 0    # contacts under it
    jog: int = 0         # the terminal's metal less x, where it lies off its column


@dataclass
class UnitGeometry:
    body: db.Box         # access tracks lie beyond its top and bottom edges
    pins: list
    min_pitch_y: int = 0  # rows no closer than this, whatever the routing needs


# MOS LEAF GEOMETRY

@dataclass
class MosLeaf:
    activ: db.Box
    gates: list          # GatPoly boxes over the channel, left to right
    strips: list         # Metal1 diffusion strips, left to right
    height: int          # finger width in database units
    contacts: list       # contacts under each strip

    def bordered(self, index):
        """Gates beside strip `index`: strip k lies between gates k - 1 and k."""
        return (index > 0) + (index < len(self.gates))

    def terminal_of_strip(self, index):
        return "s" if index % 2 == 0 else "d"


def merged_boxes(layout, cell, layer, order):
    """Bounding boxes of the merged shapes of `cell` on `layer`, sorted by `order`."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=order)


def read_mos_leaf(layout, cell):
    def boxes(layer):
        return merged_boxes(layout, cell, layer, lambda b: (b.left, b.bottom))

    activ = boxes(tech.ACTIV)
    if len(activ) != 1:
        raise LeafError(f"{cell.name}: expected one Activ region, found {len(activ)}")
    activ = activ[0]
    gates = [b for b in boxes(tech.GATPOLY) if b.bottom < activ.bottom and b.top > activ.top]
    strips = [b for b in boxes(tech.METAL1) if b.bottom >= activ.bottom and b.top <= activ.top]
    if not gates or len(strips) != len(gates) + 1:
        raise LeafError(f"{cell.name}: {len(gates)} gates and {len(strips)} Metal1 strips")
    return MosLeaf(activ, gates, strips, activ.height(), contacts_under(layout, cell, strips))


def contacts_under(layout, cell, boxes):
    index = layout.find_layer(*tech.CONT)
    cuts = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return [cuts.interacting(db.Region(box)).count() for box in boxes]


# RPPD LEAF GEOMETRY

@dataclass
class RppdLeaf:
    body: db.Box         # PolyRes
    bottom_pin: db.Box   # Metal1 at each end
    top_pin: db.Box
    contacts: tuple      # under the bottom and the top pin


def read_rppd_leaf(layout, cell):
    body = merged_boxes(layout, cell, tech.POLYRES, lambda b: (b.bottom, b.left))
    pins = merged_boxes(layout, cell, tech.METAL1, lambda b: (b.bottom, b.left))
    if len(body) != 1 or len(pins) != 2:
        raise LeafError(f"{cell.name}: expected one PolyRes body and two Metal1 pins")
    return RppdLeaf(body[0], pins[0], pins[1], tuple(contacts_under(layout, cell, pins)))


# CMIM LEAF GEOMETRY

@dataclass
class CmimLeaf:
    mim: db.Box
    bottom_plate: db.Box   # Metal5
    top_plate: db.Box      # TopMetal1


def read_cmim_leaf(layout, cell):
    def box(layer):
        index = layout.find_layer(*layer)
        region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if region.count() != 1:
            raise LeafError(f"{cell.name}: expected one shape on layer {layer}, found {region.count()}")
        return region.bbox()

    return CmimLeaf(box(tech.MIM), box(tech.METAL5), box(tech.TOPMETAL1))
