#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_loads.py                 cell load from the extracted tile
# ----------------------------------------------------------------------------
"""Write cells/sram8t_load.sp from the capacitances of the extracted tile.

Run from the repository root after `signoff extract signoff/sram8t_cell.toml
sram8t_tile`: python3 cells/gen_loads.py build/extracted/sram8t_tile.spice
cells/sram8t_load.sp. The output is committed and carries a generated banner.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Every line crosses the whole tile, four bitcells and two dummies, so its
# capacitance is shared over six cell pitches.
PITCHES = 6
INNER = 1                  # row and column index of the cell read, away from the ring
ROW_LINES = ("wwl", "rwl")
COLUMN_LINES = ("wbl", "wblb", "rbl", "rblb")
LINES = ROW_LINES + COLUMN_LINES

# Couplings under this stay in the line's load to ground.
SMALLEST_COUPLING = 0.01e-15

# Charge of the cell's eight access fingers at tt, 0 to vdd, from the
# schematic cell: gate on wwl and drain junction on each write bitline.
ACCESS_GATE_FF = 4.5
ACCESS_JUNCTION_FF = 1.59

# Magic ties each net without a device to ground through 1e15 ohm.
FLOATING_TIE = 1e12

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", re.I)


class LoadError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading the extracted netlist
# ----------------------------------------------------------------------------
def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise LoadError(f"{where}: '{text}' is no capacitance")
    return float(match[1]) * SCALE[match[2].lower()]


def couplings(text):
    """{(net, net): farad} of the tile's capacitors, both orders, summed."""
    found, ports, inside = defaultdict(float), None, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"line {number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != "sram8t_tile":
                raise LoadError(f"{where}: the netlist holds {words[1]}, not sram8t_tile")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise LoadError(f"{where}: '{line[:40]}' lies outside the subcircuit")
        elif head.startswith("x"):
            continue
        elif head.startswith("r") and len(words) == 4 and value(words[3], where) >= FLOATING_TIE:
            continue
        elif head.startswith("c") and len(words) == 4:
            first, second = words[1], words[2]
            farad = value(words[3], where)
            if farad < 0:
                raise LoadError(f"{where}: negative capacitance")
            if first != second:
                found[first, second] += farad
                found[second, first] += farad
        else:
            raise LoadError(f"{where}: '{line[:40]}' is not understood")
    if ports is None:
        raise LoadError("no .subckt sram8t_tile line")
    if inside:
        raise LoadError("the subcircuit has no .ends")
    missing = [net(kind) for kind in LINES if net(kind) not in ports]
    if missing:
        raise LoadError(f"the tile lacks the ports {' '.join(missing)}")
    return found


def net(kind):
    return f"{kind}{INNER}"


# ----------------------------------------------------------------------------
# One cell's share
# ----------------------------------------------------------------------------
def per_pitch(found, first, second):
    """A coupling within one cell: lines that cross meet once a cell, parallel lines over the whole tile."""
    farad = found.get((net(first), net(second)), 0.0)
    crossing = (first in ROW_LINES) != (second in ROW_LINES)
    return farad if crossing else farad / PITCHES


def loads(found):
    """(to ground per line, coupling per pair of the cell's lines), in farad a cell pitch."""
    pairs = {}
    for index, first in enumerate(LINES):
        for second in LINES[index + 1:]:
            farad = per_pitch(found, first, second)
            if farad >= SMALLEST_COUPLING:
                pairs[first, second] = farad
    ground = {}
    for kind in LINES:
        total = sum(farad for (one, _), farad in found.items() if one == net(kind))
        if total <= 0:
            raise LoadError(f"{net(kind)} has no capacitance")
        shared = sum(farad for pair, farad in pairs.items() if kind in pair)
        ground[kind] = total / PITCHES - shared
        if ground[kind] <= 0:
            raise LoadError(f"{net(kind)} has less capacitance than its couplings within one cell")
    return ground, pairs


# ----------------------------------------------------------------------------
# Writing the load cell
# ----------------------------------------------------------------------------
def femto(farad):
    return f"{farad * 1e15:.4g}f"


def render(ground, pairs, source):
    rule = "* " + "-" * 66
    lines = [
        rule,
        "* sram8t_load.sp        line loads of one 8T bitcell",
        f"* generated by cells/gen_loads.py from {source}; edit the script, not this file",
        rule,
        ".subckt sram8t_load wwl wbl wblb rwl rbl rblb d db vdd vss",
        "",
        "* read ports, as in the cell",
        "XRDD   rblb d    rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ d tied high draws the read current of a stored 1",
        "XRDDB  rbl  db   rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XRDD",
        "",
        "* access devices as capacitance",
        "* Charge of the cell's eight access fingers at tt, 0 to vdd, from the",
        "* schematic cell. They conduct in no load, so the write drivers see no",
        "* path to a rail.",
        f"CWWL   wwl  vss  {femto(ACCESS_GATE_FF * 1e-15)}",
        f"CWBL   wbl  vss  {femto(ACCESS_JUNCTION_FF * 1e-15)}",
        f"CWBLB  wblb vss  {femto(ACCESS_JUNCTION_FF * 1e-15)}",
        "",
        "* lines to ground, supplies, storage nodes and neighbours, one pitch",
    ]
    for kind in LINES:
        lines.append(f"{'CG' + kind.upper():<12} {kind:<5} vss   {femto(ground[kind])}")
    lines += ["", "* couplings between the cell's own lines, one pitch"]
    for (first, second), farad in pairs.items():
        lines.append(f"{'CC' + first.upper() + '_' + second.upper():<12} {first:<5} {second:<5} {femto(farad)}")
    lines += ["", ".ends sram8t_load"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: gen_loads.py EXTRACTED_TILE.spice OUTPUT.sp")
    source, output = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"no extracted tile at {source}")
    try:
        ground, pairs = loads(couplings(source.read_text()))
    except LoadError as error:
        raise SystemExit(f"{source}: {error}") from None
    output.write_text(render(ground, pairs, "the extracted sram8t_tile"))
    for kind in LINES:
        total = ground[kind] + sum(farad for pair, farad in pairs.items() if kind in pair)
        print(f"{kind:<5} {total * 1e15:6.3f} fF a pitch, {ground[kind] * 1e15:6.3f} fF of it to ground")


if __name__ == "__main__":
    main(sys.argv)
