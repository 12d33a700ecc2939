import argparse
import pathlib

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)

ROWS = 4
COLUMNS = 4

# CELL GRID
# x runs along the word lines with the cell centred on x = 0, y along the bitlines.
# Odd rows are mirrored in y and odd columns in x, so taps, rails and bitline contacts are shared.
WIDTH = 3.0
HEIGHT = 4.835
HALF = WIDTH / 2

CUT = 0.17
GATE = 0.3
READ_GATE = 0.15
WIDE = 0.84
NARROW = 0.42

# columns of contacts and gates
NODE_X = 0.58
WRITE_GATE_X = 0.92
BITLINE_X = 1.21
SOURCE_X = -0.58
READ_ACCESS = (0.11, 0.26)
READ_BITLINE_X = 0.40
DRIVE = (0.14, 0.44)

# rows of bands and contacts
TAP_HALF = 0.205
READ_WORD_Y = 0.55
READ_BAND = (0.85, 0.85 + WIDE)
WRITE_WORD_Y = 2.195
CORE_BAND = (2.50, 2.50 + WIDE)
BITLINE_PAD_Y = 3.41
CROSS_Y = 3.615
PULL_UP_BAND = (3.94, 3.94 + NARROW)
STRAP = (2.50, 3.10)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def middle(band):
    return (band[0] + band[1]) / 2


def contact(cell, x, y, side=0):
    """A licon with its li landing, widened by 0.08 um towards side in x and both ways in y."""
    square(cell, LICON, x, y, CUT)
    if side:
        x0, x1 = sorted((x - side * 0.085, x + side * 0.165))
        box(cell, LI, x0, y - 0.165, x1, y + 0.165)


def wide_contact(cell, x, y, side):
    """Two licons across a 0.84 um band, with one li landing over both."""
    for offset in (-0.17, 0.17):
        square(cell, LICON, x, y + offset, CUT)
    x0, x1 = sorted((x - side * 0.085, x + side * 0.165))
    box(cell, LI, x0, y - 0.335, x1, y + 0.335)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CUT)


