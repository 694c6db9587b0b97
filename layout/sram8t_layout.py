#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sram8t_layout.py             bitcell, dummy cell and 4x4 tile
# ----------------------------------------------------------------------------
"""Draw sram8t_cell, sram8t_dummy and sram8t_tile on the sky130A layers.

Run from the repository root with the klayout module on the path:
python3 layout/sram8t_layout.py [OUTPUT_FOLDER]. One GDS is written per cell.
"""

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5)}

# ----------------------------------------------------------------------------
# Cell pitch and placement, um
# ----------------------------------------------------------------------------
WIDTH = 4.52
HEIGHT = 4.845
CUT = 0.17                 # licon and mcon side

# core columns, left half; the right half is the mirror image
CONTACT_Q = 1.495          # storage node contact column, left edge
CONTACT_MID = 2.175        # supply and rwl contact column, left edge
GATE_QB = 1.92             # centre of the poly that carries qb
CORE_LEFT = 1.455          # core diffusion edge
ACCESS_LEFT = 0.385        # access diffusion, 0.55 wide
ACCESS_WIDTH = 0.55
SPINE = (0.105, 0.255)     # poly that joins the access fingers

# rows
TAP_TOP = 0.26
READ = (0.53, 1.53)
PULLDOWN = (1.80, 2.22)
PULLUP = (3.315, 4.315)
NTAP_BOTTOM = 4.585
POLY_CONTACT_QB = 2.41     # licon on the qb poly, lower
POLY_CONTACT_Q = 2.91      # licon on the q poly, upper
ACCESS_BOTTOM = 1.80
ACCESS_PITCH = 0.53        # contact, gate L 0.25 and two 0.055 spaces
ACCESS_GATE = 0.25

# metal tracks
VSS_RAIL = (0.0, 0.30)
RWL_TRACK = (0.55, 0.84)
WWL_TRACK = (2.335, 2.575)
VDD_RAIL = (4.55, HEIGHT)
VDD_LINE = 1.12            # vdd on metal 2, between wbl and rbl

# Cuts near the top and bottom edges stay half a spacing inside, so that
# the mirrored row's copies keep licon, via (0.17) and mcon (0.19) spacing.
EDGE_CUT = 0.085
EDGE_MCON = 0.095


def mirror(x1, x2):
    return WIDTH - x2, WIDTH - x1


