import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from genmatch.extracted import NetlistError, statements

BUDGET_UM2 = 3600.0     # the plan's stretch limit for the discriminator block
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


class AreaError(Exception):
    """A size or an instance list could not be read."""


def lef_size(path, macro):
    """(width, height) in um from the SIZE line of MACRO in the LEF at `path`."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no LEF {path}")
    lines = path.read_text().splitlines()
    macros = [line.split()[1] for line in lines if line.split()[:1] == ["MACRO"] and len(line.split()) > 1]
    if macros != [macro]:
        raise AreaError(f"{path} defines the macros {macros}, expected {macro} alone")
    sizes = [line for line in lines if line.split()[:1] == ["SIZE"]]
    if not sizes:
        raise AreaError(f"{path} has no SIZE line")
    if len(sizes) > 1:
        raise AreaError(f"{path} has {len(sizes)} SIZE lines")
    found = SIZE.match(sizes[0])
    if found is None:
        raise AreaError(f"garbled SIZE line in {path}: {sizes[0].strip()!r}")
    try:
        width, height = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise AreaError(f"garbled SIZE line in {path}: {sizes[0].strip()!r}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise AreaError(f"SIZE in {path} is not a positive finite size: {sizes[0].strip()!r}")
    return width, height


def instances(path, block):
    """{instance: cell} from the X lines of `.subckt BLOCK` in the netlist at `path`."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no netlist {path}")
    try:
        lines = [line for _, line in statements(path.read_text())]
    except NetlistError as error:
        raise AreaError(f"{path}: {error}") from None
    start = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", block]]
    if len(start) != 1:
        raise AreaError(f"{path} holds {len(start)} subcircuits named {block}")
    found = {}
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words[:1] == [".ends"]:
            break
        if not words or not words[0].upper().startswith("X"):
            continue
        cells = [word for word in words[1:] if "=" not in word]
        if not cells or len(words[0]) < 2:
            raise AreaError(f"garbled instance line in {path}: {line.strip()!r}")
        found[words[0][1:]] = cells[-1]
    else:
        raise AreaError(f"{path} has no .ends for {block}")
    if not found:
        raise AreaError(f"{block} in {path} has no instances")
    return found


def table(folder, block=None):
    """The area table of the block built in `folder` as markdown text."""
    folder = Path(folder)
    block = block or folder.name
    block_width, block_height = lef_size(folder / f"{block}.lef", block)
    block_area = block_width * block_height
    by_cell = {}
    for name, cell in instances(folder / f"{block}.spice", block).items():
        by_cell.setdefault(cell, []).append(name)

    # ONE ROW PER CELL
    rows = []
    for cell, names in by_cell.items():
        width, height = lef_size(folder / "cells" / cell / f"{cell}.lef", cell)
        rows.append((cell, sorted(names), width, height, width * height))
    rows.sort(key=lambda row: (-row[4] * len(row[1]), row[0]))
    cells_area = sum(area * len(names) for _, names, _, _, area in rows)
    if cells_area > block_area:
        raise AreaError(f"the cells' {cells_area:.2f} um2 exceed the block outline of {block_area:.2f} um2")

    lines = ["| cell | instances | width (um) | height (um) | area (um2) | share of block |",
             "|---|---|---:|---:|---:|---:|"]
    for cell, names, width, height, area in rows:
        lines.append(f"| {cell} | {', '.join(names)} | {number(width)} | {number(height)} | {area:.2f} | "
                     f"{percent(area * len(names), block_area)} |")
    count = sum(len(names) for _, names, _, _, _ in rows)
    overhead = block_area - cells_area
    lines += [f"| sum of cells | {count} | | | {cells_area:.2f} | {percent(cells_area, block_area)} |",
              f"| outline less the cells | | | | {overhead:.2f} | {percent(overhead, block_area)} |",
              f"| block outline ({block}) | | {number(block_width)} | {number(block_height)} | {block_area:.2f} | 100.0 % |",
              ""]

    # AGAINST THE BUDGET
    lines.append(f"Area is that of one instance, and the share counts every instance. "
                 f"The block outline is {block_area / BUDGET_UM2:.2f} times the budget of {BUDGET_UM2:.0f} um2 "
                 f"({block_area - BUDGET_UM2:+.2f} um2), and the cells alone are "
                 f"{cells_area / BUDGET_UM2:.2f} times it ({cells_area - BUDGET_UM2:+.2f} um2).")
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def percent(part, whole):
    return f"{100 * part / whole:.1f} %"


def write(text, path):
    """Write `path` whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".md")
    try:
        handle.write(text)
        handle.close()
        Path(handle.name).replace(path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genmatch.area",
                                     description="area of each cell of a built block from the LEF SIZE lines")
    parser.add_argument("folder", help="the block's build folder, holding NAME.lef, NAME.spice and cells/")
    parser.add_argument("--block", help="the block's name, by default the folder's name")
    parser.add_argument("--out", help="write the table here instead of printing it")
    args = parser.parse_args(argv)
    try:
        text = table(args.folder, args.block)
    except AreaError as error:
        print(f"area table could not be made: {error}", file=sys.stderr)
        return 2
    if args.out:
        write(text, args.out)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