def via_stack(cell, x, y):
    square(cell, MCON, x, y, CUT)
    box(cell, MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    square(cell, VIA, x, y, 0.15)


def poly_contact(cell, x, y, side=0):
    contact(cell, x, y, side)
    box(cell, LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17)


def draw_bitcell():
    cell = gdstk.Cell("core4x4_bit")
    core_y = middle(CORE_BAND)
    pull_up_y = middle(PULL_UP_BAND)
    read_y = middle(READ_BAND)

    # DIFFUSION
    box(cell, DIFF, -1.355, CORE_BAND[0], 1.355, CORE_BAND[1])
    box(cell, DIFF, -0.725, PULL_UP_BAND[0], 0.725, PULL_UP_BAND[1])
    box(cell, DIFF, -0.725, READ_BAND[0], 0.545, READ_BAND[1])
    box(cell, NSDM, -HALF, READ_BAND[0] - 0.125, HALF, CORE_BAND[1] + 0.125)
    box(cell, PSDM, -HALF, PULL_UP_BAND[0] - 0.125, HALF, HEIGHT - 0.34)
    box(cell, NWELL, -HALF, PULL_UP_BAND[0] - 0.18, HALF, HEIGHT)

    # GATES
    # The qb gate runs from the read driver through the left pull-down to the left pull-up.
    box(cell, POLY, -DRIVE[1], READ_BAND[0] - 0.13, -DRIVE[0], PULL_UP_BAND[1] + 0.13)
    box(cell, POLY, -DRIVE[1], CROSS_Y - 0.165, -0.09, CROSS_Y + 0.165)
    box(cell, POLY, DRIVE[0], WRITE_WORD_Y - 0.165, DRIVE[1], PULL_UP_BAND[1] + 0.13)
    for side in (-1, 1):
        x0, x1 = sorted((side * (WRITE_GATE_X - GATE / 2), side * (WRITE_GATE_X + GATE / 2)))
        box(cell, POLY, x0, WRITE_WORD_Y - 0.165, x1, CORE_BAND[1] + 0.13)
    box(cell, POLY, READ_ACCESS[0], READ_WORD_Y - 0.165, READ_ACCESS[1], READ_BAND[1] + 0.13)
    box(cell, POLY, READ_ACCESS[0], READ_WORD_Y - 0.165, 0.395, READ_WORD_Y + 0.165)

    # NODE CONTACTS
    for x in (-BITLINE_X, -NODE_X, NODE_X, BITLINE_X):
        wide_contact(cell, x, core_y, 1 if x > 0 else -1)
    wide_contact(cell, 0.0, core_y, 1)
    for x in (-NODE_X, NODE_X):
        contact(cell, x, pull_up_y, 1 if x > 0 else -1)
    contact(cell, 0.0, pull_up_y, 1)
    wide_contact(cell, SOURCE_X, read_y, -1)
    wide_contact(cell, READ_BITLINE_X, read_y, 1)

    # STORAGE NODES
    box(cell, LI, -NODE_X - 0.085, WRITE_WORD_Y - 0.085, -NODE_X + 0.085, pull_up_y + 0.085)
    box(cell, LI, NODE_X - 0.085, core_y - 0.085, NODE_X + 0.085, pull_up_y + 0.085)

    # CROSS COUPLING
    # The q gate is reached below the core band and the qb gate above it, so the two li paths never cross.
    box(cell, NPC, -HALF, WRITE_WORD_Y - 0.185, HALF, WRITE_WORD_Y + 0.185)
    poly_contact(cell, middle(DRIVE), WRITE_WORD_Y)
    box(cell, LI, -NODE_X - 0.085, WRITE_WORD_Y - 0.085, middle(DRIVE) + 0.085, WRITE_WORD_Y + 0.085)
    poly_contact(cell, -0.225, CROSS_Y)
    box(cell, NPC, -0.41, CROSS_Y - 0.185, -0.04, CROSS_Y + 0.185)
    box(cell, LI, -0.31, CROSS_Y - 0.085, NODE_X + 0.085, CROSS_Y + 0.085)

    # WORD LINES
    for side in (-1, 1):
        poly_contact(cell, side * WRITE_GATE_X, WRITE_WORD_Y, side)
        mcon(cell, side * WRITE_GATE_X, WRITE_WORD_Y)
    box(cell, MET1, -HALF, WRITE_WORD_Y - 0.115, HALF, WRITE_WORD_Y + 0.115)
    poly_contact(cell, 0.26, READ_WORD_Y, 1)
    box(cell, NPC, 0.075, READ_WORD_Y - 0.185, 0.445, READ_WORD_Y + 0.185)
    mcon(cell, 0.26, READ_WORD_Y)
    box(cell, MET1, -HALF, READ_WORD_Y - 0.115, HALF, READ_WORD_Y + 0.115)

    # BITLINES
    for side in (-1, 1):
        x = side * BITLINE_X
        box(cell, LI, x - 0.085, core_y - 0.085, x + 0.085, BITLINE_PAD_Y + 0.17)
        via_stack(cell, x, BITLINE_PAD_Y)
    box(cell, LI, READ_BITLINE_X - 0.085, read_y - 0.17, READ_BITLINE_X + 0.085, read_y + 0.17)
    via_stack(cell, READ_BITLINE_X, read_y)
    for x in (-BITLINE_X, READ_BITLINE_X, BITLINE_X):
        box(cell, MET2, x - 0.13, 0.0, x + 0.13, HEIGHT)

    # VSSM STRAP
    box(cell, LI, -0.085, core_y - 0.17, 0.085, core_y + 0.17)
    mcon(cell, 0.0, core_y)
    box(cell, MET1, -HALF, STRAP[0], HALF, STRAP[1])

    # SUPPLY TIES
    box(cell, LI, SOURCE_X - 0.085, 0.0, SOURCE_X + 0.085, read_y + 0.085)
    box(cell, LI, -0.085, pull_up_y - 0.085, 0.085, HEIGHT)
    for x in (-1.0, 1.0):
        contact(cell, x, 0.0, 1)
        mcon(cell, x, 0.0)
    for x in (-1.0, 0.0, 1.0):
        contact(cell, x, HEIGHT, 1)
        mcon(cell, x, HEIGHT)
    box(cell, LI, -HALF, -0.085, HALF, 0.085)
    box(cell, LI, -HALF, HEIGHT - 0.085, HALF, HEIGHT + 0.085)
    box(cell, MET1, -HALF, -0.17, HALF, 0.17)
    box(cell, MET1, -HALF, HEIGHT - 0.17, HALF, HEIGHT + 0.17)
    return cell


def place(x, y, column, row):
    """Where a point of the cell lands in the core, and the cell's own transform."""
    mirror_x = column % 2 == 1
    mirror_y = row % 2 == 1
    centre = column * WIDTH + HALF
    base = (row + 1) * HEIGHT if mirror_y else row * HEIGHT
    return centre + (-x if mirror_x else x), base + (-y if mirror_y else y)


def draw_core():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    bit = draw_bitcell()
    top = gdstk.Cell("core4x4")
    library.add(bit, top)
    right = COLUMNS * WIDTH

    # ARRAY
    for row in range(ROWS):
        for column in range(COLUMNS):
            origin = place(0.0, 0.0, column, row)
            mirror_x = column % 2 == 1
            mirror_y = row % 2 == 1
            if mirror_x and mirror_y:
                reference = gdstk.Reference(bit, origin, rotation=3.141592653589793)
            elif mirror_x:
                reference = gdstk.Reference(bit, origin, rotation=3.141592653589793, x_reflection=True)
            else:
                reference = gdstk.Reference(bit, origin, x_reflection=mirror_y)
            top.add(reference)

    # TAP STRIPS
    # Taps stop 0.2 um inside the core so that their implant and the n-well enclose them at both ends.
    for index in range(ROWS + 1):
        y = index * HEIGHT
        box(top, TAP, 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF)
        if index % 2 == 0:
            box(top, PSDM, 0.075, y - 0.33, right - 0.075, y + 0.33)
        else:
            box(top, NSDM, 0.075, y - 0.34, right - 0.075, y + 0.34)
            box(top, NWELL, -0.2, y - 0.9, right + 0.2, y + 0.9)

    # EDGE BARS
    # VSSM is fed from the left end of every strap and the supplies from the right.
    low, high = -0.4, ROWS * HEIGHT + 0.4
    bars = {"vssm": -0.6, "vdd": right + 0.6, "vss": right + 1.2}
    for name, x in bars.items():
        box(top, MET2, x - 0.13, low, x + 0.13, high)
    for row in range(ROWS):
        strap = place(0.0, middle(STRAP), 0, row)[1]
        box(top, MET1, bars["vssm"] - 0.13, strap - 0.3, 0.0, strap + 0.3)
        square(top, VIA, bars["vssm"], strap, 0.15)
    for index in range(ROWS + 1):
        y = index * HEIGHT
        name = "vss" if index % 2 == 0 else "vdd"
        box(top, MET1, right, y - 0.17, bars[name] + 0.13, y + 0.17)
        square(top, VIA, bars[name], y, 0.15)

    # PORT LABELS
    for name, x in bars.items():
        top.add(gdstk.Label(name, (x, low + 0.2), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    for column in range(COLUMNS):
        for name, x in (("wbl", -BITLINE_X), ("wblb", BITLINE_X), ("rbl", READ_BITLINE_X)):
            point = place(x, 0.3, column, 0)
            top.add(gdstk.Label(f"{name}{column}", point, layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    for row in range(ROWS):
        for name, y in (("wwl", WRITE_WORD_Y), ("rwl", READ_WORD_Y)):
            point = place(-HALF + 0.1, y, 0, row)
            top.add(gdstk.Label(f"{name}{row}", point, layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # STORAGE NODE LABELS
    for row in range(ROWS):
        for column in range(COLUMNS):
            for name, x in (("q", -NODE_X), ("qb", NODE_X)):
                point = place(x, BITLINE_PAD_Y, column, row)
                label = f"xr{row}c{column}/{name}"
                top.add(gdstk.Label(label, point, layer=LI_LABEL[0], texttype=LI_LABEL[1]))
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core4x4.gds")
    arguments = parser.parse_args()
    path = pathlib.Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw_core().write_gds(str(path))


if __name__ == "__main__":
    main()