class Pen:
    """Boxes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def both(self, layer, x1, y1, x2, y2):
        left, right = mirror(x1, x2)
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, left, y1, right, y2)

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))


def access_centres():
    first = ACCESS_BOTTOM + 0.04 + CUT / 2
    return [first + ACCESS_PITCH * k for k in range(5)]


# ----------------------------------------------------------------------------
# Bitcell and dummy
# ----------------------------------------------------------------------------
def draw_devices(pen):
    """Wells, implants, diffusion, poly and every licon; shared by cell and dummy."""
    core = (CORE_LEFT, WIDTH - CORE_LEFT)
    mid = WIDTH / 2

    # wells and taps
    pen.box(NWELL, CORE_LEFT - 0.18, PULLUP[0] - 0.18, WIDTH - CORE_LEFT + 0.18, HEIGHT + 0.18)
    pen.box(TAP, mid - 0.205, 0.0, mid + 0.205, TAP_TOP)
    pen.box(TAP, core[0], NTAP_BOTTOM, core[1], HEIGHT)
    pen.box(PSDM, mid - 0.33, -0.125, mid + 0.33, 0.395)
    pen.box(PSDM, core[0] - 0.125, PULLUP[0] - 0.125, core[1] + 0.125, 4.45)
    pen.box(NSDM, ACCESS_LEFT - 0.125, 0.395, WIDTH - ACCESS_LEFT + 0.125, PULLDOWN[1] + 0.125)
    pen.both(NSDM, ACCESS_LEFT - 0.125, 0.395, ACCESS_LEFT + ACCESS_WIDTH + 0.125, 4.45)
    pen.box(NSDM, ACCESS_LEFT - 0.125, 4.45, WIDTH - ACCESS_LEFT + 0.125, HEIGHT + 0.125)

    # core diffusion strips: read, pull-down, pull-up
    for bottom, top in (READ, PULLDOWN, PULLUP):
        pen.box(DIFF, core[0], bottom, core[1], top)

    # core gates; the read, pull-down and pull-up gates of one side are one poly
    for centre in (GATE_QB, WIDTH - GATE_QB):
        pen.box(POLY, centre - 0.15, READ[0] - 0.13, centre + 0.15, PULLDOWN[0])
        pen.box(POLY, centre - 0.20, PULLDOWN[0] - 0.13, centre + 0.20, PULLDOWN[1] + 0.13)
        pen.box(POLY, centre - 0.10, PULLDOWN[1], centre + 0.10, PULLUP[1] + 0.13)
    pen.box(POLY, GATE_QB - 0.135, POLY_CONTACT_QB - 0.08, GATE_QB + 0.135, POLY_CONTACT_QB + CUT + 0.08)
    right = WIDTH - GATE_QB
    pen.box(POLY, right - 0.135, POLY_CONTACT_Q - 0.08, right + 0.135, POLY_CONTACT_Q + CUT + 0.08)
    pen.cut(LICON, GATE_QB - CUT / 2, POLY_CONTACT_QB)
    pen.cut(LICON, right - CUT / 2, POLY_CONTACT_Q)
    pen.box(NPC, GATE_QB - 0.185, POLY_CONTACT_QB - 0.10, right + 0.185, POLY_CONTACT_Q + CUT + 0.10)

    # core diffusion contacts
    for x in (CONTACT_Q, CONTACT_MID, WIDTH - CONTACT_Q - CUT):
        pen.cut(LICON, x, sum(PULLDOWN) / 2 - CUT / 2)
        for y in (3.56, 3.90):
            pen.cut(LICON, x, y)
        for y in (0.61, 0.95) if x == CONTACT_MID else (0.94, 1.28):
            pen.cut(LICON, x, y)

    # tap contacts
    pen.cut(LICON, CONTACT_MID, EDGE_CUT)
    pen.cut(LICON, CONTACT_MID, HEIGHT - EDGE_CUT - CUT)

    # access devices, four fingers a side on a vertical strip
    centres = access_centres()
    top = centres[-1] + CUT / 2 + 0.04
    pen.both(DIFF, ACCESS_LEFT, ACCESS_BOTTOM, ACCESS_LEFT + ACCESS_WIDTH, top)
    for centre in centres[:-1]:
        gate = centre + CUT / 2 + 0.055
        pen.both(POLY, SPINE[0], gate, ACCESS_LEFT + ACCESS_WIDTH + 0.13, gate + ACCESS_GATE)
    pen.both(POLY, SPINE[0], 1.36, SPINE[1], centres[-2] + CUT / 2 + 0.055 + ACCESS_GATE)
    pen.both(POLY, SPINE[0], 1.36, SPINE[0] + 0.27, 1.69)
    pen.both(NPC, 0.0, 1.34, SPINE[0] + 0.32, 1.71)
    pen.both(LICON, SPINE[0] + 0.05, 1.44, SPINE[0] + 0.05 + CUT, 1.44 + CUT)
    for centre in centres:
        pen.both(LICON, ACCESS_LEFT + 0.19, centre - CUT / 2, ACCESS_LEFT + 0.19 + CUT, centre + CUT / 2)


def draw_rails(pen):
    """Supply rails and the vias that tie taps and pull-down sources to them."""
    mid = WIDTH / 2
    pen.box(MET1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    pen.box(MET1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    pen.box(MET2, mid - 0.16, 0.0, mid + 0.16, HEIGHT)
    pen.both(MET2, VDD_LINE - 0.16, 0.0, VDD_LINE + 0.16, HEIGHT)
    pen.both(VIA, VDD_LINE - 0.075, HEIGHT - EDGE_CUT - 0.15, VDD_LINE + 0.075, HEIGHT - EDGE_CUT)

    # p-tap to vss
    pen.box(LI, CONTACT_MID - 0.08, EDGE_CUT, CONTACT_MID + CUT + 0.08, EDGE_MCON + CUT)
    pen.cut(MCON, CONTACT_MID, EDGE_MCON)
    pen.box(VIA, mid - 0.075, EDGE_CUT, mid + 0.075, EDGE_CUT + 0.15)

    # pull-down sources to vss
    y = sum(PULLDOWN) / 2 - CUT / 2
    pen.box(LI, CONTACT_MID - 0.08, y, CONTACT_MID + CUT + 0.08, y + CUT)
    pen.cut(MCON, CONTACT_MID, y)
    pen.box(MET1, mid - 0.16, y - 0.045, mid + 0.16, y + CUT + 0.045)
    pen.box(VIA, mid - 0.075, y + 0.01, mid + 0.075, y + 0.16)

    # n-tap to vdd
    pen.box(LI, CONTACT_MID - 0.08, HEIGHT - EDGE_MCON - CUT, CONTACT_MID + CUT + 0.08, HEIGHT)
    pen.cut(MCON, CONTACT_MID, HEIGHT - EDGE_MCON - CUT)


def draw_cell(pen):
    mid = WIDTH / 2
    centres = access_centres()
    q_left, qb_left = CONTACT_Q, WIDTH - CONTACT_Q - CUT
    draw_devices(pen)
    draw_rails(pen)

    # storage nodes: pull-up and pull-down drains, access inner diffusions
    pen.box(LI, q_left, sum(PULLDOWN) / 2 - CUT / 2 - 0.08, q_left + CUT, 4.15)
    pen.box(LI, qb_left, sum(PULLDOWN) / 2 - CUT / 2 - 0.08, qb_left + CUT, 4.15)
    for centre in centres[1::2]:
        pen.box(LI, ACCESS_LEFT + 0.11, centre - CUT / 2, q_left + CUT, centre + CUT / 2)
        pen.box(LI, qb_left, centre - CUT / 2, WIDTH - ACCESS_LEFT - 0.11, centre + CUT / 2)

    # cross-coupling: each poly to the far storage node
    right = WIDTH - GATE_QB
    pen.box(LI, GATE_QB - CUT / 2, POLY_CONTACT_QB - 0.08, qb_left + CUT, POLY_CONTACT_QB + CUT + 0.08)
    pen.box(LI, q_left, POLY_CONTACT_Q - 0.08, right + CUT / 2, POLY_CONTACT_Q + CUT + 0.08)

    # pull-up sources to the n-tap
    pen.box(LI, CONTACT_MID, 3.48, CONTACT_MID + CUT, NTAP_BOTTOM)

    # read wordline: the shared read source
    pen.box(LI, CONTACT_MID - 0.08, 0.61, CONTACT_MID + CUT + 0.08, 1.12)
    pen.cut(MCON, CONTACT_MID, 0.61)
    pen.box(MET1, 0.0, RWL_TRACK[0], WIDTH, RWL_TRACK[1])

    # read bitlines
    for x, name in ((q_left, "rbl"), (qb_left, "rblb")):
        pen.box(LI, x, 0.86, x + CUT, READ[1])
        pen.cut(MCON, x, 1.28)
        centre = x + CUT / 2
        pen.box(MET1, centre - 0.13, 1.205, centre + 0.13, 1.525)
        pen.box(VIA, centre - 0.075, 1.29, centre + 0.075, 1.44)
        pen.box(MET2, centre - 0.13, 0.0, centre + 0.13, HEIGHT)
        pen.label(MET2, name, centre, 3.0)

    # write bitlines on the access outer diffusions
    for x, name in ((ACCESS_LEFT + ACCESS_WIDTH / 2, "wbl"), (WIDTH - ACCESS_LEFT - ACCESS_WIDTH / 2, "wblb")):
        pen.box(MET2, x - 0.13, 0.0, x + 0.13, HEIGHT)
        for centre in centres[::2]:
            pen.box(LI, x - CUT / 2, centre - 0.165, x + CUT / 2, centre + 0.165)
            pen.cut(MCON, x - CUT / 2, centre - CUT / 2)
            pen.box(MET1, x - 0.13, centre - 0.16, x + 0.13, centre + 0.16)
            pen.box(VIA, x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        pen.label(MET2, name, x, 0.4)

    # write wordline: spine contact, drop and track
    pen.both(LI, SPINE[0] + 0.05, 1.36, SPINE[0] + 0.05 + CUT, 1.69)
    pen.both(MCON, SPINE[0] + 0.05, 1.44, SPINE[0] + 0.05 + CUT, 1.44 + CUT)
    pen.both(MET1, SPINE[0] - 0.005, 1.38, SPINE[0] + 0.275, WWL_TRACK[1])
    pen.box(MET1, 0.0, WWL_TRACK[0], WIDTH, WWL_TRACK[1])

    # labels
    pen.label(MET1, "wwl", mid, sum(WWL_TRACK) / 2)
    pen.label(MET1, "rwl", mid, sum(RWL_TRACK) / 2)
    pen.label(MET1, "vdd", mid, sum(VDD_RAIL) / 2)
    pen.label(MET2, "vss", mid, 1.0)
    pen.label(LI, "q", q_left + CUT / 2, 3.2)
    pen.label(LI, "qb", qb_left + CUT / 2, 3.6)


def draw_dummy(pen):
    """Every transistor on vss, the pull-ups in their vdd well; lines pass over."""
    centres = access_centres()
    q_left, qb_left = CONTACT_Q, WIDTH - CONTACT_Q - CUT
    draw_devices(pen)
    draw_rails(pen)

    # storage node columns, joined to the pull-down sources
    y = sum(PULLDOWN) / 2 - CUT / 2
    pen.box(LI, q_left, 0.86, q_left + CUT, 4.15)
    pen.box(LI, qb_left, 0.86, qb_left + CUT, 4.15)
    pen.box(LI, q_left, y, qb_left + CUT, y + CUT)

    # both polys and the pull-up sources on the same node
    right = WIDTH - GATE_QB
    pen.box(LI, GATE_QB - CUT / 2, POLY_CONTACT_QB - 0.08, qb_left + CUT, POLY_CONTACT_QB + CUT + 0.08)
    pen.box(LI, q_left, POLY_CONTACT_Q - 0.08, right + CUT / 2, POLY_CONTACT_Q + CUT + 0.08)
    pen.box(LI, CONTACT_MID, POLY_CONTACT_Q, CONTACT_MID + CUT, 4.15)

    # read source down to the pull-down sources
    pen.box(LI, CONTACT_MID - 0.08, 0.61, CONTACT_MID + CUT + 0.08, 1.12)
    pen.box(LI, CONTACT_MID, 0.61, CONTACT_MID + CUT, y + CUT)

    # access strips with their spine on the storage node columns
    for centre in centres[1::2]:
        pen.both(LI, ACCESS_LEFT + 0.11, centre - CUT / 2, q_left + CUT, centre + CUT / 2)
    pen.both(LI, ACCESS_LEFT + 0.19, 1.36, ACCESS_LEFT + 0.19 + CUT, centres[-1] + 0.165)
    pen.both(LI, SPINE[0] + 0.05, 1.36, ACCESS_LEFT + 0.19 + CUT, 1.69)

    # lines that cross the dummy
    for x in (ACCESS_LEFT + ACCESS_WIDTH / 2, q_left + CUT / 2):
        pen.both(MET2, x - 0.13, 0.0, x + 0.13, HEIGHT)
    pen.box(MET1, 0.0, RWL_TRACK[0], WIDTH, RWL_TRACK[1])
    pen.box(MET1, 0.0, WWL_TRACK[0], WIDTH, WWL_TRACK[1])

    mid = WIDTH / 2
    pen.label(MET1, "wwl", mid, sum(WWL_TRACK) / 2)
    pen.label(MET1, "rwl", mid, sum(RWL_TRACK) / 2)
    pen.label(MET1, "vdd", mid, sum(VDD_RAIL) / 2)
    pen.label(MET2, "vss", mid, 1.0)
    for x, name in ((ACCESS_LEFT + ACCESS_WIDTH / 2, "wbl"), (q_left + CUT / 2, "rbl")):
        pen.label(MET2, name, x, 3.0)
        pen.label(MET2, name + "b", WIDTH - x, 3.0)


# ----------------------------------------------------------------------------
# Tile: 4x4 bitcells in a ring of dummies
# ----------------------------------------------------------------------------
SIDE = 6


def placement(row, column):
    """Odd columns are mirrored in x and odd rows in y, so neighbours share rails, taps and wells."""
    x, y = column * WIDTH, row * HEIGHT
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    if flip_x and flip_y:
        return db.DTrans(2, False, x + WIDTH, y + HEIGHT)
    if flip_x:
        return db.DTrans(2, True, x + WIDTH, y)
    if flip_y:
        return db.DTrans(0, True, x, y + HEIGHT)
    return db.DTrans(0, False, x, y)


def draw_tile(layout, cell, bitcell, dummy):
    pen = Pen(layout, cell)
    for row in range(SIDE):
        for column in range(SIDE):
            inner = 0 < row < SIDE - 1 and 0 < column < SIDE - 1
            child = bitcell if inner else dummy
            cell.insert(db.DCellInstArray(child.cell_index(), placement(row, column)))

    for index in range(SIDE - 2):
        row = column = index + 1
        move = placement(row, 0)
        pen.label(MET1, f"wwl{index}", *point(move, WIDTH / 2, sum(WWL_TRACK) / 2))
        pen.label(MET1, f"rwl{index}", *point(move, WIDTH / 2, sum(RWL_TRACK) / 2))
        move = placement(0, column)
        for name, x in (("wbl", ACCESS_LEFT + ACCESS_WIDTH / 2), ("rbl", CONTACT_Q + CUT / 2)):
            pen.label(MET2, f"{name}{index}", *point(move, x, 3.0))
            pen.label(MET2, f"{name}b{index}", *point(move, WIDTH - x, 3.0))
    pen.label(MET1, "vdd", *point(placement(0, 0), WIDTH / 2, sum(VDD_RAIL) / 2))
    pen.label(MET2, "vss", *point(placement(0, 0), WIDTH / 2, 1.0))


def point(move, x, y):
    moved = move * db.DPoint(x, y)
    return moved.x, moved.y


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def outline(pen):
    pen.box(BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    for name, draw in (("sram8t_cell", draw_cell), ("sram8t_dummy", draw_dummy)):
        layout = new_layout()
        pen = Pen(layout, layout.create_cell(name))
        draw(pen)
        outline(pen)
        layout.write(str(folder / f"{name}.gds"))

    layout = new_layout()
    cells = {}
    for name, draw in (("sram8t_cell", draw_cell), ("sram8t_dummy", draw_dummy)):
        cells[name] = layout.create_cell(name)
        draw(Pen(layout, cells[name]))
        outline(Pen(layout, cells[name]))
    tile = layout.create_cell("sram8t_tile")
    draw_tile(layout, tile, cells["sram8t_cell"], cells["sram8t_dummy"])
    layout.write(str(folder / "sram8t_tile.gds"))


if __name__ == "__main__":
    main()
