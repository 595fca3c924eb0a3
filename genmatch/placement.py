from dataclasses import dataclass

DUMMY = "D"


class PatternError(ValueError):
    pass


# PATTERNS

def single_row(pattern, dummies=1):
    """One row such as ABBA, padded with dummies at both ends."""
    return with_dummies([pattern], dummies)


def interdigitated(rows, dummies=1):
    """Two or more rows, each padded with dummies at both ends."""
    return with_dummies(list(rows), dummies)


def with_dummies(rows, dummies):
    if not rows:
        raise PatternError("the pattern has no rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or 0 in widths:
        raise PatternError("rows must be non-empty and of equal length")
    if any(DUMMY in row for row in rows):
        raise PatternError(f"'{DUMMY}' is reserved for dummy units")
    pad = DUMMY * dummies
    grid = [pad + row + pad for row in rows]
    require_common_centroid(grid)
    return grid


def ratioed_row(ratio):
    """A 1:N mirror row: the device with an odd count in the middle, the others split evenly.

    {A: 1, B: 4} gives BBABB.
    """
    odd = [name for name, count in ratio.items() if count % 2]
    if len(odd) > 1:
        raise PatternError(f"no common centroid: devices {', '.join(sorted(odd))} have odd unit counts, and the "
                           "ratioed row centres only one")
    middle = odd[0] if odd else min(ratio, key=lambda name: (ratio[name], name))
    half = "".join(name * (ratio[name] // 2) for name in sorted(ratio, key=lambda n: (-ratio[n], n))
                   if name != middle)
    return half + middle * ratio[middle] + half[::-1]


def capacitor_array(ratio, dummies=1):
    """Unit capacitors on an odd by odd grid, one odd-count device at the centre and the rest
    in point-symmetric pairs, smaller devices nearer the centre, in a ring of dummy units.

    {A: 1, B: 2, C: 4, E: 8} gives 5 x 3 units.
    """
    total = sum(ratio.values())
    odd = [name for name, count in ratio.items() if count % 2]
    if len(odd) != 1 or total % 2 == 0:
        raise PatternError("no common centroid: a capacitor array needs exactly one device with an odd count")
    rows = max(r for r in range(1, int(total ** 0.5) + 1, 2) if total % r == 0)
    queue = [name for name in sorted(ratio, key=lambda n: (ratio[n], n)) for _ in range(ratio[name] // 2)]
    return dummy_ring(symmetric_fill(rows, total // rows, odd[0], queue), dummies)


def folded_rows(ratio, count):
    """A MOS ratio in `count` rows of equal length, point-symmetric about the array centre.

    One row is the ratioed row. In more rows the device that row keeps in the middle takes the
    centre and the pairs of units nearest it, and the others follow by increasing count, so
    {A: 1, B: 4, C: 10} in 3 rows gives CCBCC, CBABC and CCBCC. Where the rows or their length
    are even there is no centre unit, and a device of an odd count cannot be centred at all.
    """
    if count == 1:
        return [ratioed_row(ratio)]
    total = sum(ratio.values())
    odd = sorted(name for name, units in ratio.items() if units % 2)
    which = f"device {odd[0]} has an odd unit count" if len(odd) == 1 else \
        f"devices {', '.join(odd)} have odd unit counts"
    if odd and count % 2 == 0:
        raise PatternError(f"no common centroid in {count} rows: {which}, where an even number of rows centres "
                           "only even counts (halve the unit and double every count)")
    if total % count:
        raise PatternError(f"{total} units do not fill {count} rows of equal length")
    length = total // count
    if odd and length % 2 == 0:
        raise PatternError(f"no common centroid in {count} rows of {length} units: {which}, where rows of even "
                           "length centre only even counts")
    if len(odd) > 1:
        raise PatternError(f"no point-symmetric arrangement in {count} rows: {which}, and only one device can "
                           "take the centre unit")
    middle = odd[0] if odd else min(ratio, key=lambda name: (ratio[name], name))
    order = sorted(ratio, key=lambda name: (name != middle, ratio[name], name))
    queue = [name for name in order for _ in range(ratio[name] // 2)]
    return symmetric_fill(count, length, middle if odd else None, queue)


def symmetric_fill(rows, cols, centre, queue):
    """A rows by cols grid with `centre` in the middle cell, where rows and cols are both odd, and
    each name of `queue` on the next pair of cells mirrored through the middle, nearest first."""
    cells = [[None] * cols for _ in range(rows)]
    if centre is not None:
        cells[rows // 2][cols // 2] = centre
    pairs = sorted(((2 * r - rows + 1) ** 2 + (2 * c - cols + 1) ** 2, r, c) for r in range(rows)
                   for c in range(cols) if (r, c) < (rows - 1 - r, cols - 1 - c))
    for (_, r, c), name in zip(pairs, queue):
        cells[r][c] = name
        cells[rows - 1 - r][cols - 1 - c] = name
    if any(None in row for row in cells):
        raise PatternError("the array left cells unfilled")
    return ["".join(row) for row in cells]


def dummy_ring(rows, dummies):
    """Rows padded with dummies at both ends and `dummies` full dummy rows below and above."""
    grid = with_dummies(rows, dummies)
    full = DUMMY * len(grid[0])
    return [full] * dummies + grid + [full] * dummies


def arrange(device, rows, ratio, dummies, ratio_rows=1):
    """The grid of a request: its own rows, a capacitor array, or a ratioed mirror in `ratio_rows` rows.

    Capacitors sit in a ring of dummy units, so every top plate sees the same neighbours.
    """
    if device == "cap_cmim":
        return dummy_ring(list(rows), dummies) if rows is not None else capacitor_array(ratio, dummies)
    if rows is not None:
        return with_dummies(list(rows), dummies)
    return with_dummies(folded_rows(ratio, ratio_rows), dummies)


def letters(grid):
    return sorted({c for row in grid for c in row if c != DUMMY})


def centroid_offsets(grid):
    """Each device's unit-count-weighted centroid relative to the array centre, in half pitches.

    Integers are used throughout so that a centroid is either exactly on the centre or not.
    """
    rows, cols = len(grid), len(grid[0])
    offsets = {}
    for name in letters(grid):
        sx = sy = 0
        for r, row in enumerate(grid):
            for c, ch in enumerate(row):
                if ch == name:
                    sx += 2 * c - (cols - 1)
                    sy += 2 * r - (rows - 1)
        offsets[name] = (sx, sy)
    return offsets


def require_common_centroid(grid):
    off = {name: xy for name, xy in centroid_offsets(grid).items() if xy != (0, 0)}
    if off:
        names = ", ".join(sorted(off))
        raise PatternError(f"no common centroid: device {names} is off the array centre")


# TWIN MAP

def twin_partners(row, first, second):
    """Pair each unit of device `first` with a unit of device `second` in one row.

    Units are taken in order from the left, so ABBA pairs column 0 with 1 and 3 with 2.
    The map comes from the pattern, never from a mirror about the cell axis, which would
    map A onto A in ABBA.
    """
    a = [i for i, ch in enumerate(row) if ch == first]
    b = [i for i, ch in enumerate(row) if ch == second]
    if len(a) != len(b):
        raise PatternError(f"devices {first} and {second} have unequal unit counts in row {row}")
    pairs = []
    free = list(b)
    for col in a:
        nearest = min(free, key=lambda j: (abs(j - col), j))
        free.remove(nearest)
        pairs.append((col, nearest))
    return pairs


@dataclass(frozen=True)
class Slot:
    row: int
    col: int
    device: str          # device letter, or D for a dummy
    x: int               # origin of the unit in database units
    y: int
    group: str | None = None     # the group of a row cell


def place(grid, pitch_x, pitch_y):
    """Unit origins on a uniform grid; row 0 is the bottom row."""
    return [Slot(r, c, ch, c * pitch_x, r * pitch_y)
            for r, row in enumerate(grid) for c, ch in enumerate(row)]
