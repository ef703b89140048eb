#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# columns.py  column tile and 16-column strip layout
# ------------------------------------------------------------------------------
"""Draw the column tile and the column strip into build/layout.

The tile is one read column above one write column, on the array's column
pitch. Its upper edge is y = 0 and it is drawn downwards, in rows of a PMOS
strip and an NMOS strip between horizontal supply rails, each row mirrored
on its neighbour so that the two share a rail. The strip places 16 tiles
with odd tiles mirrored in x as in the array, and taps WSEL[c mod 4] and
DIN[c div 4] from its Metal3 tracks.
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
# Tile frame (um)
# ------------------------------------------------------------------------------

COLUMNS   = 16
WIDTH     = 4.22
GRID      = 0.005

CONT_SIZE = 0.16
VIA_SIZE  = 0.19
WIRE      = 0.20
PAD       = 0.30                # dog-bone pad and gate contact pad
ENDCAP    = 0.18                # poly past Activ
END       = 0.15                # Activ past an end contact
GAP       = 1.10                # PMOS to NMOS strip in a row
TO_PSTRIP = 0.63                # rail centre to PMOS strip
TO_NSTRIP = 0.48                # rail centre to NMOS strip

# bit-line entries, array supplies on Metal2, the edge straps
TRACKS    = {"RBL": 0.42, "WBL": 1.45, "VSS": 1.91, "VDD": 2.625, "WBLB": 3.80}
VSS_STRAP = (0.0, 0.20)
VDD_STRAP = (WIDTH - 0.20, WIDTH)

# Metal2 pins at the lower edge and the strip's select tracks
X_RDATA   = 0.50
X_CS      = 1.095
X_DIN     = 3.135
Y_WSEL    = [-22.75 - 0.50 * k for k in range(4)]
Y_DIN     = [-24.75 - 0.50 * k for k in range(4)]
BOTTOM    = -26.55


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, size, x, y):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, x0, x1, y, width=WIRE, ext=True):
    end = width / 2 if ext else 0
    box(cell, layer, min(x0, x1) - end, y - width / 2, max(x0, x1) + end, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=WIRE, ext=True):
    end = width / 2 if ext else 0
    box(cell, layer, x - width / 2, min(y0, y1) - end, x + width / 2, max(y0, y1) + end)


def track(cell, y):
    hwire(cell, METAL3, 0, WIDTH, y, ext=False)


def pad(cell, layer, x0, x1, y0, y1):
    """Metal widened around a via, for the area rules or to close a notch."""
    box(cell, layer, x0, y0, x1, y1)


def via1(cell, x, y):
    square(cell, VIA1, VIA_SIZE, x, y)
    box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, METAL2, x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def via2(cell, x, y):
    square(cell, VIA2, VIA_SIZE, x, y)
    box(cell, METAL2, x - 0.10, y - 0.145, x + 0.10, y + 0.145)
    box(cell, METAL3, x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def stack(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def strip(cell, yc, items):
    """Activ strip centred on yc: nodes ("c" contacted, "d" plain) between gates."""
    nodes, gates = items[0::2], items[1::2]
    for i, (_, _, width) in enumerate(gates):
        left = nodes[i][1] - (END if i == 0 else 0)
        right = nodes[i + 1][1] + (END if i == len(gates) - 1 else 0)
        box(cell, ACTIV, left, yc - width / 2, right, yc + width / 2)
    for i, (kind, x) in enumerate(nodes):
        if kind != "c":
            continue
        width = min(gate[2] for gate in gates[max(i - 1, 0):i + 1])
        if width < PAD:
            square(cell, ACTIV, PAD, x, yc)
        count = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
        ys = [yc + 0.34 * (k - (count - 1) / 2) for k in range(count)]
        for y in ys:
            square(cell, CONT, CONT_SIZE, x, y)
        box(cell, METAL1, x - 0.10, ys[0] - 0.13, x + 0.10, ys[-1] + 0.13)


def poly(cell, x0, length, y0, y1):
    box(cell, GATPOLY, x0, y0, x0 + length, y1)


def gate_contact(cell, x, y):
    square(cell, GATPOLY, PAD, x, y)
    square(cell, CONT, CONT_SIZE, x, y)
    box(cell, METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


# ------------------------------------------------------------------------------
# Rows and rails
# ------------------------------------------------------------------------------

def rail(cell, y, net):
    """Metal1 rail with its well or substrate tap, joined to its edge strap."""
    if net == "VDD":
        box(cell, METAL1, 0.40, y - 0.15, WIDTH, y + 0.15)
        box(cell, ACTIV, 0.45, y - 0.15, 3.95, y + 0.15)
        box(cell, NWELL, 0, y - 0.39, WIDTH, y + 0.39)
    else:
        box(cell, METAL1, 0, y - 0.15, WIDTH - 0.40, y + 0.15)
        box(cell, ACTIV, 0.15, y - 0.15, 3.70, y + 0.15)
        box(cell, PSD, 0, y - 0.18, WIDTH, y + 0.18)
    x = 0.65
    while x < 3.60:
        square(cell, CONT, CONT_SIZE, x, y)
        x += 0.50


def row(cell, y_rail, pmos_first, half_p, half_n, gap=GAP):
    """Strip centres and gate-contact levels of a row hanging below y_rail."""
    if pmos_first:
        yc_p = y_rail - TO_PSTRIP - half_p
        lv_p = yc_p - half_p - 0.30
        yc_n = yc_p - half_p - gap - half_n
        lv_n = yc_n + half_n + 0.30
        next_rail = yc_n - half_n - TO_NSTRIP
        well = (y_rail, yc_p - half_p - 0.31)
    else:
        yc_n = y_rail - TO_NSTRIP - half_n
        lv_n = yc_n - half_n - 0.30
        yc_p = yc_n - half_n - gap - half_p
        lv_p = yc_p + half_p + 0.30
        next_rail = yc_p - half_p - TO_PSTRIP
        well = (yc_p + half_p + 0.31, next_rail)
    box(cell, NWELL, 0, well[0], WIDTH, well[1])
    box(cell, PSD, 0, yc_p - half_p - 0.30, WIDTH, yc_p + half_p + 0.30)
    return dict(yc_p=yc_p, yc_n=yc_n, lv_p=lv_p, lv_n=lv_n,
                lv_mid=(lv_p + lv_n) / 2, next_rail=next_rail)


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def draw_column(cell):
    m1, m2, m3 = METAL1, METAL2, METAL3
    rails = {"VDD": [], "VSS": []}

    # sense inverter, keepers and precharge at the RBL entry
    y = -1.60
    rails["VDD"].append(y)
    r = row(cell, y, True, 0.45, 0.15)
    p, n = r["yc_p"], r["yc_n"]
    strip(cell, p, [("c", 0.46), (0.69, 0.13, 0.6), ("c", 1.05), (1.28, 1.0, 0.15), ("c", 2.51)])
    strip(cell, p, [("c", 3.04), (3.27, 0.13, 0.9), ("c", 3.70)])
    strip(cell, n, [("c", 1.05), (1.28, 1.0, 0.15), ("c", 2.51), (3.27, 0.13, 0.15), ("c", 3.70)])
    poly(cell, 0.69, 0.13, p + 0.30 + ENDCAP, r["lv_n"])
    box(cell, GATPOLY, 0.54, r["lv_n"] - 0.15, 0.82, r["lv_n"] + 0.15)
    poly(cell, 1.28, 1.0, p + 0.075 + ENDCAP, n - 0.075 - ENDCAP)
    poly(cell, 3.27, 0.13, p + 0.45 + ENDCAP, n - 0.075 - ENDCAP)
    gate_contact(cell, 0.54, r["lv_n"])
    gate_contact(cell, 1.78, r["lv_n"])
    gate_contact(cell, 3.335, r["lv_p"])
    vwire(cell, m1, 0.46, p, r["lv_p"])
    hwire(cell, m1, 0.46, 3.315, r["lv_p"])
    vwire(cell, m1, 1.05, r["lv_p"], n)
    vwire(cell, m1, 2.51, p, r["lv_p"])
    vwire(cell, m1, 3.70, p, n)
    hwire(cell, m1, 1.78, 3.70, r["lv_n"])
    vwire(cell, m1, 1.05, p, y)
    vwire(cell, m1, 3.04, p, y)
    via1(cell, TRACKS["RBL"], p)
    vwire(cell, m2, TRACKS["RBL"], 0, p, ext=False)
    stack(cell, 0.54, r["lv_n"])
    pad(cell, m1, 0.30, 0.70, r["lv_n"] - 0.145, r["lv_n"] + 0.145)
    pad(cell, m2, 0.30, 0.80, r["lv_n"] - 0.145, r["lv_n"] + 0.145)
    track(cell, r["lv_n"])
    y_pre = r["lv_n"]
    via1(cell, 3.39, r["lv_n"])
    pad(cell, m1, 3.285, 3.80, r["lv_n"] - 0.145, r["lv_n"] + 0.145)
    y_so = r["lv_n"]
    y = r["next_rail"]
    vwire(cell, m1, 2.51, n, y)
    rails["VSS"].append(y)

    # latch pass gate and keeper, their gates in line on both strips
    r = row(cell, y, False, 0.15, 0.15)
    p, n = r["yc_p"], r["yc_n"]
    strip(cell, n, [("c", 0.90), (1.25, 0.13, 0.3), ("c", 1.73), (2.08, 0.13, 0.15),
                    ("d", 2.56), (2.91, 0.13, 0.15), ("c", 3.39)])
    strip(cell, p, [("c", 0.90), (1.25, 0.13, 0.15), ("d", 1.73), (2.08, 0.13, 0.15),
                    ("c", 2.56), (2.91, 0.13, 0.3), ("c", 3.39)])
    for x0 in (1.25, 2.08, 2.91):
        poly(cell, x0, 0.13, n + 0.15 + ENDCAP, p - 0.15 - ENDCAP)
        gate_contact(cell, x0 + 0.065, r["lv_p"])
    vwire(cell, m1, 3.39, n, y)
    vwire(cell, m1, 1.73, n, r["lv_n"])
    hwire(cell, m1, 1.73, 2.56, r["lv_n"])
    vwire(cell, m1, 2.56, r["lv_n"], p)
    via1(cell, 2.37, r["lv_n"])
    y_x = r["lv_n"]
    # SO down on Metal2 from the sense row and across on Metal3
    vwire(cell, m2, 3.39, y_so, r["lv_p"])
    via1(cell, 3.39, r["lv_p"])
    vwire(cell, m1, 3.39, p, r["lv_p"])
    via2(cell, 3.39, n)
    hwire(cell, m3, 0.62, 3.39, n)
    stack(cell, 0.62, n)
    pad(cell, m1, 0.515, 1.00, n - 0.145, n + 0.145)
    pad(cell, m2, 0.52, 0.72, n - 0.145, n + 0.60)
    # LE, RDATA and LEB pads
    hwire(cell, m1, 0.62, 1.315, r["lv_p"])
    via1(cell, 0.62, r["lv_p"])
    y_le_pad = r["lv_p"]
    via1(cell, 1.86, r["lv_p"])
    pad(cell, m1, 1.755, 2.225, r["lv_p"] - 0.145, r["lv_p"] + 0.145)
    y_rdata = r["lv_p"]
    via1(cell, 2.975, r["lv_p"])
    pad(cell, m1, 2.87, 3.08, r["lv_p"] - 0.30, r["lv_p"] + 0.145)
    y_leb = r["lv_p"]
    y = r["next_rail"]
    vwire(cell, m1, 0.90, p, y)
    rails["VDD"].append(y)

    # LE inverter and latch output inverter
    r = row(cell, y, True, 0.30, 0.15, gap=1.30)
    p, n = r["yc_p"], r["yc_n"]
    for yc, width in ((p, 0.6), (n, 0.3)):
        strip(cell, yc, [("c", 1.70), (2.00, 0.13, width), ("c", 2.43), (2.73, 0.13, width),
                         ("c", 3.21)])
    for x0 in (2.00, 2.73):
        poly(cell, x0, 0.13, p + 0.30 + ENDCAP, n - 0.15 - ENDCAP)
    gate_contact(cell, 2.065, r["lv_p"])
    gate_contact(cell, 2.795, r["lv_n"])
    vwire(cell, m1, 1.70, p, n)
    vwire(cell, m1, 3.21, p, n)
    vwire(cell, m1, 2.43, p, y)
    via1(cell, 2.37, r["lv_p"])
    pad(cell, m1, 1.985, 2.475, r["lv_p"] - 0.145, r["lv_p"] + 0.145)
    vwire(cell, m2, 2.37, y_x, r["lv_p"])
    vwire(cell, m2, 1.86, y_rdata, p)
    via1(cell, 1.86, p)
    hwire(cell, m1, 1.70, 1.86, p)
    vwire(cell, m2, 2.975, y_leb, p)
    via1(cell, 2.975, p)
    pad(cell, m1, 2.87, 3.31, p - 0.145, p + 0.145)
    vwire(cell, m2, 0.62, y_le_pad, r["lv_n"])
    via2(cell, 0.62, r["lv_n"])
    stack(cell, 2.795, r["lv_n"])
    pad(cell, m1, 2.69, 2.90, r["lv_n"] - 0.145, r["lv_n"] + 0.30)
    pad(cell, m2, 2.695, 2.895, r["lv_n"] - 0.60, r["lv_n"] + 0.145)
    track(cell, r["lv_n"])
    y_le = r["lv_n"]
    y_out = n - 0.10
    hwire(cell, m1, X_RDATA, 1.70, y_out)
    via1(cell, X_RDATA, y_out)
    y = r["next_rail"]
    vwire(cell, m1, 2.43, n, y)
    rails["VSS"].append(y)

    # supply track and bit-line jogs onto the driver contacts
    stack(cell, 2.625, y)
    pad(cell, m2, 2.30, 2.95, y - 0.145, y + 0.145)
    track(cell, y)
    y_vss = y
    x_wbl, x_wblb = 1.595, 3.655
    vwire(cell, m2, TRACKS["WBL"], 0, y, ext=False)
    vwire(cell, m2, TRACKS["WBLB"], 0, y, ext=False)
    hwire(cell, m2, TRACKS["WBL"], x_wbl, y)
    hwire(cell, m2, TRACKS["WBLB"], x_wblb, y)

    # bit-line drivers, WBL and WBLB sides mirrored about x = 2.625
    r = row(cell, y, False, 0.60, 0.60, gap=1.60)
    p, n = r["yc_p"], r["yc_n"]
    for yc in (p, n):
        strip(cell, yc, [("c", x_wbl), (1.935, 0.13, 1.2), ("d", 2.165), (2.265, 0.13, 1.2),
                         ("c", 2.625), (2.855, 0.13, 1.2), ("d", 3.085), (3.185, 0.13, 1.2),
                         ("c", x_wblb)])
        via1(cell, x_wbl, yc)
        via1(cell, x_wblb, yc)
    vwire(cell, m2, x_wbl, y, p)
    vwire(cell, m2, x_wblb, y, p)
    for x0 in (1.935, 3.185):
        poly(cell, x0, 0.13, n + 0.60 + ENDCAP, p - 0.60 - ENDCAP)
    for x0 in (2.265, 2.855):
        poly(cell, x0, 0.13, n + 0.60 + ENDCAP, r["lv_n"])
        poly(cell, x0, 0.13, p - 0.60 - ENDCAP, r["lv_p"])
    box(cell, GATPOLY, 2.265, r["lv_n"] - 0.15, 2.985, r["lv_n"] + 0.15)
    box(cell, GATPOLY, 2.265, r["lv_p"] - 0.15, 2.985, r["lv_p"] + 0.15)
    vwire(cell, m1, 2.625, n, y)
    # WDRV inverter, its input contact above the NMOS strip
    y_wdrv = y - 0.57
    strip(cell, n, [("c", 0.52), (0.745, 0.13, 0.3), ("c", 1.085)])
    strip(cell, p, [("c", 0.52), (0.745, 0.13, 0.6), ("c", 1.085)])
    poly(cell, 0.745, 0.13, y_wdrv, p - 0.30 - ENDCAP)
    box(cell, GATPOLY, 0.745, y_wdrv - 0.15, 1.10, y_wdrv + 0.15)
    gate_contact(cell, 0.95, y_wdrv)
    stack(cell, 0.95, y_wdrv)
    pad(cell, m1, 0.80, 1.30, y_wdrv - 0.145, y_wdrv + 0.145)
    pad(cell, m2, 0.85, 1.05, y_wdrv - 0.60, y_wdrv + 0.145)
    vwire(cell, m1, 0.52, n, y)
    vwire(cell, m1, 1.085, n, p)
    hwire(cell, m1, 1.085, 2.625, r["lv_p"])
    gate_contact(cell, 2.625, r["lv_p"])
    gate_contact(cell, 2.625, r["lv_n"])
    via1(cell, 2.625, r["lv_n"])
    pad(cell, m1, 2.30, 2.95, r["lv_n"] - 0.145, r["lv_n"] + 0.145)
    vwire(cell, m2, 2.625, r["lv_n"], y_wdrv)
    via2(cell, 2.625, y_wdrv)
    track(cell, y_wdrv)
    gate_contact(cell, 2.00, r["lv_mid"])
    gate_contact(cell, 3.25, r["lv_mid"])
    via1(cell, 2.02, r["lv_mid"])
    via1(cell, 3.24, r["lv_mid"])
    pad(cell, m1, 1.70, 2.125, r["lv_mid"] - 0.145, r["lv_mid"] + 0.145)
    pad(cell, m1, 3.135, 3.55, r["lv_mid"] - 0.145, r["lv_mid"] + 0.145)
    y_data = r["lv_mid"]
    y = r["next_rail"]
    vwire(cell, m1, 0.52, p, y)
    vwire(cell, m1, 2.625, p, y)
    rails["VDD"].append(y)

    # CS inverter and the two data inverters
    r = row(cell, y, True, 0.30, 0.15)
    p, n = r["yc_p"], r["yc_n"]
    for yc, width in ((p, 0.6), (n, 0.3)):
        strip(cell, yc, [("c", 0.80), (1.03, 0.13, width), ("c", 1.51)])
        strip(cell, yc, [("c", 2.02), (2.24, 0.13, width), ("c", 2.59), (2.81, 0.13, width),
                         ("c", 3.24)])
    for x0 in (1.03, 2.24, 2.81):
        poly(cell, x0, 0.13, p + 0.30 + ENDCAP, n - 0.15 - ENDCAP)
    gate_contact(cell, 1.095, r["lv_n"])
    via1(cell, X_CS, r["lv_n"])
    pad(cell, m1, 0.99, 1.20, r["lv_n"] - 0.145, r["lv_n"] + 0.30)
    y_cs = r["lv_n"]
    vwire(cell, m1, 1.51, p, n)
    via1(cell, 1.51, n)
    y_csb = n
    vwire(cell, m2, 2.02, y_data, p)
    vwire(cell, m2, 3.24, y_data, p)
    via1(cell, 2.02, p)
    via1(cell, 3.24, p)
    vwire(cell, m2, 2.02, p, n)
    via1(cell, 2.02, n)
    pad(cell, m1, 1.915, 2.125, n - 0.30, n + 0.145)
    vwire(cell, m1, 2.02, p, r["lv_p"])
    vwire(cell, m1, 3.24, p, n)
    gate_contact(cell, 2.875, r["lv_p"])
    hwire(cell, m1, 2.02, 2.855, r["lv_p"])
    gate_contact(cell, 2.305, r["lv_n"])
    hwire(cell, m1, 2.305, 2.45, r["lv_n"])
    via1(cell, 2.45, r["lv_n"] + 0.02)
    y_dm = r["lv_n"]
    for x in (0.80, 2.59):
        vwire(cell, m1, x, p, y)
    y = r["next_rail"]
    for x in (0.80, 2.59):
        vwire(cell, m1, x, n, y)
    rails["VSS"].append(y)

    # data select: own read-out through XTR, new data through XTD
    r = row(cell, y, False, 0.15, 0.15)
    p, n = r["yc_p"], r["yc_n"]
    for yc in (p, n):
        strip(cell, yc, [("c", 1.475), (1.825, 0.13, 0.3), ("c", 2.305), (2.655, 0.13, 0.3),
                         ("c", 3.135)])
        hwire(cell, m1, X_RDATA, 1.475, yc)
        via1(cell, X_RDATA, yc)
        via1(cell, 2.305, yc)
    pad(cell, m1, 2.20, 2.41, p - 0.30, p + 0.145)
    pad(cell, m1, 2.20, 2.41, n - 0.145, n + 0.30)
    for x0 in (1.825, 2.655):
        poly(cell, x0, 0.13, n + 0.15 + ENDCAP, r["lv_n"])
        poly(cell, x0, 0.13, p - 0.15 - ENDCAP, r["lv_p"])
        gate_contact(cell, x0 + 0.065, r["lv_n"])
        gate_contact(cell, x0 + 0.065, r["lv_p"])
    vwire(cell, m2, 2.45, y_dm, y)
    hwire(cell, m2, 2.305, 2.45, y)
    vwire(cell, m2, 2.305, y, p)
    # CS on Metal1, CSB through Metal2 and Metal3
    hwire(cell, m1, X_CS, 2.305, r["lv_p"])
    vwire(cell, m1, 2.305, r["lv_p"], r["lv_n"])
    hwire(cell, m1, 2.305, 2.72, r["lv_n"])
    via1(cell, X_CS, r["lv_p"])
    vwire(cell, m2, 1.51, y_csb, r["lv_p"])
    via1(cell, 1.51, r["lv_n"] - 0.01)
    hwire(cell, m1, 1.51, 1.89, r["lv_n"])
    via2(cell, 1.51, r["lv_p"])
    hwire(cell, m3, 1.51, 2.72, r["lv_p"])
    stack(cell, 2.72, r["lv_p"])
    pad(cell, m1, 2.615, 2.825, r["lv_p"] - 0.30, r["lv_p"] + 0.145)
    pad(cell, m2, 2.62, 2.82, r["lv_p"] - 0.145, r["lv_p"] + 0.60)
    vwire(cell, m1, X_DIN, p, n)
    via1(cell, X_DIN, p)
    y = r["next_rail"]
    rails["VDD"].append(y)
    stack(cell, 2.0, y)
    pad(cell, m2, 1.70, 2.30, y - 0.145, y + 0.145)
    track(cell, y)
    y_vdd = y

    # rails, edge straps and the pins at the lower edge
    # VSS rails stop short of the right edge and VDD rails of the left, so a
    # Metal1 strap at each edge joins one supply, shared with the mirrored
    # neighbour.
    for net, ys in rails.items():
        for y in ys:
            rail(cell, y, net)
    box(cell, METAL1, VSS_STRAP[0], rails["VSS"][-1], VSS_STRAP[1], rails["VSS"][0])
    box(cell, METAL1, VDD_STRAP[0], rails["VDD"][-1], VDD_STRAP[1], rails["VDD"][0])
    box(cell, NWELL, 0, rails["VDD"][-1] - 0.39, WIDTH, rails["VDD"][-1])
    vwire(cell, m2, X_RDATA, y_out, BOTTOM, ext=False)
    vwire(cell, m2, X_CS, y_cs, BOTTOM + 0.15, ext=False)
    vwire(cell, m2, X_DIN, p, BOTTOM + 0.15, ext=False)

    # array supplies joined at the upper edge
    vwire(cell, m2, TRACKS["VDD"], 0, rails["VDD"][0], ext=False)
    via1(cell, TRACKS["VDD"], rails["VDD"][0])
    vwire(cell, m2, TRACKS["VSS"], 0, rails["VSS"][0], ext=False)
    via1(cell, TRACKS["VSS"], rails["VSS"][0])
    return dict(PRE_B=y_pre, LE=y_le, WDRV=y_wdrv, VDD=y_vdd, VSS=y_vss)


# ------------------------------------------------------------------------------
# Strip
# ------------------------------------------------------------------------------

def place(top, cell, column):
    """Odd columns mirrored in x, as in the array."""
    if column % 2:
        top.add(gdstk.Reference(cell, (snap((column + 1) * WIDTH), 0),
                                rotation=3.141592653589793, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (snap(column * WIDTH), 0)))


def track_x(column, offset):
    return (column + 1) * WIDTH - offset if column % 2 else column * WIDTH + offset


def build():
    library = gdstk.Library("sram256_columns", unit=1e-6, precision=1e-9)
    tile = library.new_cell("column")
    rails = draw_column(tile)
    for name, x in (("RBL", TRACKS["RBL"]), ("WBL", TRACKS["WBL"]), ("WBLB", TRACKS["WBLB"])):
        label(tile, METAL2, name, x, -0.10)
    for name, y in rails.items():
        label(tile, METAL3, name, 0.10, y)
    label(tile, METAL2, "CS", X_CS, BOTTOM + 0.30)
    label(tile, METAL2, "DIN", X_DIN, BOTTOM + 0.30)
    label(tile, METAL2, "RDATA", X_RDATA, BOTTOM + 0.10)

    top = gdstk.Cell("columns")
    for column in range(COLUMNS):
        place(top, tile, column)

    # select tracks, one tap a column
    span = COLUMNS * WIDTH
    for k in range(4):
        for name, y in ((f"WSEL{k}", Y_WSEL[k]), (f"DIN{k}", Y_DIN[k])):
            hwire(top, METAL3, -0.30, span + 0.30, y, ext=False)
            label(top, METAL3, name, -0.20, y)
    for column in range(COLUMNS):
        via2(top, track_x(column, X_CS), Y_WSEL[column % 4])
        via2(top, track_x(column, X_DIN), Y_DIN[column // 4])

    # shared tracks labelled at the left end, bit lines and data at the edges
    for name, y in rails.items():
        label(top, METAL3, "RE" if name == "LE" else name, 0.10, y)
    for column in range(COLUMNS):
        for name in ("RBL", "WBL", "WBLB"):
            label(top, METAL2, f"{name}{column}", track_x(column, TRACKS[name]), -0.10)
        label(top, METAL2, f"RDATA{column}", track_x(column, X_RDATA), BOTTOM + 0.10)
    library.add(top)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output-dir", default="build/layout")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.output_dir)
    folder.mkdir(parents=True, exist_ok=True)
    library = build()
    for name in ("column", "columns"):
        cells = {cell.name: cell for cell in library.cells}
        part = gdstk.Library(library.name, unit=library.unit, precision=library.precision)
        part.add(cells[name], *cells[name].dependencies(True))
        part.write_gds(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
