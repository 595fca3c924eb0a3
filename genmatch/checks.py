from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from genmatch import tech
from genmatch.block_request import load_block
from genmatch.fields import RequestError, read_yaml
from genmatch.placement import DUMMY
from genmatch.request import MOS, CellRequest, load_request, strip_current

CHECKS = ("centroid", "dummies", "current_density", "ring")

METALS = (                   # conductor, drawing, text
    ("Metal1", tech.METAL1, tech.METAL1_TEXT),
    ("Metal2", tech.METAL2, tech.METAL2_TEXT),
    ("Metal3", tech.METAL3, tech.METAL3_TEXT),
    ("Metal4", tech.METAL4, tech.METAL4_TEXT),
    ("Metal5", tech.METAL5, tech.METAL5_TEXT),
    ("TopMetal1", tech.TOPMETAL1, tech.TOPMETAL1_TEXT),
    ("TopMetal2", tech.TOPMETAL2, tech.TOPMETAL2_TEXT),
)
CUTS = (                     # cut, drawing, conductors it joins
    ("Cont", tech.CONT, ("ndiff", "pdiff", "poly", "Metal1")),
    ("Via1", tech.VIA1, ("Metal1", "Metal2")),
    ("Via2", tech.VIA2, ("Metal2", "Metal3")),
    ("Via3", tech.VIA3, ("Metal3", "Metal4")),
    ("Via4", tech.VIA4, ("Metal4", "Metal5")),
    ("TopVia1", tech.TOPVIA1, ("Metal5", "TopMetal1")),
    ("TopVia2", tech.TOPVIA2, ("TopMetal1", "TopMetal2")),
)
JUNCTION_SPACE = {"TopVia1": tech.TOPVIA1_SPACE}    # cuts nearer than this share a junction, elsewhere VIA_SPACE
DIFFUSIONS = ("ndiff", "pdiff")

SWAPPABLE = {                # terminals a unit may have exchanged
    "sg13_lv_nmos": ("d", "s"),
    "sg13_lv_pmos": ("d", "s"),
    "rppd": ("p", "n"),
}


class CannotRun(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    text: str
    figures: dict = field(default_factory=dict)

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"


# GEOMETRY

def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def inside_point(polygon):
    """A point strictly inside `polygon`, or None for a sliver under 2 database units."""
    for shrunk in db.Region(polygon).sized(-1).each():
        return next(shrunk.each_point_hull())
    return None


def contour_moments(points):
    """Twice the area and six times the first moments of one closed contour, all positive area."""
    a2 = mx6 = my6 = 0
    count = len(points)
    for k in range(count):
        x0, y0 = points[k].x, points[k].y
        x1, y1 = points[(k + 1) % count].x, points[(k + 1) % count].y
        cross = x0 * y1 - x1 * y0
        a2 += cross
        mx6 += (x0 + x1) * cross
        my6 += (y0 + y1) * cross
    if a2 < 0:
        return -a2, -mx6, -my6
    return a2, mx6, my6


def region_moments(region):
    """(2 A, 6 Mx, 6 My) of a region, exact in integers for any polygon."""
    a2 = mx6 = my6 = 0
    for polygon in region.merged().each():
        hull = contour_moments(list(polygon.each_point_hull()))
        a2, mx6, my6 = a2 + hull[0], mx6 + hull[1], my6 + hull[2]
        for hole in range(polygon.holes()):
            cut = contour_moments(list(polygon.each_point_hole(hole)))
            a2, mx6, my6 = a2 - cut[0], mx6 - cut[1], my6 - cut[2]
    return a2, mx6, my6


# NETS

@dataclass(frozen=True)
class TracedNet:
    cluster: int
    names: frozenset         # label texts on the net

    def text(self):
        if not self.names:
            return "an unlabelled net"
        return "+".join(sorted(self.names))


class Nets:
    """Flat connectivity of the whole cell, with net names from the labels on each metal.

    With `own_labels` only the top cell's own labels name nets, as in a block, whose cells label
    their nets by their own port names."""

    def __init__(self, layout, top, own_labels=False):
        self.layout = layout      # the regions below read from it while they live
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        activ = flat_region(layout, top, tech.ACTIV)
        gatpoly = flat_region(layout, top, tech.GATPOLY)
        psd = flat_region(layout, top, tech.PSD)
        # The Rppd body is GatPoly too, so it is cut out to keep the resistor's ends apart.
        poly = gatpoly - flat_region(layout, top, tech.POLYRES)
        diffusion = activ - gatpoly
        self.layers = {"ndiff": diffusion - psd, "pdiff": diffusion & psd, "poly": poly}
        for name, drawing, _ in METALS:
            self.layers[name] = flat_region(layout, top, drawing)
        for name, layer in self.layers.items():
            self.extractor.register(layer, name)
            self.extractor.connect(layer)
        self.cuts = {}
        self.cut_layers = {}     # the registered regions, which name the cut layers to the extractor
        for name, drawing, joined in CUTS:
            cut = flat_region(layout, top, drawing)
            self.cuts[name] = cut.dup()        # registering hands the region to the extractor
            self.cut_layers[name] = cut
            self.extractor.register(cut, name)
            self.extractor.connect(cut)
            for conductor in joined:
                self.extractor.connect(cut, self.layers[conductor])
        self.extractor.extract_netlist()

        # NET NAMES
        self.names = {}
        self.stray = {}          # label text -> position, for labels on no metal
        for name, _, text_layer in METALS:
            if own_labels:
                index = layout.find_layer(*text_layer)
                texts = db.Texts() if index is None else db.Texts(top.shapes(index))
            else:
                texts = flat_texts(layout, top, text_layer)
            for text in texts.each():
                net = self.extractor.probe_net(self.layers[name], text.position())
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)
                else:
                    self.stray.setdefault(text.string, text.position())

    def probe(self, layer_names, polygon):
        point = inside_point(polygon)
        if point is None:
            return None
        for name in layer_names:
            net = self.extractor.probe_net(self.layers[name], point)
            if net is not None:
                return TracedNet(net.cluster_id, frozenset(self.names.get(net.cluster_id, ())))
        return None


