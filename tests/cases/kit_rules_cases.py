import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom):
    draw(layout, cell, ACTIV, left, bottom, left + 1, bottom + 1)
    draw(layout, cell, PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)
    draw(layout, cell, CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)


# LU.B CASES
# One contacted tie from (0, 0) to (1, 1), placed through a subcell. An ntap
# in NWell and an uncontacted P+ area beside the N+ must both be ignored.
def latchup_case(path, nplus_right, tied=True):
    layout = new_layout()
    top = layout.create_cell("lub")
    if tied:
        tap = layout.create_cell("tap")
        tie(layout, tap, 0, 0)
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, 0)))
    draw(layout, top, ACTIV, 5, 0, nplus_right, 1)
    draw(layout, top, ACTIV, 12, 3, 13, 4)
    draw(layout, top, PSD, 11.9, 2.9, 13.1, 4.1)
    draw(layout, top, ACTIV, 60, 0, 61, 1)
    draw(layout, top, NWELL, 58, -2, 63, 3)
    layout.write(path)


def latchup_diagonal(path):
    layout = new_layout()
    top = layout.create_cell("lub")
    tie(layout, top, 0, 0)
    draw(layout, top, ACTIV, 10, 10, 16, 18)
    layout.write(path)


# SPACING CASES
# metal1: 0.5 um line with a neighbour at the gap, a 0.9 um stub at 0.19 um,
#   a line exactly 0.3 um wide at 0.2 um, and a narrow pair at 0.18 um
# metal2: 0.5 um line with a neighbour at the gap
# metal3: 12 um line, neighbour at the gap over 12 um, and one at 0.4 um over 5 um
# metal4: 0.5 um line, neighbour at 0.22 um over exactly 1 um, one at 0.3 um over 2 um
# metal5: two 0.5 um lines at the metal2 gap
# topmetal2: 6 um line, neighbour at the gap over 60 um
def spacing_case(path, metal1_gap, metal2_gap, metal3_gap, topmetal2_gap):
    layout = new_layout()
    top = layout.create_cell("space")

    draw(layout, top, METAL1, 0, 0, 0.5, 5)
    draw(layout, top, METAL1, 0.5 + metal1_gap, 0, 0.7 + metal1_gap, 5)
    draw(layout, top, METAL1, -0.39, 2, -0.19, 2.9)
    draw(layout, top, METAL1, 10, 0, 10.3, 5)
    draw(layout, top, METAL1, 10.5, 0, 10.7, 5)
    draw(layout, top, METAL1, 20, 0, 20.2, 5)
    draw(layout, top, METAL1, 20.38, 0, 20.58, 5)

    draw(layout, top, METAL2, 0, 0, 0.5, 5)
    draw(layout, top, METAL2, 0.5 + metal2_gap, 0, 0.7 + metal2_gap, 5)

    draw(layout, top, METAL3, 0, 0, 12, 30)
    draw(layout, top, METAL3, 12 + metal3_gap, 0, 12.2 + metal3_gap, 12)
    draw(layout, top, METAL3, -0.6, 20, -0.4, 25)

    draw(layout, top, METAL4, 0, 0, 0.5, 5)
    draw(layout, top, METAL4, 0.72, 0, 0.92, 1)
    draw(layout, top, METAL4, -0.5, 2, -0.3, 4)

    draw(layout, top, METAL5, 0, 0, 0.5, 5)
    draw(layout, top, METAL5, 0.5 + metal2_gap, 0, 1 + metal2_gap, 5)

    draw(layout, top, TOPMETAL2, 0, 0, 6, 60)
    draw(layout, top, TOPMETAL2, 6 + topmetal2_gap, 0, 8 + topmetal2_gap, 60)
    layout.write(path)


def two_tops(path):
    layout = new_layout()
    for name in ("first", "second"):
        draw(layout, layout.create_cell(name), METAL1, 0, 0, 1, 1)
    layout.write(path)


def main():
    folder = sys.argv[1]
    latchup_case(os.path.join(folder, "lub_inside.gds"), 20.9)
    latchup_case(os.path.join(folder, "lub_outside.gds"), 21.1)
    latchup_case(os.path.join(folder, "lub_no_tie.gds"), 20.9, tied=False)
    latchup_diagonal(os.path.join(folder, "lub_diagonal.gds"))
    spacing_case(os.path.join(folder, "space_inside.gds"), 0.23, 0.25, 0.61, 5.1)
    spacing_case(os.path.join(folder, "space_outside.gds"), 0.21, 0.23, 0.59, 4.9)
    two_tops(os.path.join(folder, "two_tops.gds"))


if __name__ == "__main__":
    main()
