#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array.py  16 x 16 8T bitcell array layout
# ------------------------------------------------------------------------------
"""Draw the 8T bitcell and the 16 x 16 array into build/layout/array.gds.

The cell is drawn under the kit's logic rules. Its 6T core is the left half
(PD, AX, PU, the Q wiring and the Q gate poly) and the same half turned by
180 degrees about the core centre, so Q and QB see the same devices and
wiring. The read stack sits to the left of the core. Odd columns and odd rows
are mirrored, so neighbours share the supply, bit-line and word-line contacts
on the cell edges.
"""

import argparse
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Layers (layer, datatype)
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
LABEL   = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Cell frame (um)
# ------------------------------------------------------------------------------

ROWS     = 16
COLUMNS  = 16
WIDTH    = 4.22
HEIGHT   = 1.60
TAP      = 1.60
GRID     = 0.005

Y_LOW    = 0.40                 # PD, PU, RD and AXB gates
Y_MID    = 0.80                 # Q and QB contacts
Y_HIGH   = 1.20                 # AX, PUB, PDB and RA gates
X_CORE   = 2.625                # centre of the 6T core
Y_WWL    = 0.40                 # word lines evenly at 0.8 um over mirrored rows
Y_RWL    = 1.20

CONT_SIZE = 0.16
VIA_SIZE  = 0.19

# M2 tracks down every column, centre x
TRACKS = {"RBL": 0.42, "WBL": 1.45, "VSS": 1.91, "VDD": 2.625, "VSS2": 3.39, "WBLB": 3.80}


def snap(value):
    return round(value / GRID) * GRID


def turn(x, y):
    """Point reflection about the core centre."""
    return 2 * X_CORE - x, 2 * Y_MID - y


def box(cell, layer, x0, y0, x1, y1, turned=False):
    if turned:
        (x0, y0), (x1, y1) = turn(x0, y0), turn(x1, y1)
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, size, x, y, turned=False):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, turned)


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

def core_half(cell, turned):
    # left NMOS strip: VSS, PD, Q, AX (0.20 um, widened at the contacts), WBL
    box(cell, ACTIV, 1.30, -0.15, 1.60, 0.95, turned)
    box(cell, ACTIV, 1.35, 0.95, 1.55, 1.45, turned)
    box(cell, ACTIV, 1.30, 1.45, 1.60, 1.75, turned)

    # PU, 0.15 um with contact pads at both ends
    box(cell, ACTIV, 2.22, -0.15, 2.52, 0.15, turned)
    box(cell, ACTIV, 2.295, 0.15, 2.445, 0.65, turned)
    box(cell, ACTIV, 2.22, 0.65, 2.52, 0.95, turned)

    for x, y in [(1.45, 0), (1.45, Y_MID), (1.45, HEIGHT), (2.37, 0), (2.37, Y_MID)]:
        square(cell, CONT, CONT_SIZE, x, y, turned)

    # gate poly of the other inverter (L = 0.30 on PUB, 0.13 on PDB), contacted above PU
    box(cell, GATPOLY, 2.22, 1.05, 3.30, 1.35, turned)
    box(cell, GATPOLY, 3.30, 1.135, 4.13, 1.265, turned)
    square(cell, CONT, CONT_SIZE, 2.37, Y_HIGH, turned)

    # storage node on Metal1
    box(cell, METAL1, 1.32, 0.695, 2.50, 0.905, turned)
    box(cell, METAL1, 2.24, 0.695, 2.50, 1.305, turned)