# UNITS

class UnitProblem(Exception):
    pass


@dataclass
class Unit:
    x: int                   # instance origin
    y: int
    carried: str | None      # device letter of the instance property
    area: db.Region          # defining area in top cell coordinates
    cell: db.Cell
    trans: db.ICplxTrans
    letter: str | None = None        # from the nets, DUMMY for a dummy
    problem: str | None = None       # why there is no letter
    group: str | None = None         # the group property of a row cell's unit

    def where(self):
        return f"unit at {self.x} {self.y}"


def defining_area(layout, cell, device):
    if device in MOS:
        return flat_region(layout, cell, tech.GATPOLY) & flat_region(layout, cell, tech.ACTIV)
    if device == "cap_cmim":
        return flat_region(layout, cell, tech.MIM)
    return flat_region(layout, cell, tech.POLYRES)


def find_units(layout, top, device):
    units = []
    areas = {}
    for instance in top.each_inst():
        index = instance.cell_index
        if index not in areas:
            areas[index] = defining_area(layout, layout.cell(index), device)
        carried = instance.property(tech.DEVICE_PROPERTY)
        group = instance.property(tech.GROUP_PROPERTY)
        if carried is None and areas[index].is_empty():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            units.append(Unit(trans.disp.x, trans.disp.y, None if carried is None else str(carried),
                              areas[index].transformed(trans), layout.cell(index), trans,
                              group=None if group is None else str(group)))
    return units


# TERMINAL TRACING

def trace_mos(layout, unit, nets):
    """One terminal map per gate finger, from the unit's own gates and diffusion pieces."""
    cell_activ = flat_region(layout, unit.cell, tech.ACTIV).transformed(unit.trans)
    cell_poly = flat_region(layout, unit.cell, tech.GATPOLY).transformed(unit.trans)
    pieces = (cell_activ - cell_poly).merged()
    elements = []
    for finger in (cell_activ & cell_poly).merged().each():
        box = finger.bbox()
        gate = nets.probe(("poly",), finger)
        if gate is None:
            raise UnitProblem(f"has a gate at {box.left} {box.bottom} on no conductor")
        sides = list(pieces.interacting(db.Region(finger)).each())
        if len(sides) != 2:
            raise UnitProblem(f"has a gate at {box.left} {box.bottom} with {len(sides)} diffusion sides, not 2")
        diffusions = [nets.probe(DIFFUSIONS, side) for side in sides]
        if None in diffusions:
            raise UnitProblem(f"has a diffusion beside the gate at {box.left} {box.bottom} on no conductor")
        elements.append({"d": diffusions[0], "g": gate, "s": diffusions[1]})
    if not elements:
        raise UnitProblem("has no gate")
    return elements


def trace_cap(layout, unit, nets):
    """The plates over and under each MIM area of the unit."""
    elements = []
    for mim in unit.area.merged().each():
        # the top plate stops short of the MIM edge, so both plates are probed at the middle
        middle = db.Polygon(db.Box(mim.bbox().center(), mim.bbox().center()).enlarged(2, 2))
        top = nets.probe(("TopMetal1",), middle)
        bottom = nets.probe(("Metal5",), middle)
        if top is None or bottom is None:
            box = mim.bbox()
            raise UnitProblem(f"has a MIM at {box.left} {box.bottom} without both plates")
        elements.append({"p": top, "n": bottom})
    return elements


def trace_rppd(layout, unit, nets):
    """The poly heads at both ends of each resistor body of the unit."""
    poly = (flat_region(layout, unit.cell, tech.GATPOLY)
            - flat_region(layout, unit.cell, tech.POLYRES)).transformed(unit.trans).merged()
    elements = []
    for body in unit.area.merged().each():
        heads = list(poly.interacting(db.Region(body)).each())
        box = body.bbox()
        if len(heads) != 2:
            raise UnitProblem(f"has a resistor at {box.left} {box.bottom} with {len(heads)} heads, not 2")
        ends = [nets.probe(("poly",), head) for head in heads]
        if None in ends:
            raise UnitProblem(f"has a resistor at {box.left} {box.bottom} with a head on no conductor")
        elements.append({"p": ends[0], "n": ends[1]})
    return elements


TRACERS = {
    "sg13_lv_nmos": trace_mos,
    "sg13_lv_pmos": trace_mos,
    "cap_cmim": trace_cap,
    "rppd": trace_rppd,
}


def variants(terminals, device):
    yield terminals
    pair = SWAPPABLE.get(device)
    if pair is not None:
        a, b = pair
        yield {**terminals, a: terminals[b], b: terminals[a]}


def describe(element, request):
    pair = SWAPPABLE.get(request.device, ())
    parts = [f"{terminal} {element[terminal].text()}" for terminal in request.terminal_order()
             if terminal not in pair]
    if pair:
        names = sorted(element[terminal].text() for terminal in pair)
        parts.append(f"{'/'.join(pair)} {' '.join(names)}")
    return ", ".join(parts)


def dummy_text(dummy, request):
    """`d g s on VSS` or `p on TOP, n on VSS`, in terminal order."""
    groups = {}
    for terminal in request.terminal_order():
        groups.setdefault(dummy[terminal], []).append(terminal)
    return ", ".join(f"{' '.join(terminals)} on {net}" for net, terminals in groups.items())


