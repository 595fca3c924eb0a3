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


def place(grid, pitch_x, pitch_y):
    """Unit origins on a uniform grid; row 0 is the bottom row."""
    return [Slot(r, c, ch, c * pitch_x, r * pitch_y)
            for r, row in enumerate(grid) for c, ch in enumerate(row)]