def draw_bitcell(cell):
    core_half(cell, turned=False)
    core_half(cell, turned=True)

    # n-well and P+ implant of PU and PUB
    box(cell, NWELL, 1.91, 0, 3.34, HEIGHT)
    box(cell, PSD, 1.91, 0, 3.34, HEIGHT)

    # read stack: VSS, RD (gate QB), RA (gate RWL), RBL
    box(cell, ACTIV, 0.27, -0.15, 0.57, 1.75)
    square(cell, CONT, CONT_SIZE, 0.42, 0)
    square(cell, CONT, CONT_SIZE, 0.42, HEIGHT)
    box(cell, GATPOLY, 0.09, 0.335, 1.12, 0.465)

    # RWL poly, contact shared with the mirrored neighbour
    box(cell, GATPOLY, 0, 1.135, 0.75, 1.265)
    box(cell, GATPOLY, -0.15, 1.05, 0.15, 1.35)
    square(cell, CONT, CONT_SIZE, 0, Y_RWL)

    # WWL poly of AX, contacted inside the cell
    box(cell, GATPOLY, 0.93, 1.05, 1.23, 1.35)
    box(cell, GATPOLY, 1.23, 1.135, 1.75, 1.265)
    square(cell, CONT, CONT_SIZE, 1.08, Y_HIGH)

    # WWL poly of AXB, contact shared with the mirrored neighbour
    box(cell, GATPOLY, 3.50, 0.335, WIDTH, 0.465)
    box(cell, GATPOLY, WIDTH - 0.15, 0.25, WIDTH + 0.15, 0.55)
    square(cell, CONT, CONT_SIZE, WIDTH, Y_LOW)

    # Metal1 on the word-line contacts
    box(cell, METAL1, -0.22, 1.095, 0.22, 1.305)
    box(cell, METAL1, 0.79, 1.095, 1.235, 1.305)
    box(cell, METAL1, WIDTH - 0.22, 0.295, WIDTH + 0.22, 0.505)

    # Metal1 on the lower edge: VSS, VDD, WBLB
    box(cell, METAL1, 0.29, -0.105, 2.055, 0.105)
    box(cell, METAL1, 2.24, -0.105, 2.77, 0.105)
    box(cell, METAL1, 3.50, -0.105, 3.945, 0.105)

    # Metal1 on the upper edge: RBL, WBL, VDD, VSS
    box(cell, METAL1, 0.275, HEIGHT - 0.105, 0.72, HEIGHT + 0.105)
    box(cell, METAL1, 1.305, HEIGHT - 0.105, 1.75, HEIGHT + 0.105)
    box(cell, METAL1, 2.48, HEIGHT - 0.105, 3.01, HEIGHT + 0.105)
    box(cell, METAL1, 3.245, HEIGHT - 0.105, 3.93, HEIGHT + 0.105)

    # Via1 to the column tracks and the word-line pads
    for x, y in [(0, Y_RWL), (0.935, Y_HIGH), (WIDTH, Y_LOW),
                 (TRACKS["RBL"], HEIGHT), (TRACKS["WBL"], HEIGHT),
                 (TRACKS["VSS"], 0), (TRACKS["VDD"], 0), (TRACKS["VDD"], HEIGHT),
                 (TRACKS["VSS2"], HEIGHT), (TRACKS["WBLB"], 0)]:
        square(cell, VIA1, VIA_SIZE, x, y)

    # Metal2 column tracks and word-line pads
    for x in TRACKS.values():
        box(cell, METAL2, x - 0.10, 0, x + 0.10, HEIGHT)
    box(cell, METAL2, -0.10, 0.75, 0.10, 1.48)
    box(cell, METAL2, 0.835, 0.255, 1.035, 1.345)
    box(cell, METAL2, WIDTH - 0.10, 0.20, WIDTH + 0.10, 0.95)

    # Via2 and Metal3 word lines
    for x, y in [(0, Y_RWL), (0.935, Y_WWL), (WIDTH, Y_WWL)]:
        square(cell, VIA2, VIA_SIZE, x, y)
    box(cell, METAL3, 0, Y_WWL - 0.10, WIDTH, Y_WWL + 0.10)
    box(cell, METAL3, 0, Y_RWL - 0.10, WIDTH, Y_RWL + 0.10)


# ------------------------------------------------------------------------------
# Tap row, below the lower edge of a cell
# ------------------------------------------------------------------------------
# The n-well of each column ends in an N+ tap to VDD, and a P+ strip under the
# whole row ties the substrate to VSS. A tap row at each end of the array keeps
# every device well inside the 20 um of LU.a and LU.b.