def identify(elements, request, group=None):
    dummy = request.dummy_terminals(group)
    # an unmatched group has no dummies, so a device of it on the dummy's nets is that device
    can_be_dummy = group is None or group.matched
    if can_be_dummy and all(element[t].names == {dummy[t]} for element in elements for t in dummy):
        return DUMMY
    clusters = {net.cluster for element in elements for net in element.values()}
    if len(clusters) == 1:
        net = next(iter(elements[0].values()))
        raise UnitProblem(f"has every terminal on {net.text()} where a dummy has {dummy_text(dummy, request)}")

    order = request.terminal_order()
    letters = set()
    for element in elements:
        named = {}
        for terminal in order:
            names = element[terminal].names
            if len(names) == 1:
                named[terminal] = next(iter(names))
        found = {letter for letter, terminals in request.devices.items()
                 if len(named) == len(order)
                 and any(named == variant for variant in variants(terminals, request.device))}
        if len(found) != 1:
            what = "no device" if not found else f"devices {' and '.join(sorted(found))}"
            raise UnitProblem(f"matches {what} ({describe(element, request)})")
        letters |= found
    if len(letters) != 1:
        raise UnitProblem(f"has gates of devices {' and '.join(sorted(letters))}")
    return letters.pop()


# CELL

@dataclass
class BuiltCell:
    request: CellRequest
    units: list
    centre2: tuple           # doubled array centre (x, y)
    layout: db.Layout = None
    top: db.Cell = None
    nets: object = None


def read_top(folder, name):
    """The layout of FOLDER/NAME.gds and its top cell NAME."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise CannotRun(f"no {path.name} in {folder}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path.name} does not read as a layout: {str(error).splitlines()[0]}") from None
    top = layout.cell(name)
    if top is None:
        raise CannotRun(f"{path.name} has no cell {name}")
    if top.parent_cells():
        raise CannotRun(f"{name} is not a top cell in {path.name}")
    return layout, top


def load_cell(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CannotRun(f"no cell folder {folder}")
    try:
        request = load_request(folder / "request.yaml")
    except RequestError as error:
        raise CannotRun(f"request.yaml: {error}") from None
    if request.device not in TRACERS:
        raise CannotRun(f"terminal tracing for {request.device} is not written yet")

    layout, top = read_top(folder, request.name)

    units = find_units(layout, top, request.device)
    if not units:
        raise CannotRun(f"{request.name} holds no units")
    nets = Nets(layout, top)
    groups = {group.name: group for group in request.groups}
    for unit in units:
        if unit.area.is_empty():
            unit.problem = "has no defining area"
            continue
        try:
            unit.letter = identify(TRACERS[request.device](layout, unit, nets), request, groups.get(unit.group))
        except UnitProblem as error:
            unit.problem = str(error)

    box = db.Box()
    for unit in units:
        box += unit.area.bbox()
    centre2 = (box.left + box.right, box.bottom + box.top)
    return BuiltCell(request, units, centre2, layout, top, nets)


# FIGURES

def number(value):
    value = Fraction(value)
    if value.denominator == 1:
        return str(value.numerator)
    return f"{float(value):.6g}"


def unit_problems(units):
    problems = []
    for unit in sorted(units, key=lambda u: (u.y, u.x)):
        if unit.problem is not None:
            problems.append(f"{unit.where()} {unit.problem}")
        elif unit.carried is None:
            problems.append(f"{unit.where()} carries no device property")
        elif unit.carried != unit.letter:
            made = "a dummy" if unit.letter == DUMMY else unit.letter
            problems.append(f"{unit.where()} carries {unit.carried} but its nets make it {made}")
    return problems


def group_problems(cell):
    """Units of a row cell whose group property is missing or is not their device's group."""
    request = cell.request
    if not request.is_row_cell():
        return []
    names = [group.name for group in request.groups]
    problems = []
    for unit in sorted(cell.units, key=lambda u: (u.y, u.x)):
        if unit.group is None:
            problems.append(f"{unit.where()} carries no group property")
        elif unit.group not in names:
            problems.append(f"{unit.where()} carries group {unit.group}, which the request does not have")
        elif unit.letter not in (None, DUMMY) and request.group_of(unit.letter).name != unit.group:
            problems.append(f"{unit.where()} carries group {unit.group} but its device {unit.letter} is in "
                            f"group {request.group_of(unit.letter).name}")
    return problems


def centroids(units, letters, centre2):
    """Each letter's area-weighted centroid and its offset from the doubled centre `centre2`.

    Returns (letter, off the centre, offset) worst first, the figures by letter, and the letters
    with no area."""
    cx2, cy2 = centre2
    found = []
    figures = {}
    empty = []
    for letter in letters:
        a2 = mx6 = my6 = 0
        for unit in units:
            if unit.letter == letter:
                moments = region_moments(unit.area)
                a2, mx6, my6 = a2 + moments[0], mx6 + moments[1], my6 + moments[2]
        if a2 == 0:
            empty.append(letter)
            continue
        # offsets times 12 A
        x_error = 2 * mx6 - 3 * a2 * cx2
        y_error = 2 * my6 - 3 * a2 * cy2
        offset = (Fraction(x_error, 6 * a2), Fraction(y_error, 6 * a2))
        figures[letter] = {"centroid": (Fraction(mx6, 3 * a2), Fraction(my6, 3 * a2)), "offset": offset}
        found.append((letter, x_error != 0 or y_error != 0, offset))
    found.sort(key=lambda g: (-(g[2][0] ** 2 + g[2][1] ** 2), g[0]))
    return found, figures, empty


def centroid_text(found, figures, centre2):
    parts = [f"{letter} at {number(figures[letter]['centroid'][0])} {number(figures[letter]['centroid'][1])}"
             f" dx {number(dx)} dy {number(dy)}" for letter, _, (dx, dy) in found]
    return (", ".join(parts) + f" (dbu, array centre {number(Fraction(centre2[0], 2))} "
                               f"{number(Fraction(centre2[1], 2))})")


