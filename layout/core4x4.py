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
CUT = 0.17

# CELL GRID
# x runs along the word lines with the cell centred on x = 0, y along the bitlines.
# Odd rows are mirrored in y and odd columns in x, so rails and n-wells are shared.
WIDTH = 2.84
HALF = WIDTH / 2

# columns of contacts and gates
NODE_X = 0.58
DRIVE = (0.14, 0.44)
WRITE_GATE = (0.72, 1.02)
WRITE_CONTACT_X = 0.92
BITLINE_X = 1.16
READ_DRIVE = (-0.44, -0.14)
READ_ACCESS = (-0.84, -0.69)
READ_CONTACT_X = -0.98
READ_BITLINE_X = -0.55
READ_WORD_X = -0.80

# rows of bands and contacts, from the shared supply rail at y = 0
READ_WORD_Y = 0.37
READ_BAND = (0.65, 1.49)
CROSS_LOW_Y = 1.765
BITLINE_PAD_Y = 1.97
CORE_BAND = (2.04, 2.88)
STRAP = (2.28, 2.88)
CROSS_HIGH_Y = 3.155
PULL_UP_BAND = (3.475, 3.895)
HEIGHT = 4.13


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def middle(band):
    return (band[0] + band[1]) / 2


def contact(cell, x, y, side):
    """A licon with its li landing, widened by 0.08 um towards side in x and both ways in y."""
    square(cell, LICON, x, y, CUT)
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


def rail(cell, y):
    box(cell, MET1, -HALF, y - 0.115, HALF, y + 0.115)


def draw_bitcell():
    cell = gdstk.Cell("core4x4_bit")
    read_y = middle(READ_BAND)
    core_y = middle(CORE_BAND)
    pull_up_y = middle(PULL_UP_BAND)
    top_cap = PULL_UP_BAND[1] + 0.13

    # DIFFUSION
    box(cell, DIFF, READ_CONTACT_X - 0.125, READ_BAND[0], 0.125, READ_BAND[1])
    box(cell, DIFF, -BITLINE_X - 0.125, CORE_BAND[0], BITLINE_X + 0.125, CORE_BAND[1])
    box(cell, DIFF, -NODE_X - 0.145, PULL_UP_BAND[0], NODE_X + 0.145, PULL_UP_BAND[1])
    box(cell, NSDM, -HALF, READ_BAND[0] - 0.125, HALF, CORE_BAND[1] + 0.125)
    box(cell, PSDM, -HALF, PULL_UP_BAND[0] - 0.125, HALF, HEIGHT)
    box(cell, NWELL, -HALF, PULL_UP_BAND[0] - 0.18, HALF, HEIGHT)

    # GATES
    # The qb gate runs from the read driver through the left pull-down to the left pull-up.
    box(cell, POLY, READ_DRIVE[0], READ_BAND[0] - 0.13, READ_DRIVE[1], top_cap)
    box(cell, POLY, READ_DRIVE[0], CROSS_HIGH_Y - 0.165, -0.09, CROSS_HIGH_Y + 0.165)
    box(cell, POLY, DRIVE[0], CROSS_LOW_Y - 0.165, DRIVE[1], top_cap)
    for side in (-1, 1):
        x0, x1 = sorted((side * WRITE_GATE[0], side * WRITE_GATE[1]))
        box(cell, POLY, x0, CORE_BAND[0] - 0.13, x1, CROSS_HIGH_Y + 0.165)
        x0, x1 = sorted((side * (WRITE_CONTACT_X - 0.135), side * (WRITE_CONTACT_X + 0.135)))
        box(cell, POLY, x0, CROSS_HIGH_Y - 0.165, x1, CROSS_HIGH_Y + 0.165)
    box(cell, POLY, READ_ACCESS[0], READ_WORD_Y - 0.165, READ_ACCESS[1], READ_BAND[1] + 0.13)
    box(cell, POLY, READ_WORD_X - 0.135, READ_WORD_Y - 0.165, READ_WORD_X + 0.135, READ_WORD_Y + 0.165)

    # POLY CONTACT IMPLANT
    box(cell, NPC, -HALF, CROSS_HIGH_Y - 0.185, HALF, CROSS_HIGH_Y + 0.185)
    box(cell, NPC, middle(DRIVE) - 0.185, CROSS_LOW_Y - 0.185, middle(DRIVE) + 0.185, CROSS_LOW_Y + 0.185)
    box(cell, NPC, READ_WORD_X - 0.185, 0.0, READ_WORD_X + 0.185, READ_WORD_Y + 0.185)

    # DIFFUSION CONTACTS
    for x in (-BITLINE_X, -NODE_X, 0.0, NODE_X, BITLINE_X):
        wide_contact(cell, x, core_y, -1 if x < 0 else 1)
    for x in (-NODE_X, 0.0, NODE_X):
        contact(cell, x, pull_up_y, -1 if x < 0 else 1)
    wide_contact(cell, READ_CONTACT_X, read_y, -1)
    wide_contact(cell, 0.0, read_y, 1)

    # STORAGE NODES
    box(cell, LI, -NODE_X - 0.085, CROSS_LOW_Y - 0.085, -NODE_X + 0.085, pull_up_y + 0.085)
    box(cell, LI, NODE_X - 0.085, core_y - 0.085, NODE_X + 0.085, pull_up_y + 0.085)

    # CROSS COUPLING
    # The q gate is reached below the core band and the qb gate above it, so the two li paths never cross.
    contact(cell, middle(DRIVE), CROSS_LOW_Y, 1)
    box(cell, LI, -NODE_X - 0.085, CROSS_LOW_Y - 0.085, middle(DRIVE) + 0.085, CROSS_LOW_Y + 0.085)
    contact(cell, -0.225, CROSS_HIGH_Y, 1)
    box(cell, LI, -0.31, CROSS_HIGH_Y - 0.085, NODE_X + 0.085, CROSS_HIGH_Y + 0.085)

    # WORD LINES
    for side in (-1, 1):
        contact(cell, side * WRITE_CONTACT_X, CROSS_HIGH_Y, side)
        mcon(cell, side * WRITE_CONTACT_X, CROSS_HIGH_Y)
    rail(cell, CROSS_HIGH_Y)
    contact(cell, READ_WORD_X, READ_WORD_Y, -1)
    mcon(cell, READ_WORD_X, READ_WORD_Y)
    rail(cell, READ_WORD_Y)

    # BITLINES
    for side in (-1, 1):
        x = side * BITLINE_X
        box(cell, LI, x - 0.085, BITLINE_PAD_Y - 0.17, x + 0.085, core_y)
        via_stack(cell, x, BITLINE_PAD_Y)
    box(cell, LI, READ_CONTACT_X, read_y - 0.085, READ_BITLINE_X + 0.085, read_y + 0.085)
    via_stack(cell, READ_BITLINE_X, read_y)
    for x in (-BITLINE_X, READ_BITLINE_X, BITLINE_X):
        box(cell, MET2, x - 0.13, 0.0, x + 0.13, HEIGHT)

    # VSSM STRAP
    mcon(cell, 0.0, core_y)
    box(cell, MET1, -HALF, STRAP[0], HALF, STRAP[1])

    # SUPPLY RAILS
    box(cell, LI, -0.085, -0.085, 0.085, read_y)
    mcon(cell, 0.0, 0.0)
    rail(cell, 0.0)
    box(cell, LI, -0.085, pull_up_y, 0.085, HEIGHT + 0.085)
    mcon(cell, 0.0, HEIGHT)
    rail(cell, HEIGHT)
    return cell


