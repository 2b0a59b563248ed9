# ==============================================================================
# make_cases.py
# Draws the small layouts of the layout-rule tests
# ==============================================================================
import sys
from pathlib import Path

import klayout.db as db

ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
METAL3  = (30, 0)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


# ------------------------------------------------------------------------------
# Latch-up ties
# ------------------------------------------------------------------------------
def tie(cell, left, bottom, right, top):
    box(cell, ACTIV, left, bottom, right, top)
    box(cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    box(cell, CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)


def tie_far(cell):
    # The tie spans x 0..1 um and the N+ Activ x 5..21.1 um, both at y 0..1 um,
    # so the far edge is 20.1 um from the tie and its last 0.1 um is out of reach.
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 5, 0, 21.1, 1)


def tie_near(cell):
    # As tie_far with the far edge at x 20.9 um, 19.9 um from the tie
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 5, 0, 20.9, 1)


def long_strip(cell):
    # The strip spans x 2..41 um. Its near end is 1 um from the tie and its far
    # end 40 um, so the 20 um from x 21 um on are out of reach. The kit's LU.b
    # passes it because the strip touches the sized tie.
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 0, 41, 1)


def ring_tie(cell):
    # A ring 1 um wide around a 50 x 50 um opening at 0..50 um holds a strip at
    # x 5..45 um and y 24.5..25.5 um. The strip is 24.5 um from the bottom and
    # top of the ring, so its middle, x 20..30 um, is more than 20 um from every
    # side. A reach that filled the opening would miss it.
    box(cell, ACTIV, -1, -1, 51, 0)
    box(cell, ACTIV, -1, 50, 51, 51)
    box(cell, ACTIV, -1, 0, 0, 50)
    box(cell, ACTIV, 50, 0, 51, 50)
    outer = db.DBox(-1.2, -1.2, 51.2, 51.2)
    inner = db.DBox(0.2, 0.2, 49.8, 49.8)
    ring = db.Region(outer.to_itype(cell.layout().dbu)) - db.Region(inner.to_itype(cell.layout().dbu))
    cell.shapes(cell.layout().layer(*PSD)).insert(ring)
    box(cell, CONT, 25 - 0.08, -0.58, 25 + 0.08, -0.42)
    box(cell, ACTIV, 5, 24.5, 45, 25.5)


# ------------------------------------------------------------------------------
# Wide-metal space
# ------------------------------------------------------------------------------
def wide_line(cell, layer, gap, run, width=0.5):
    # A 5 um line of the given width and, gap above it, a 0.2 um neighbour that
    # runs from x 1 um for run
    box(cell, layer, 0, 0, 5, width)
    box(cell, layer, 1, width + gap, 1 + run, width + gap + 0.2)


def m1_close_long(cell):
    # 0.21 um from a 0.5 um line over 1.1 um
    wide_line(cell, METAL1, 0.21, 1.1)


def m1_close_short(cell):
    # 0.21 um from a 0.5 um line over 0.9 um
    wide_line(cell, METAL1, 0.21, 0.9)


def m1_apart_long(cell):
    # 0.23 um from a 0.5 um line over 1.1 um
    wide_line(cell, METAL1, 0.23, 1.1)


def m1_jogged(cell):
    # Neighbour below a 0.5 um line, x 1..1.75 um at 0.20 um and x 1.75..2.5 um
    # at 0.205 um. Each piece runs 0.75 um and the two together 1.5 um, so
    # only the merged run breaks M1.e. The kit's M1.e passes it.
    box(cell, METAL1, 0, 0, 5, 0.5)
    points = [(1, -0.2), (1.75, -0.2), (1.75, -0.205), (2.5, -0.205), (2.5, -0.405), (1, -0.405)]
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
    cell.shapes(cell.layout().layer(*METAL1)).insert(polygon)


def m1_both_wide(cell):
    # Two 0.5 um lines 0.21 um apart, facing over 1.1 um. The kit's M1.e passes
    # it, because each wide line's own edge shields the other in its check.
    box(cell, METAL1, 0, 0, 5, 0.5)
    box(cell, METAL1, 1, 0.71, 2.1, 1.21)


def m1_comb(cell):
    # Fingers 0.2 um wide and 2 um long, 0.21 um apart, on a 1 um bar. The
    # gaps lie between narrow lines, and the bar only closes their ends.
    box(cell, METAL1, 0, 0, 5, 1)
    for index in range(5):
        left = 0.5 + index * 0.41
        box(cell, METAL1, left, 1, left + 0.2, 3)


def m3_close(cell):
    # 0.235 um from a 0.5 um line over 1.1 um
    wide_line(cell, METAL3, 0.235, 1.1)


def m3_apart(cell):
    # 0.245 um from a 0.5 um line over 1.1 um
    wide_line(cell, METAL3, 0.245, 1.1)


def wide_pair(cell, gap):
    # Two 10.5 x 10.5 um plates side by side, facing over 10.5 um
    box(cell, METAL2, 0, 0, 10.5, 10.5)
    box(cell, METAL2, 10.5 + gap, 0, 21 + gap, 10.5)


def m2_plates_close(cell):
    # 0.55 um apart, which the kit's M2.f passes as it does m1_both_wide
    wide_pair(cell, 0.55)


def m2_plates_apart(cell):
    # 0.65 um apart
    wide_pair(cell, 0.65)


# ------------------------------------------------------------------------------
# Shapes in placed cells
# ------------------------------------------------------------------------------
def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def placed(cell):
    # The long_strip tie sits in a cell placed at y 10 um, beside a strip at
    # x 2..41 um drawn in the top cell, so x 21..41 um is out of reach. A cell
    # holding a 0.75 x 0.2 um piece is placed twice below a 0.5 um line, at
    # 0.20 and 0.205 um, as in m1_jogged.
    layout = cell.layout()
    tie_cell = layout.create_cell(f"{cell.name}_tie")
    tie(tie_cell, 0, 0, 1, 1)
    place(cell, tie_cell, 0, 10)
    box(cell, ACTIV, 2, 10, 41, 11)

    piece = layout.create_cell(f"{cell.name}_piece")
    box(piece, METAL1, 0, 0, 0.75, 0.2)
    box(cell, METAL1, 0, 0, 5, 0.5)
    place(cell, piece, 1, -0.4)
    place(cell, piece, 1.75, -0.405)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
CASES = {
    "tie_far":         tie_far,
    "tie_near":        tie_near,
    "long_strip":      long_strip,
    "ring_tie":        ring_tie,
    "m1_close_long":   m1_close_long,
    "m1_close_short":  m1_close_short,
    "m1_apart_long":   m1_apart_long,
    "m1_jogged":       m1_jogged,
    "m1_both_wide":    m1_both_wide,
    "m1_comb":         m1_comb,
    "m3_close":        m3_close,
    "m3_apart":        m3_apart,
    "m2_plates_close": m2_plates_close,
    "m2_plates_apart": m2_plates_apart,
    "placed":          placed,
}


def write(name, folder):
    """Writes the case into folder/NAME.gds, with a top cell of the same name."""
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout.create_cell(name))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: make_cases.py FOLDER [CASE ...]")
    for name in sys.argv[2:] or CASES:
        print(write(name, sys.argv[1]))