def check_centroid(cell):
    """Every matched device's centroid on its array's centre: the whole array of a plain request,
    and in a row cell the units of the device's own group, its dummies included."""
    request = cell.request
    problems = unit_problems(cell.units) + group_problems(cell)
    if not request.is_row_cell():
        found, figures, empty = centroids(cell.units, request.devices, cell.centre2)
        problems += [f"{letter} has no area" for letter in empty]
        off = [letter for letter, missed, _ in found if missed]
        if off:
            problems.append(f"off the centre: {', '.join(off)}")
        text = "; ".join(problems + [centroid_text(found, figures, cell.centre2)])
        return Result("centroid", not problems, text, figures)

    unmatched = [group.name for group in request.groups if not group.matched]
    if len(unmatched) == len(request.groups):
        return Result("centroid", False, f"nothing to judge: no group is matched ({', '.join(unmatched)})")
    texts = []
    figures = {}
    for group in request.groups:
        if not group.matched:
            continue
        members = [unit for unit in cell.units if unit.group == group.name]
        if not members:
            problems.append(f"group {group.name} has no units")
            continue
        box = db.Box()
        for unit in members:
            box += unit.area.bbox()
        centre2 = (box.left + box.right, box.bottom + box.top)
        found, mine, empty = centroids(members, group.devices, centre2)
        figures.update(mine)
        problems += [f"{letter} has no area in group {group.name}" for letter in empty]
        off = [letter for letter, missed, _ in found if missed]
        if off:
            problems.append(f"off the centre of group {group.name}: {', '.join(off)}")
        texts.append(f"group {group.name}: {centroid_text(found, mine, centre2)}")
    if unmatched:
        texts.append(f"not matched, so held to no centroid: {', '.join(unmatched)}")
    return Result("centroid", not problems, "; ".join(problems + texts), figures)


ORDINALS = ("first", "second", "third", "fourth", "fifth")


def ordinal(k):
    return ORDINALS[k] if k < len(ORDINALS) else f"{k + 1}th"


def dummy_only(letters):
    return all(letter == DUMMY for letter in letters)


