#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sram8t_layout.py             bitcell, dummy cell and two tiles
# ----------------------------------------------------------------------------
"""Draw sram8t_cell, sram8t_dummy and the tiles on the sky130A layers.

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
# Rule values used below, um
# ----------------------------------------------------------------------------
CUT = 0.17                 # licon and mcon side
VIA_SIDE = 0.15
DIFF_ENCLOSURE = 0.04
GATE_SPACE = 0.055         # diffusion contact to gate
ENDCAP = 0.13              # poly past diffusion
LI_ENCLOSURE = 0.08
POLY_ENCLOSURE = (0.05, 0.08)
NPC_ENCLOSURE = 0.10
IMPLANT = 0.125
WELL = 0.18
PAD_HALF = (0.13, 0.16)    # metal pad over an mcon and via, narrow and long side

# ----------------------------------------------------------------------------
# Cell pitch and placement, um; the right half mirrors the left
# ----------------------------------------------------------------------------
WIDTH = 4.52
HEIGHT = 4.845

# columns
SPINE = (0.105, 0.255)     # poly that joins the access fingers, clear of the neighbour's
ACCESS_LEFT = 0.385
ACCESS_WIDTH = 0.55
CORE_LEFT = 1.455          # 0.34 from the access strip to the well, 0.18 inside it
CONTACT_Q = 1.495          # storage node contact column
CONTACT_MID = 2.175        # supply and read source contact column
GATE_QB = 1.92             # poly that carries qb; its mirror carries q

# core rows
TAP_TOP = 0.26
READ = (0.53, 1.53)
PULLDOWN = (1.80, 2.22)
PULLUP = (3.315, 4.315)
NTAP_BOTTOM = 4.585
POLY_CONTACT_QB = 2.41     # 0.19 above the pull-down
POLY_CONTACT_Q = 2.91      # 0.235 below the pull-up
READ_SOURCE_CONTACTS = (0.61, 0.95)
READ_DRAIN_CONTACTS = (0.94, 1.28)
PULLUP_CONTACTS = (3.56, 3.90)
PULLDOWN_CONTACT = sum(PULLDOWN) / 2 - CUT / 2
NODE_TOP = PULLUP_CONTACTS[-1] + CUT + LI_ENCLOSURE

# access strip: five contacts and four L 0.25 gates
ACCESS_BOTTOM = 1.80
ACCESS_GATE = 0.25
ACCESS_PITCH = CUT + 2 * GATE_SPACE + ACCESS_GATE
SPINE_PAD = (1.36, 1.69)   # under the strip, 0.19 clear of it
SPINE_CONTACT = 1.44

# metal tracks
VSS_RAIL = (0.0, 0.30)
RWL_TRACK = (0.55, 0.84)
WWL_TRACK = (2.335, 2.575)
VDD_RAIL = (4.55, HEIGHT)
VDD_LINE = 1.12            # vdd on metal 2, between wbl and rbl
BITLINE_PAD = (1.205, 1.525)
LABEL_Y = {"column": 3.0, "vss": 1.0}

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

    def via(self, x, y):
        half = VIA_SIDE / 2
        self.box(VIA, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))


def access_centres():
    first = ACCESS_BOTTOM + DIFF_ENCLOSURE + CUT / 2
    return [first + ACCESS_PITCH * k for k in range(5)]


def columns():
    """Left edges of the storage node contact columns, q and qb."""
    return CONTACT_Q, WIDTH - CONTACT_Q - CUT


# ----------------------------------------------------------------------------
# Bitcell and dummy
# ----------------------------------------------------------------------------
def draw_devices(pen):
    """Wells, implants, diffusion, poly and every licon; shared by cell and dummy."""
    core = (CORE_LEFT, WIDTH - CORE_LEFT)
    mid = WIDTH / 2
    low_split = (TAP_TOP + READ[0]) / 2
    high_split = (PULLUP[1] + NTAP_BOTTOM) / 2

    # wells, taps and implants
    pen.box(NWELL, core[0] - WELL, PULLUP[0] - WELL, core[1] + WELL, HEIGHT + WELL)
    pen.box(TAP, mid - 0.205, 0.0, mid + 0.205, TAP_TOP)
    pen.box(TAP, core[0], NTAP_BOTTOM, core[1], HEIGHT)
    pen.box(PSDM, mid - 0.33, -IMPLANT, mid + 0.33, low_split)
    pen.box(PSDM, core[0] - IMPLANT, PULLUP[0] - IMPLANT, core[1] + IMPLANT, high_split)
    outer = (ACCESS_LEFT - IMPLANT, WIDTH - ACCESS_LEFT + IMPLANT)
    pen.box(NSDM, outer[0], low_split, outer[1], PULLDOWN[1] + IMPLANT)
    pen.both(NSDM, outer[0], low_split, ACCESS_LEFT + ACCESS_WIDTH + IMPLANT, high_split)
    pen.box(NSDM, outer[0], high_split, outer[1], HEIGHT + IMPLANT)

    # core diffusion strips: read, pull-down, pull-up
    for bottom, top in (READ, PULLDOWN, PULLUP):
        pen.box(DIFF, core[0], bottom, core[1], top)

    # core gates; the read, pull-down and pull-up gates of one side are one poly
    for centre in (GATE_QB, WIDTH - GATE_QB):
        pen.box(POLY, centre - 0.15, READ[0] - ENDCAP, centre + 0.15, PULLDOWN[0])
        pen.box(POLY, centre - 0.20, PULLDOWN[0] - ENDCAP, centre + 0.20, PULLDOWN[1] + ENDCAP)
        pen.box(POLY, centre - 0.10, PULLDOWN[1], centre + 0.10, PULLUP[1] + ENDCAP)

    # cross-coupling contacts on the two polys
    for centre, y in ((GATE_QB, POLY_CONTACT_QB), (WIDTH - GATE_QB, POLY_CONTACT_Q)):
        side, end = CUT / 2 + POLY_ENCLOSURE[0], POLY_ENCLOSURE[1]
        pen.box(POLY, centre - side, y - end, centre + side, y + CUT + end)
        pen.cut(LICON, centre - CUT / 2, y)
    pen.box(NPC, GATE_QB - CUT / 2 - NPC_ENCLOSURE, POLY_CONTACT_QB - NPC_ENCLOSURE,
            WIDTH - GATE_QB + CUT / 2 + NPC_ENCLOSURE, POLY_CONTACT_Q + CUT + NPC_ENCLOSURE)

    # core diffusion contacts
    for x in (CONTACT_Q, CONTACT_MID, WIDTH - CONTACT_Q - CUT):
        pen.cut(LICON, x, PULLDOWN_CONTACT)
        for y in PULLUP_CONTACTS + (READ_SOURCE_CONTACTS if x == CONTACT_MID else READ_DRAIN_CONTACTS):
            pen.cut(LICON, x, y)

    # tap contacts
    pen.cut(LICON, CONTACT_MID, EDGE_CUT)
    pen.cut(LICON, CONTACT_MID, HEIGHT - EDGE_CUT - CUT)

    # access devices, four fingers a side on a vertical strip
    centres = access_centres()
    top = centres[-1] + CUT / 2 + DIFF_ENCLOSURE
    pen.both(DIFF, ACCESS_LEFT, ACCESS_BOTTOM, ACCESS_LEFT + ACCESS_WIDTH, top)
    for centre in centres[:-1]:
        gate = centre + CUT / 2 + GATE_SPACE
        pen.both(POLY, SPINE[0], gate, ACCESS_LEFT + ACCESS_WIDTH + ENDCAP, gate + ACCESS_GATE)
    last_gate = centres[-2] + CUT / 2 + GATE_SPACE + ACCESS_GATE
    pen.both(POLY, SPINE[0], SPINE_PAD[0], SPINE[1], last_gate)
    pen.both(POLY, SPINE[0], SPINE_PAD[0], SPINE[0] + CUT + 2 * POLY_ENCLOSURE[0], SPINE_PAD[1])
    contact = SPINE[0] + POLY_ENCLOSURE[0]
    pen.both(LICON, contact, SPINE_CONTACT, contact + CUT, SPINE_CONTACT + CUT)
    pen.both(NPC, 0.0, SPINE_CONTACT - NPC_ENCLOSURE, contact + CUT + NPC_ENCLOSURE, SPINE_CONTACT + CUT + NPC_ENCLOSURE)
    for centre in centres:
        x = ACCESS_LEFT + (ACCESS_WIDTH - CUT) / 2
        pen.both(LICON, x, centre - CUT / 2, x + CUT, centre + CUT / 2)


def draw_rails(pen):
    """Supply rails and the vias that tie taps and pull-down sources to them."""
    mid = WIDTH / 2
    wide, long = PAD_HALF
    pen.box(MET1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    pen.box(MET1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    pen.box(MET2, mid - long, 0.0, mid + long, HEIGHT)
    pen.both(MET2, VDD_LINE - long, 0.0, VDD_LINE + long, HEIGHT)
    pen.via(VDD_LINE, HEIGHT - EDGE_CUT - VIA_SIDE / 2)
    pen.via(WIDTH - VDD_LINE, HEIGHT - EDGE_CUT - VIA_SIDE / 2)

    # p-tap to vss
    pen.box(LI, CONTACT_MID - LI_ENCLOSURE, EDGE_CUT, CONTACT_MID + CUT + LI_ENCLOSURE, EDGE_MCON + CUT)
    pen.cut(MCON, CONTACT_MID, EDGE_MCON)
    pen.via(mid, EDGE_CUT + VIA_SIDE / 2)

    # pull-down sources to vss
    y = PULLDOWN_CONTACT
    pen.box(LI, CONTACT_MID - LI_ENCLOSURE, y, CONTACT_MID + CUT + LI_ENCLOSURE, y + CUT)
    pen.cut(MCON, CONTACT_MID, y)
    pen.box(MET1, mid - long, y + CUT / 2 - wide, mid + long, y + CUT / 2 + wide)
    pen.via(mid, y + CUT / 2)

    # n-tap to vdd
    pen.box(LI, CONTACT_MID - LI_ENCLOSURE, HEIGHT - EDGE_MCON - CUT, CONTACT_MID + CUT + LI_ENCLOSURE, HEIGHT)
    pen.cut(MCON, CONTACT_MID, HEIGHT - EDGE_MCON - CUT)


def draw_cell(pen):
    mid = WIDTH / 2
    wide, long = PAD_HALF
    centres = access_centres()
    q_left, qb_left = columns()
    access_li = ACCESS_LEFT + (ACCESS_WIDTH - CUT) / 2 - LI_ENCLOSURE
    draw_devices(pen)
    draw_rails(pen)

    # storage nodes: pull-up and pull-down drains, access inner diffusions
    for x in (q_left, qb_left):
        pen.box(LI, x, PULLDOWN_CONTACT - LI_ENCLOSURE, x + CUT, NODE_TOP)
    for centre in centres[1::2]:
        pen.box(LI, access_li, centre - CUT / 2, q_left + CUT, centre + CUT / 2)
        pen.box(LI, qb_left, centre - CUT / 2, WIDTH - access_li, centre + CUT / 2)

    # cross-coupling: each poly to the far storage node
    right = WIDTH - GATE_QB
    pen.box(LI, GATE_QB - CUT / 2, POLY_CONTACT_QB - LI_ENCLOSURE, qb_left + CUT, POLY_CONTACT_QB + CUT + LI_ENCLOSURE)
    pen.box(LI, q_left, POLY_CONTACT_Q - LI_ENCLOSURE, right + CUT / 2, POLY_CONTACT_Q + CUT + LI_ENCLOSURE)

    # pull-up sources to the n-tap
    pen.box(LI, CONTACT_MID, PULLUP_CONTACTS[0] - LI_ENCLOSURE, CONTACT_MID + CUT, NTAP_BOTTOM)

    # read wordline: the shared read source
    bottom, top = READ_SOURCE_CONTACTS[0], READ_SOURCE_CONTACTS[-1] + CUT
    pen.box(LI, CONTACT_MID - LI_ENCLOSURE, bottom, CONTACT_MID + CUT + LI_ENCLOSURE, top)
    pen.cut(MCON, CONTACT_MID, bottom)
    pen.box(MET1, 0.0, RWL_TRACK[0], WIDTH, RWL_TRACK[1])

    # read bitlines
    for x, name in ((q_left, "rbl"), (qb_left, "rblb")):
        centre, contact = x + CUT / 2, READ_DRAIN_CONTACTS[-1]
        pen.box(LI, x, READ_DRAIN_CONTACTS[0] - LI_ENCLOSURE, x + CUT, READ[1])
        pen.cut(MCON, x, contact)
        pen.box(MET1, centre - wide, BITLINE_PAD[0], centre + wide, BITLINE_PAD[1])
        pen.via(centre, contact + CUT / 2)
        pen.box(MET2, centre - wide, 0.0, centre + wide, HEIGHT)
        pen.label(MET2, name, centre, LABEL_Y["column"])

    # write bitlines on the access outer diffusions
    for x, name in ((ACCESS_LEFT + ACCESS_WIDTH / 2, "wbl"), (WIDTH - ACCESS_LEFT - ACCESS_WIDTH / 2, "wblb")):
        pen.box(MET2, x - wide, 0.0, x + wide, HEIGHT)
        for centre in centres[::2]:
            pen.box(LI, x - CUT / 2, centre - CUT / 2 - LI_ENCLOSURE, x + CUT / 2, centre + CUT / 2 + LI_ENCLOSURE)
            pen.cut(MCON, x - CUT / 2, centre - CUT / 2)
            pen.box(MET1, x - wide, centre - long, x + wide, centre + long)
            pen.via(x, centre)
        pen.label(MET2, name, x, 0.4)

    # write wordline: spine contact, drop and track
    contact = SPINE[0] + POLY_ENCLOSURE[0]
    pen.both(LI, contact, SPINE_PAD[0], contact + CUT, SPINE_PAD[1])
    pen.both(MCON, contact, SPINE_CONTACT, contact + CUT, SPINE_CONTACT + CUT)
    pen.both(MET1, contact - 0.055, SPINE_CONTACT - 0.06, contact + CUT + 0.055, WWL_TRACK[1])
    pen.box(MET1, 0.0, WWL_TRACK[0], WIDTH, WWL_TRACK[1])

    # labels
    pen.label(MET1, "wwl", mid, sum(WWL_TRACK) / 2)
    pen.label(MET1, "rwl", mid, sum(RWL_TRACK) / 2)
    pen.label(MET1, "vdd", mid, sum(VDD_RAIL) / 2)
    pen.label(MET2, "vss", mid, LABEL_Y["vss"])
    pen.label(LI, "q", q_left + CUT / 2, 3.2)
    pen.label(LI, "qb", qb_left + CUT / 2, 3.6)


def draw_dummy(pen):
    """Every transistor on vss, the pull-ups in their vdd well; lines pass over."""
    centres = access_centres()
    q_left, qb_left = columns()
    access_contact = ACCESS_LEFT + (ACCESS_WIDTH - CUT) / 2
    draw_devices(pen)
    draw_rails(pen)

    # storage node columns with the read drains, joined to the pull-down sources
    for x in (q_left, qb_left):
        pen.box(LI, x, READ_DRAIN_CONTACTS[0] - LI_ENCLOSURE, x + CUT, NODE_TOP)
    pen.box(LI, q_left, PULLDOWN_CONTACT, qb_left + CUT, PULLDOWN_CONTACT + CUT)

    # both polys and the pull-up sources on the same node
    right = WIDTH - GATE_QB
    pen.box(LI, GATE_QB - CUT / 2, POLY_CONTACT_QB - LI_ENCLOSURE, qb_left + CUT, POLY_CONTACT_QB + CUT + LI_ENCLOSURE)
    pen.box(LI, q_left, POLY_CONTACT_Q - LI_ENCLOSURE, right + CUT / 2, POLY_CONTACT_Q + CUT + LI_ENCLOSURE)
    pen.box(LI, CONTACT_MID, POLY_CONTACT_Q, CONTACT_MID + CUT, NODE_TOP)

    # read source down to the pull-down sources
    bottom, top = READ_SOURCE_CONTACTS[0], READ_SOURCE_CONTACTS[-1] + CUT
    pen.box(LI, CONTACT_MID - LI_ENCLOSURE, bottom, CONTACT_MID + CUT + LI_ENCLOSURE, top)
    pen.box(LI, CONTACT_MID, bottom, CONTACT_MID + CUT, PULLDOWN_CONTACT + CUT)

    # access strips with their spine on the storage node columns
    for centre in centres[1::2]:
        pen.both(LI, access_contact - LI_ENCLOSURE, centre - CUT / 2, q_left + CUT, centre + CUT / 2)
    pen.both(LI, access_contact, SPINE_PAD[0], access_contact + CUT, centres[-1] + CUT / 2 + LI_ENCLOSURE)
    pen.both(LI, SPINE[0] + POLY_ENCLOSURE[0], SPINE_PAD[0], access_contact + CUT, SPINE_PAD[1])

    # lines that cross the dummy
    wide = PAD_HALF[0]
    for x in (ACCESS_LEFT + ACCESS_WIDTH / 2, q_left + CUT / 2):
        pen.both(MET2, x - wide, 0.0, x + wide, HEIGHT)
    pen.box(MET1, 0.0, RWL_TRACK[0], WIDTH, RWL_TRACK[1])
    pen.box(MET1, 0.0, WWL_TRACK[0], WIDTH, WWL_TRACK[1])

    mid = WIDTH / 2
    pen.label(MET1, "wwl", mid, sum(WWL_TRACK) / 2)
    pen.label(MET1, "rwl", mid, sum(RWL_TRACK) / 2)
    pen.label(MET1, "vdd", mid, sum(VDD_RAIL) / 2)
    pen.label(MET2, "vss", mid, LABEL_Y["vss"])
    for x, name in ((ACCESS_LEFT + ACCESS_WIDTH / 2, "wbl"), (q_left + CUT / 2, "rbl")):
        pen.label(MET2, name, x, LABEL_Y["column"])
        pen.label(MET2, name + "b", WIDTH - x, LABEL_Y["column"])


# ----------------------------------------------------------------------------
# Tiles: bitcells in a ring of dummies
# ----------------------------------------------------------------------------
# bitcells a side inside the ring
TILES = {"sram8t_tile": 4, "sram8t_tile8": 8}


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


def point(move, x, y):
    moved = move * db.DPoint(x, y)
    return moved.x, moved.y


def draw_tile(layout, cell, bitcell, dummy, inner):
    pen = Pen(layout, cell)
    side = inner + 2
    for row in range(side):
        for column in range(side):
            ring = row in (0, side - 1) or column in (0, side - 1)
            child = dummy if ring else bitcell
            cell.insert(db.DCellInstArray(child.cell_index(), placement(row, column)))

    # ports on the lines where they cross the ring
    for index in range(inner):
        move = placement(index + 1, 0)
        pen.label(MET1, f"wwl{index}", *point(move, WIDTH / 2, sum(WWL_TRACK) / 2))
        pen.label(MET1, f"rwl{index}", *point(move, WIDTH / 2, sum(RWL_TRACK) / 2))
        move = placement(0, index + 1)
        for name, x in (("wbl", ACCESS_LEFT + ACCESS_WIDTH / 2), ("rbl", CONTACT_Q + CUT / 2)):
            pen.label(MET2, f"{name}{index}", *point(move, x, LABEL_Y["column"]))
            pen.label(MET2, f"{name}b{index}", *point(move, WIDTH - x, LABEL_Y["column"]))
    pen.label(MET1, "vdd", *point(placement(0, 0), WIDTH / 2, sum(VDD_RAIL) / 2))
    pen.label(MET2, "vss", *point(placement(0, 0), WIDTH / 2, LABEL_Y["vss"]))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
CELLS = {"sram8t_cell": draw_cell, "sram8t_dummy": draw_dummy}


def drawn(layout, name):
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    CELLS[name](pen)
    pen.box(BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    for name in CELLS:
        layout = new_layout()
        drawn(layout, name)
        layout.write(str(folder / f"{name}.gds"))

    for name, inner in TILES.items():
        layout = new_layout()
        tile = layout.create_cell(name)
        draw_tile(layout, tile, drawn(layout, "sram8t_cell"), drawn(layout, "sram8t_dummy"), inner)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
