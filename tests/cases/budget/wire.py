import sys

import klayout.db as db

METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)


def draw(path, length, width):
    """One Metal1 wire of `length` by `width` um from the origin, labelled A at its left end."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wire")
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, length, width))
    cell.shapes(layout.layer(*METAL1_PIN)).insert(db.DBox(0, 0, width, width))
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("A", width / 2, width / 2))
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]))