def grid_rows(found, grid):
    """(grid row -> y, ys that fit no grid row, y of grid row 0, row step) of the found rows.

    The found rows on the most common step between neighbours are laid on the grid where most of
    them agree with it in holding only dummies or not, then where they hold the most units.
    """
    ys = sorted(found)
    steps = Counter(b - a for a, b in zip(ys, ys[1:]))
    step = min(steps, key=lambda s: (-steps[s], s)) if steps else None
    if step is None:
        on = ys
    else:
        classes = {}
        for y in ys:
            classes.setdefault((y - ys[0]) % step, []).append(y)
        on = max(classes.values(), key=lambda c: (sum(len(found[y]) for y in c), -c[0]))
    index = {y: 0 if step is None else (y - on[0]) // step for y in on}

    best = None
    for offset in range(-index[on[-1]], len(grid)):
        placed = {index[y] + offset: y for y in on if 0 <= index[y] + offset < len(grid)}
        agree = sum(dummy_only(grid[r]) == dummy_only(unit.letter for unit in found[y]) for r, y in placed.items())
        score = (agree, sum(len(found[y]) for y in placed.values()))
        if best is None or score > best[0]:
            best = (score, offset, placed)
    _, offset, placed = best
    extra = sorted(set(ys) - set(placed.values()))
    base = None if step is None else on[0] - offset * step
    return placed, extra, base, step


def unit_text(unit):
    if unit.letter is None:
        return f"is not known to be a dummy, it {unit.problem}"
    return f"is {unit.letter}, not a dummy"


def row_problems(units, grid):
    """The rows of `units` against `grid`: every row is there, a dummy row holds only dummies,
    and every other row has as many dummies at each end as the grid."""
    found = {}
    for unit in units:
        found.setdefault(unit.y, []).append(unit)
    for row in found.values():
        row.sort(key=lambda u: u.x)
    placed, extra, base, step = grid_rows(found, grid)

    problems = []
    for r, expected in enumerate(grid):
        if r not in placed:
            where = "" if base is None else f" at y {base + r * step}"
            problems.append(f"row {r} of the grid ({expected}) is missing{where}")
            continue
        y = placed[r]
        row = found[y]
        if dummy_only(expected):
            if len(row) != len(expected):
                problems.append(f"dummy row at y {y} holds {len(row)} units where the grid has {len(expected)}")
            for unit in row:
                if unit.letter != DUMMY:
                    problems.append(f"dummy row at y {y}: unit at x {unit.x} {unit_text(unit)}")
            continue
        if dummy_only(unit.letter for unit in row):
            problems.append(f"row at y {y} holds only dummies where the grid has {expected}")
            continue
        lead = len(expected) - len(expected.lstrip(DUMMY))
        trail = len(expected) - len(expected.rstrip(DUMMY))
        ends = [(ordinal(k), row[k]) for k in range(min(lead, len(row)))]
        ends += [("last" if k == 0 else f"{ordinal(k)} last", row[-1 - k]) for k in range(min(trail, len(row)))]
        for position, unit in ends:
            if unit.letter != DUMMY:
                problems.append(f"row at y {y}: {position} unit at x {unit.x} {unit_text(unit)}")
    for y in extra:
        problems.append(f"row at y {y} is not in the request's grid of {len(grid)} rows")
    return problems


def rows_text(grid, dummies):
    if not dummies:
        return f"{len(grid)} row{'s' if len(grid) > 1 else ''} as in the request, without dummies"
    ends = f"{dummies} dumm{'ies' if dummies > 1 else 'y'} at each end"
    dummy_rows = sum(dummy_only(row) for row in grid)
    if len(grid) == 1:
        return f"1 row as in the request, with {ends}"
    if dummy_rows:
        return f"{len(grid)} rows as in the request, {dummy_rows} of dummies only, the others with {ends}"
    return f"{len(grid)} rows as in the request, each with {ends}"


def check_dummies(cell):
    """The rows of units match the request's grid. In a row cell each group's rows are judged
    apart, and an unmatched group holds no dummy at all and every unit of it is known by its nets,
    which the centroid check does not judge there."""
    request = cell.request
    if not request.is_row_cell():
        if request.dummies == 0:
            return Result("dummies", False, "cannot run: the request asks for no dummies")
        problems = row_problems(cell.units, request.grid())
        if problems:
            return Result("dummies", False, "; ".join(problems))
        return Result("dummies", True, rows_text(request.grid(), request.dummies))

    problems = group_problems(cell)
    texts = []
    for group in request.groups:
        members = [unit for unit in cell.units if unit.group == group.name]
        if not members:
            problems.append(f"group {group.name} has no units")
            continue
        grid = group.grid(request.device)
        found = row_problems(members, grid)
        if not group.matched:
            found += [f"{unit.where()} is a dummy, where an unmatched group has none"
                      for unit in sorted(members, key=lambda u: (u.y, u.x)) if unit.letter == DUMMY]
            found += unit_problems([unit for unit in members if unit.letter != DUMMY])
        problems += [f"group {group.name}: {problem}" for problem in found]
        texts.append(f"group {group.name}: {rows_text(grid, group.dummies)}")
    if problems:
        return Result("dummies", False, "; ".join(problems))
    return Result("dummies", True, "; ".join(texts))


# CURRENT DENSITY

@dataclass
class Terminal:
    contacts: db.Region      # from the strip, head or gate to its Metal1
    current: float | None    # its share of the net's current; None where the unit is not known
    kind: str                # strip, gate or head


def unit_terminals(layout, unit, nets, request):
    """The strips, Rppd heads and gates of one unit, each with the contacts to its Metal1 and
    its share of its net's current (request.strip_current)."""
    contacts = flat_region(layout, unit.cell, tech.CONT).transformed(unit.trans)
    parts = []               # (terminals it may be, conductor, region, bordered, fingers, kind)
    if request.device in MOS:
        activ = flat_region(layout, unit.cell, tech.ACTIV).transformed(unit.trans)
        poly = flat_region(layout, unit.cell, tech.GATPOLY).transformed(unit.trans)
        gates = (activ & poly).merged()
        fingers = gates.count()
        for piece in (activ - poly).merged().each():
            region = db.Region(piece)
            parts.append((("d", "s"), DIFFUSIONS, region, gates.interacting(region).count(), fingers, "strip"))
        for piece in (poly - activ).merged().each():
            parts.append((("g",), ("poly",), db.Region(piece), 0, fingers, "gate"))
    elif request.device == "rppd":
        poly = (flat_region(layout, unit.cell, tech.GATPOLY)
                - flat_region(layout, unit.cell, tech.POLYRES)).transformed(unit.trans).merged()
        for head in poly.interacting(unit.area).each():
            parts.append((("p", "n"), ("poly",), db.Region(head), 1, 1, "head"))

    found = []
    for choices, conductors, region, bordered, fingers, kind in parts:
        cuts = contacts.interacting(region)
        if cuts.is_empty():
            continue
        traced = nets.probe(conductors, next(region.each()))
        names = traced.names if traced is not None else frozenset()
        found.append(Terminal(cuts, terminal_current(request, unit.letter, choices, names, bordered, fingers), kind))
    return found


def terminal_current(request, letter, choices, names, bordered, fingers):
    """The share of a strip on a net labelled `names`, for the terminal of `choices` on that
    net that carries most. None where the unit or the terminal is not known."""
    if letter == DUMMY:
        return 0.0
    if letter is None:
        return None
    shares = [strip_current(request, letter, terminal, bordered, fingers)
              for terminal in choices if request.devices[letter][terminal] in names]
    return max(shares) if shares else None


def clusters(cuts, space=tech.VIA_SPACE):
    """Cuts grouped into junctions: cuts closer than `space` belong together."""
    return [cuts.interacting(db.Region(junction))
            for junction in cuts.sized((space + 1) // 2 + 1).merged().each()]


def strip_pieces(metal1, contacts, via1, terminals, hole):
    """Metal1 pieces of one net inside the ring's hole that carry only their strips' shares.

    A piece holds strips and reaches the rest of the net by one way at most (one Via1 junction,
    its join to the metal outside the hole, or a contact that is no strip's), so no more current
    passes it than its strips carry together. Returns (piece, current, its Via1 cuts).
    """
    inside = (metal1 & hole).merged() if hole is not None else metal1
    outside = metal1 - inside
    junctions = clusters(via1)
    pieces = []
    for polygon in inside.each():
        piece = db.Region(polygon)
        held = [terminal for terminal in terminals if not terminal.contacts.interacting(piece).is_empty()]
        if not held or any(terminal.current is None for terminal in held):
            continue
        own = db.Region()
        for terminal in held:
            own += terminal.contacts
        ways = [junction for junction in junctions if not junction.interacting(piece).is_empty()]
        exits = len(ways) + (not (piece.sized(1) & outside).is_empty())
        exits += not contacts.interacting(piece).not_interacting(own).is_empty()
        if exits <= 1:
            pieces.append((piece, sum(terminal.current for terminal in held), ways[0] if ways else db.Region()))
    return pieces


def narrowest(region, need):
    """The narrowest width under `need` in `region` and where it is, or None."""
    found = None
    for pair in region.width_check(need).each():
        if found is None or pair.distance() < found[0]:
            found = (pair.distance(), pair.bbox().center())
    return found


def current_density(nets, currents, terminals=(), hole=None, own=None, expected=None, wiring="wiring"):
    """Each labelled net's wires at least as wide, and its via junctions with as many cuts, as the
    current they carry needs (SG13G2 Process Specification, section 2.15), on every metal and cut
    layer the net reaches. A layer with no limit in `tech` fails the net.

    A strip (a MOS unit's diffusion strip or gate, a Rppd head) and its contacts carry the strip's
    share of the net's declared current (request.strip_current). So does a Metal1 piece inside
    the ring's hole that holds strips and leaves them by one way only, with the Via1 cuts of that
    way, at the sum of its strips' shares. Everything else carries the whole current. Problems
    are reported worst first, by the share of the width or cuts that is missing.

    With `own` (layer name -> region) only the shapes inside it are judged, while the nets are
    traced through the whole layout. `expected` names the nets that must be found, every net of
    `currents` unless given.
    """
    circuit = nets.extractor.netlist().top_circuit()
    if circuit is None:
        return Result("current_density", False, "cannot run: the layout has no nets")
    by_name = {}
    for net in circuit.each_net():
        for name in nets.names.get(net.cluster_id, ()):
            by_name.setdefault(name, []).append(net)
    problems = []
    for name in sorted(set(by_name) - set(currents)):
        problems.append((2.0, f"{name} has no declared current"))
    for name in sorted(set(currents if expected is None else expected) - set(by_name)):
        if name in nets.stray:
            point = nets.stray[name]
            problems.append((2.0, f"{name} has its label at {point.x} {point.y} on no metal"))
        elif expected is None:
            problems.append((2.0, f"{name} has a declared current but no label"))
        else:
            problems.append((2.0, f"{name} has no label"))

    def width(region, layer, current, where=""):
        need = tech.wire_width(layer, current)
        found = narrowest(region, need)
        if found is not None:
            at = f" at {found[1].x} {found[1].y}" if where else ""
            problems.append(((need - found[0]) / need,
                             f"{name} has {layer} {found[0]} wide{at} where {where}{current * 1e3:.4g} mA needs {need}"))

    def cuts(found, layer, current, where=""):
        need = tech.cut_count(layer, current)
        count = found.count()
        if count < need:
            centre = found.bbox().center()
            problems.append(((need - count) / need, f"{name} has {count} {layer} cuts at {centre.x} {centre.y} "
                                                    f"where {where}{current * 1e3:.4g} mA needs {need}"))

    def shapes(net, layer, region):
        found = nets.extractor.shapes_of_net(net, region, True)
        return found if own is None else found & own.get(layer, db.Region())

    judged = []
    layers = set()
    for name in sorted(set(currents) & set(by_name)):
        current = currents[name]
        unlimited = set()
        count = 0
        for net in by_name[name]:
            metal = {layer: shapes(net, layer, nets.layers[layer]).merged() for layer, _, _ in METALS}
            found = {layer: shapes(net, layer, nets.cut_layers[layer]).merged() for layer, _, _ in CUTS}
            unlimited |= {layer for layer, region in metal.items()
                          if not region.is_empty() and layer not in tech.LINE_CURRENT}
            unlimited |= {layer for layer, region in found.items()
                          if not region.is_empty() and layer not in tech.CUT_CURRENT}
            mine = [terminal for terminal in terminals if not terminal.contacts.interacting(found["Cont"]).is_empty()]
            pieces = strip_pieces(metal["Metal1"], found["Cont"], found["Via1"], mine, hole)

            # WIRES
            for layer, _, _ in METALS:
                wires = metal[layer]
                if wires.is_empty() or layer in unlimited:
                    continue
                if layer == "Metal1":
                    for piece, carried, _ in pieces:
                        width(piece, layer, min(current, carried), "the strips' share of ")
                        wires -= piece
                width(wires, layer, current)
                count += metal[layer].count()
                layers.add(layer)

            # CUTS
            for layer, _, _ in CUTS:
                if found[layer].is_empty() or layer in unlimited:
                    continue
                count += found[layer].count()
                layers.add(layer)
                rest = found[layer]
                if layer == "Cont":
                    for terminal in mine:
                        if terminal.current is not None:
                            cuts(terminal.contacts, "Cont", min(current, terminal.current),
                                 f"the {terminal.kind}'s share of ")
                            rest = rest.not_interacting(terminal.contacts)
                for junction in clusters(rest, JUNCTION_SPACE.get(layer, tech.VIA_SPACE)):
                    carried = [min(current, share) for piece, share, cut in pieces
                               if layer == "Via1" and not cut.interacting(junction).is_empty()]
                    if carried:
                        cuts(junction, layer, carried[0], "the strips' share of ")
                    else:
                        cuts(junction, layer, current)
        problems += [(2.0, f"cannot judge {name} on {layer}") for layer in sorted(unlimited)]
        if count:
            judged.append(name)
        elif not unlimited:
            problems.append((2.0, f"{name} has no {wiring} to judge"))

    figures = {"nets": judged, "layers": [layer for layer, _, _ in METALS + CUTS if layer in layers]}
    if problems:
        problems.sort(key=lambda problem: (-problem[0], problem[1]))
        return Result("current_density", False, "; ".join(text for _, text in problems), figures)
    if not judged:
        return Result("current_density", False, "no labelled net has any wire", figures)
    return Result("current_density", True, f"{len(judged)} nets wide enough for their declared currents, "
                                           f"strips for their shares, on {layer_list(figures['layers'])}", figures)


def layer_list(layers):
    """Judged layers as runs in stack order, such as `Metal1 to Metal3, Cont to Via2`."""
    parts = []
    for stack in ([name for name, _, _ in METALS], [name for name, _, _ in CUTS]):
        run = []
        for name in stack + [None]:
            if name in layers:
                run.append(name)
            elif run:
                parts.append(run[0] if len(run) == 1 else f"{run[0]} to {run[-1]}")
                run = []
    return ", ".join(parts)


def ring_hole(layout, top):
    """The hole of the innermost closed tap ring around every device, or None."""
    activ = flat_region(layout, top, tech.ACTIV).merged()
    gatpoly = flat_region(layout, top, tech.GATPOLY)
    devices = device_areas(layout, top, activ, gatpoly)
    best = None
    for polygon in activ.not_interacting(gatpoly).each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if (devices - hole).is_empty() and (best is None or hole.area() < best.area()):
            best = hole
    return best


def check_current_density(cell):
    terminals = []
    for unit in cell.units:
        terminals += unit_terminals(cell.layout, unit, cell.nets, cell.request)
    return current_density(cell.nets, cell.request.currents, terminals, ring_hole(cell.layout, cell.top))


# BLOCK

def name_from_cells(nets, layout, top, block, routed):
    """Name the `routed` block nets that carry no label of the top cell by the port labels of the
    cells they join, through the request's map of instance ports to block nets. A cell placed more
    than once cannot tell its instances apart, so its ports name nothing. Returns the cells that
    name nothing for that reason."""
    instances = {}
    for name, instance in block.instances.items():
        instances.setdefault(instance.cell, []).append(name)
    shared = set()
    for placed in top.each_inst():
        cell = placed.cell
        owners = instances.get(cell.name, [])
        if len(owners) != 1:
            shared.add(cell.name)
            continue
        for layer, _, text_layer in METALS:
            index = layout.find_layer(*text_layer)
            if index is None:
                continue
            for text in db.Texts(cell.shapes(index)).transformed(placed.cplx_trans).each():
                try:
                    net_name = block.net_of(owners[0], text.string)
                except KeyError:
                    continue
                if net_name not in routed:
                    continue
                net = nets.extractor.probe_net(nets.layers[layer], text.position())
                if net is not None:
                    nets.names.setdefault(net.cluster_id, set()).add(net_name)
    return sorted(shared)


def check_block(request_path, folder):
    """The block's own wiring of every net it routes, at the block net's declared current.

    The nets are traced through the whole flattened layout and named by the top cell's labels and
    by the port labels of the cells they join. A net that joins two or more instances must have
    block wiring, a port or probed net must have its label, and only the top cell's own shapes are
    judged, because each cell's wiring is judged by the cell's own check at the cell's currents.
    """
    try:
        block = load_block(request_path)
    except RequestError as error:
        return Result("current_density", False, f"cannot run: {request_path}: {error}")
    try:
        layout, top = read_top(folder, block.name)
    except CannotRun as error:
        return Result("current_density", False, f"cannot run: {error}")
    labelled = list(block.ports) + list(block.labels)
    routed = {net for net, pins in block.nets.items() if len({instance for instance, _ in pins}) > 1}
    nets = Nets(layout, top, own_labels=True)
    shared = name_from_cells(nets, layout, top, block, set(block.nets) - set(labelled))
    own = {}
    for name, drawing, _ in METALS + CUTS:
        index = layout.find_layer(*drawing)
        own[name] = db.Region() if index is None else db.Region(top.shapes(index))

    # NETS INSIDE ONE CELL
    # Such a net may still carry a pin's access bar of block wiring, which is judged; without one it
    # is left out by name.
    inside = []
    circuit = nets.extractor.netlist().top_circuit()
    for net_name in sorted(set(block.currents) - routed - set(labelled)):
        clusters = [net for net in (circuit.each_net() if circuit else ()) if net_name in
                    nets.names.get(net.cluster_id, ())]
        if not any(not (nets.extractor.shapes_of_net(net, nets.layers[layer], True) & own[layer]).is_empty()
                   for net in clusters for layer, _, _ in METALS):
            inside.append(net_name)
            for net in clusters:
                nets.names[net.cluster_id].discard(net_name)
    currents = {net: current for net, current in block.currents.items() if net not in inside}
    result = current_density(nets, currents, own=own, expected=labelled, wiring="block wiring")
    missing = sorted(routed - set(labelled) - set(result.figures.get("nets", [])))
    if result.passed and missing:
        result = Result("current_density", False, "no block wiring found for nets that join two or more "
                        f"cells: {', '.join(missing)}", result.figures)
    if not result.passed:
        return result

    # NOT JUDGED
    unnamed = set()
    for name, _, _ in METALS:
        for polygon in own[name].merged().each():
            traced = nets.probe((name,), polygon)
            if traced is not None and not traced.names:
                unnamed.add(traced.cluster)
    entries = read_yaml(request_path)["nets"]
    implied = sorted(name for name in result.figures["nets"] if "current" not in entries[name])
    text = (f"{block.name}: {len(result.figures['nets'])} nets of block wiring wide enough for their "
            f"declared currents, on {layer_list(result.figures['layers'])}")
    if implied:
        text += f"; judged at 0 A, since the request gives them no current: {', '.join(implied)}"
    if inside:
        text += f"; inside one cell with no block wiring: {', '.join(inside)}"
    if shared:
        text += f"; placed more than once, so their ports name no net: {', '.join(shared)}"
    if unnamed:
        return Result("current_density", False, f"{len(unnamed)} pieces of block wiring belong to no net of the "
                                                f"request, so they are not judged; {text}", result.figures)
    return Result("current_density", True, text, result.figures)


# RING

TIE_REACH = 6000             # LU.c1, LU.d: no tap Activ farther than this from a contact


def device_areas(layout, top, activ, gatpoly):
    return ((gatpoly & activ) + flat_region(layout, top, tech.POLYRES) + flat_region(layout, top, tech.MIM)).merged()


def expected_rings(request):
    """(kind, net) of each ring the request asks for, innermost first."""
    if request.guard_ring == "double":
        return [("ptap", request.bulk), ("ntap", request.guard_net)]
    if request.guard_ring in ("ptap", "ntap"):
        return [(request.guard_ring, request.bulk)]
    return []


def ring_sides(ring):
    """The four sides of a rectangular ring, as regions, named."""
    outer = ring.bbox()
    holes = [db.Polygon([point for point in ring.each_point_hole(0)])] if ring.holes() else []
    inner = holes[0].bbox() if holes else outer
    whole = db.Region(ring)
    return {
        "bottom": whole & db.Region(db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
        "top": whole & db.Region(db.Box(outer.left, inner.top, outer.right, outer.top)),
        "left": whole & db.Region(db.Box(outer.left, inner.bottom, inner.left, inner.top)),
        "right": whole & db.Region(db.Box(inner.right, inner.bottom, outer.right, inner.top)),
    }


def well_problems(kind, tap, hole, holds_devices, nwell):
    """An ntap ring lies in NWell at least NW.e inside its edges (SG13G2 Layout Rules, section 5.1),
    and so does the hole of one that holds the devices, while the outer ring of a double ring has a
    well of its own. A ptap ring lies outside NWell."""
    if kind == "ptap":
        covered = tap & nwell
        if covered.is_empty():
            return []
        box = covered.bbox()
        return [f"the ptap ring at {box.left} {box.bottom} lies in NWell"]
    problems = []
    bare = tap - nwell
    if not bare.is_empty():
        box = bare.bbox()
        problems.append(f"the ntap ring at {box.left} {box.bottom} lies outside NWell")
    short = list(nwell.enclosing_check(tap, tech.NWELL_TIE_ENC).each())
    if short:
        # reported at the middle of the short ring edge
        least = min(short, key=lambda pair: (pair.distance(), pair.second.bbox().center().x,
                                             pair.second.bbox().center().y))
        middle = least.second.bbox().center()
        problems.append(f"NWell encloses the ntap ring by {least.distance()} at {middle.x} {middle.y} "
                        f"where NW.e needs {tech.NWELL_TIE_ENC}")
    if holds_devices:
        open_hole = hole - nwell
        if not open_hole.is_empty():
            box = open_hole.bbox()
            problems.append(f"the ntap ring's hole at {box.left} {box.bottom} lies outside NWell")
    return problems


def rings(layout, top, nets, wanted):
    """Each wanted ring is one tap polygon with one hole around every device (or the ring inside
    it), contacts on all four sides within TIE_REACH of every point, Metal1 on its net, and the
    well its kind needs. Every PMOS gate lies in NWell and every NMOS gate outside it."""
    activ = flat_region(layout, top, tech.ACTIV).merged()
    gatpoly = flat_region(layout, top, tech.GATPOLY)
    psd = flat_region(layout, top, tech.PSD)
    nwell = flat_region(layout, top, tech.NWELL).merged()
    contacts = flat_region(layout, top, tech.CONT)
    metal1 = flat_region(layout, top, tech.METAL1)
    devices = device_areas(layout, top, activ, gatpoly)
    taps = activ.not_interacting(gatpoly)
    found = {"ptap": taps.inside(psd), "ntap": taps.outside(psd)}
    if devices.is_empty():
        return ["cannot run: the cell has no devices"], []
    problems = []
    gates = (gatpoly & activ).merged()
    pmos = (gates & psd) - nwell
    if not pmos.is_empty():
        box = pmos.bbox()
        problems.append(f"a PMOS gate at {box.left} {box.bottom} lies outside NWell")
    nmos = (gates - psd) & nwell
    if not nmos.is_empty():
        box = nmos.bbox()
        problems.append(f"an NMOS gate at {box.left} {box.bottom} lies in NWell")
    notes = []
    inside = devices
    for kind, net in wanted:
        closed = [polygon for polygon in found[kind].each() if polygon.holes() > 0]
        if not closed:
            problems.append(f"no closed {kind} ring")
            continue
        if len(closed) > 1:
            problems.append(f"{len(closed)} closed {kind} rings where one is asked for")
            continue
        ring = closed[0]
        if ring.holes() != 1:
            problems.append(f"the {kind} ring has {ring.holes()} holes, not 1")
            continue
        hole = db.Region(db.Polygon([point for point in ring.each_point_hole(0)]))
        outside = inside - hole
        if not outside.is_empty():
            box = outside.bbox()
            what = "a device" if inside is devices else "the inner ring"
            problems.append(f"{what} at {box.left} {box.bottom} lies outside the {kind} ring")
        tap = db.Region(ring)
        cuts = contacts & tap
        bare = [side for side, region in ring_sides(ring).items() if (cuts & region).is_empty()]
        if bare:
            problems.append(f"the {kind} ring has no contacts on its {' and '.join(bare)} side")
        far = tap - cuts.sized(TIE_REACH)
        if not far.is_empty():
            box = far.bbox()
            problems.append(f"the {kind} ring at {box.left} {box.bottom} is over {TIE_REACH} from a contact")
        covered = (metal1 & tap).merged()
        names = set()
        for polygon in covered.each():
            traced = nets.probe(("Metal1",), polygon)
            if traced is not None:
                names |= traced.names
        if net not in names:
            problems.append(f"the {kind} ring's Metal1 reaches no {net} label")
        problems += well_problems(kind, tap, hole, inside is devices, nwell)
        well = ""
        if kind == "ntap":
            well = ", in NWell with its hole" if inside is devices else ", in NWell"
        notes.append(f"{kind} ring on {net}: closed, {cuts.count()} contacts on 4 sides{well}")
        inside = tap
    return problems, notes


def check_ring(cell):
    wanted = expected_rings(cell.request)
    if not wanted:
        return Result("ring", False, "cannot run: the request asks for no guard ring")
    problems, notes = rings(cell.layout, cell.top, cell.nets, wanted)
    if problems:
        return Result("ring", False, "; ".join(problems))
    return Result("ring", True, "; ".join(notes) + ", every device inside")


# RUN

RUNNERS = {"centroid": check_centroid, "dummies": check_dummies, "current_density": check_current_density,
           "ring": check_ring}


def run(folder, names=CHECKS):
    try:
        cell = load_cell(folder)
    except CannotRun as error:
        return [Result(name, False, f"cannot run: {error}") for name in names]
    return [RUNNERS[name](cell) for name in names]


def left_out(request):
    """Checks that have nothing to judge in a cell of `request`, each with the reason."""
    if not any(group.matched for group in request.groups):
        return {"centroid": f"{request.name} holds no matched group"}
    return {}


def applicable(folder):
    """The checks left out for the request in `folder`, none where it does not read, so that every
    check then runs and fails on it."""
    try:
        request = load_request(Path(folder) / "request.yaml")
    except RequestError:
        return {}
    return left_out(request)