def draw_tap(cell):
    box(cell, NWELL, 1.91, -0.92, 3.34, 0)
    box(cell, PSD, 1.91, -0.34, 3.34, 0)
    box(cell, ACTIV, 2.15, -0.68, 3.10, -0.38)
    for x in (2.40, 2.85):
        square(cell, CONT, CONT_SIZE, x, -0.53)
    box(cell, METAL1, 0, -0.635, WIDTH, -0.425)
    square(cell, VIA1, VIA_SIZE, TRACKS["VDD"], -0.53)

    box(cell, ACTIV, 0, -1.53, WIDTH, -1.23)
    box(cell, PSD, 0, -1.56, WIDTH, -1.20)
    for x in (0.30, 0.80, 1.30, 1.91, 2.40, 2.90, 3.39, 3.90):
        square(cell, CONT, CONT_SIZE, x, -1.38)
    box(cell, METAL1, 0, -1.485, WIDTH, -1.275)
    for name in ("VSS", "VSS2"):
        square(cell, VIA1, VIA_SIZE, TRACKS[name], -1.38)

    for x in TRACKS.values():
        box(cell, METAL2, x - 0.10, -TAP, x + 0.10, 0)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def place(top, cell, column, y, flip_y):
    """Odd columns mirrored in x, flip_y mirrors in y about the given edge."""
    flip_x = column % 2 == 1
    x = (column + 1) * WIDTH if flip_x else column * WIDTH
    if flip_x and flip_y:
        top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793))
    elif flip_x:
        top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793,
                                x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=flip_y))


def track_x(column, name):
    offset = TRACKS[name]
    return (column + 1) * WIDTH - offset if column % 2 else column * WIDTH + offset


def label(top, layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                        texttype=LABEL[layer][1]))


def build():
    library = gdstk.Library("sram256_array", unit=1e-6, precision=1e-9)
    bitcell = library.new_cell("array_cell")
    tap = library.new_cell("array_tap")
    top = library.new_cell("array")
    draw_bitcell(bitcell)
    draw_tap(tap)

    # cells: row r on WWLr and RWLr, column c on WBLc, WBLBc and RBLc
    for row in range(ROWS):
        flip_y = row % 2 == 1
        y = (row + 1) * HEIGHT if flip_y else row * HEIGHT
        for column in range(COLUMNS):
            place(top, bitcell, column, y, flip_y)

    # tap rows at both ends
    for column in range(COLUMNS):
        place(top, tap, column, 0, False)
        place(top, tap, column, ROWS * HEIGHT, True)

    # word lines carried past the end contacts, labelled at the left end
    span = COLUMNS * WIDTH
    for row in range(ROWS):
        for name, offset in (("WWL", Y_WWL), ("RWL", Y_RWL)):
            y = (row + 1) * HEIGHT - offset if row % 2 else row * HEIGHT + offset
            box(top, METAL3, -0.30, y - 0.10, 0, y + 0.10)
            box(top, METAL3, span, y - 0.10, span + 0.30, y + 0.10)
            label(top, METAL3, f"{name}{row}", -0.20, y)

    # bit lines labelled on Metal2 in the lower tap row
    for column in range(COLUMNS):
        for name in ("WBL", "WBLB", "RBL"):
            label(top, METAL2, f"{name}{column}", track_x(column, name), -1.0)

    # substrate tie implant carried past the ends of the P+ strips
    for low, high in ((-1.56, -1.20), (ROWS * HEIGHT + 1.20, ROWS * HEIGHT + 1.56)):
        box(top, PSD, -0.40, low, span + 0.40, high)

    # supplies labelled on the lower tap row's Metal1 bars
    label(top, METAL1, "VDD", 0.10, -0.53)
    label(top, METAL1, "VSS", 0.10, -1.38)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="build/layout/array.gds")
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(output))


if __name__ == "__main__":
    main()