def place(x, y, column, row):
    """Where a point of the cell lands in the core."""
    centre = column * WIDTH + HALF
    base = (row + 1) * HEIGHT if row % 2 else row * HEIGHT
    return centre + (-x if column % 2 else x), base + (-y if row % 2 else y)


def reference(cell, column, row):
    origin = place(0.0, 0.0, column, row)
    if column % 2 and row % 2:
        return gdstk.Reference(cell, origin, rotation=3.141592653589793)
    if column % 2:
        return gdstk.Reference(cell, origin, rotation=3.141592653589793, x_reflection=True)
    return gdstk.Reference(cell, origin, x_reflection=bool(row % 2))


def tap(cell, x, y, implant):
    box(cell, TAP, x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    box(cell, implant, x - 0.33, y - 0.33, x + 0.33, y + 0.33)
    contact(cell, x, y, 1)
    mcon(cell, x, y)


def draw_core():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    bit = draw_bitcell()
    top = gdstk.Cell("core4x4")
    library.add(bit, top)
    right = COLUMNS * WIDTH

    # ARRAY
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.add(reference(bit, column, row))

    # WELL AND SUBSTRATE TIES
    # Taps sit at both ends of each shared rail, so no cell carries one.
    # The farthest diffusion is about 6.4 um from its tap.
    for index in range(ROWS + 1):
        y = index * HEIGHT
        implant = NSDM if index % 2 else PSDM
        for x in (-0.45, right + 0.45):
            tap(top, x, y, implant)
        box(top, MET1, -0.78, y - 0.115, 0.0, y + 0.115)
        if index % 2:
            well = HEIGHT - PULL_UP_BAND[0] + 0.18
            box(top, NWELL, -0.835, y - well, right + 0.835, y + well)

    # EDGE BARS
    # VSSM is fed from the left end of every strap and the supplies from the right.
    low, high = -0.4, ROWS * HEIGHT + 0.4
    bars = {"vssm": -0.95, "vdd": right + 0.95, "vss": right + 1.5}
    for x in bars.values():
        box(top, MET2, x - 0.13, low, x + 0.13, high)
    for row in range(ROWS):
        strap = place(0.0, middle(STRAP), 0, row)[1]
        box(top, MET1, bars["vssm"] - 0.13, strap - 0.3, 0.0, strap + 0.3)
        square(top, VIA, bars["vssm"], strap, 0.15)
    for index in range(ROWS + 1):
        y = index * HEIGHT
        name = "vdd" if index % 2 else "vss"
        box(top, MET1, right, y - 0.115, bars[name] + 0.13, y + 0.115)
        box(top, MET1, bars[name] - 0.13, y - 0.17, bars[name] + 0.13, y + 0.17)
        square(top, VIA, bars[name], y, 0.15)

    # PORT LABELS
    for name, x in bars.items():
        top.add(gdstk.Label(name, (x, low + 0.2), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    for column in range(COLUMNS):
        for name, x in (("wbl", -BITLINE_X), ("wblb", BITLINE_X), ("rbl", READ_BITLINE_X)):
            point = place(x, 0.3, column, 0)
            top.add(gdstk.Label(f"{name}{column}", point, layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    for row in range(ROWS):
        for name, y in (("wwl", CROSS_HIGH_Y), ("rwl", READ_WORD_Y)):
            point = place(-HALF + 0.1, y, 0, row)
            top.add(gdstk.Label(f"{name}{row}", point, layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # STORAGE NODE LABELS
    for row in range(ROWS):
        for column in range(COLUMNS):
            for name, x in (("q", -NODE_X), ("qb", NODE_X)):
                point = place(x, CROSS_HIGH_Y, column, row)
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
