#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_loads.py                 cell load from two extracted tiles
# ----------------------------------------------------------------------------
"""Write cells/sram8t_load.sp from the capacitances of two extracted tiles.

Run from the repository root after `signoff extract signoff/sram8t_cell.toml
sram8t_tile sram8t_tile8`: python3 cells/gen_loads.py
build/extracted/sram8t_tile.spice build/extracted/sram8t_tile8.spice
cells/sram8t_load.sp. The output is committed and carries a generated banner.
"""

import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# The line at index 1 is read in both tiles. Its row or column has bitcells
# on both sides, as in the array, while the outer lines face the dummy ring,
# so summing every line of a tile would mix edge lines into the load. The
# difference of the two tiles cancels the line's dummy pitches and its ends.
INNER = 1
ROW_LINES = ("wwl", "rwl")
COLUMN_LINES = ("wbl", "wblb", "rbl", "rblb")
LINES = ROW_LINES + COLUMN_LINES

# Couplings under this stay in the line's load to ground.
SMALLEST_COUPLING = 0.01e-15

# Magic ties each net without a device to ground through 1e15 ohm.
FLOATING_TIE = 1e12

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", re.I)


class LoadError(ValueError):
    pass


@dataclass
class Tile:
    name: str
    rows: int
    columns: int
    found: dict


# ----------------------------------------------------------------------------
# Reading an extracted tile
# ----------------------------------------------------------------------------
def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise LoadError(f"{where}: '{text}' is no capacitance")
    return float(match[1]) * SCALE[match[2].lower()]


def couplings(text):
    """Subcircuit name, ports and {(net, net): farad} of the capacitors, both orders, summed."""
    found, name, ports, inside = defaultdict(float), None, None, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"line {number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise LoadError(f"{where}: a second subcircuit")
            if not words[1].startswith("sram8t_tile"):
                raise LoadError(f"{where}: the netlist holds {words[1]}, not a tile")
            name, ports, inside = words[1], words[2:], True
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
    if name is None:
        raise LoadError("no .subckt line of a tile")
    if inside:
        raise LoadError("the subcircuit has no .ends")
    return name, ports, found


def count(ports, kind):
    indices = sorted(int(match[1]) for port in ports if (match := re.fullmatch(rf"{kind}(\d+)", port)))
    if indices != list(range(len(indices))):
        raise LoadError(f"the {kind} ports are not numbered 0 to {len(indices) - 1}")
    return len(indices)


def tile(text):
    name, ports, found = couplings(text)
    rows, columns = (count(ports, kind) for kind in ("wwl", "wbl"))
    for kind in LINES:
        lines = count(ports, kind)
        if lines != (rows if kind in ROW_LINES else columns):
            raise LoadError(f"{name} has {lines} {kind} ports against {rows} rows and {columns} columns")
    if min(rows, columns) < INNER + 2:
        raise LoadError(f"{name} has {rows} rows and {columns} columns, too few for an inner line")
    return Tile(name, rows, columns, found)


# ----------------------------------------------------------------------------
# One cell's share
# ----------------------------------------------------------------------------
def net(kind, index=INNER):
    return f"{kind}{index}"


def added_pitches(small, large, kind):
    """A row line gains a pitch with each added column, a column line with each added row."""
    if kind in ROW_LINES:
        added, what = large.columns - small.columns, "columns"
    else:
        added, what = large.rows - small.rows, "rows"
    if added <= 0:
        raise LoadError(f"{large.name} has no more {what} than {small.name}")
    return added


def line_total(tile, kind):
    return sum(farad for (one, _), farad in tile.found.items() if one == net(kind))


def pair_total(tile, first, second):
    """Parallel lines are read pair by pair. Lines that cross meet once in every cell, mostly on other
    indices, so the row line's couplings to every line of the crossing kind are summed."""
    if (first in ROW_LINES) == (second in ROW_LINES):
        return tile.found.get((net(first), net(second)), 0.0), first
    row, column = (first, second) if first in ROW_LINES else (second, first)
    crossed = sum(tile.found.get((net(row), net(column, index)), 0.0) for index in range(tile.columns))
    return crossed, row


def loads(small, large):
    """(to ground per line, coupling per pair of the cell's lines), in farad a cell pitch."""
    pairs = {}
    for index, first in enumerate(LINES):
        for second in LINES[index + 1:]:
            (short, kind), (long, _) = pair_total(small, first, second), pair_total(large, first, second)
            farad = (long - short) / added_pitches(small, large, kind)
            if farad >= SMALLEST_COUPLING:
                pairs[first, second] = farad
    ground = {}
    for kind in LINES:
        total = (line_total(large, kind) - line_total(small, kind)) / added_pitches(small, large, kind)
        if total <= 0:
            raise LoadError(f"{net(kind)} gains no capacitance from {small.name} to {large.name}")
        shared = sum(farad for pair, farad in pairs.items() if kind in pair)
        ground[kind] = total - shared
        if ground[kind] <= 0:
            raise LoadError(f"{net(kind)} gains less capacitance than its couplings within one cell")
    return ground, pairs


# ----------------------------------------------------------------------------
# Writing the load cell
# ----------------------------------------------------------------------------
def femto(farad):
    return f"{farad * 1e15:.4g}f"


def render(ground, pairs, sources):
    rule = "* " + "-" * 66
    lines = [
        rule,
        "* sram8t_load.sp        line loads of one 8T bitcell",
        f"* generated by cells/gen_loads.py from the extracted {' and '.join(sources)};",
        "* edit the script, not this file",
        rule,
        ".subckt sram8t_load wwl wbl wblb rwl rbl rblb d db vdd vss",
        "",
        "* read ports, as in the cell",
        "XRDD   rblb d    rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ d tied high draws the read current of a stored 1",
        "XRDDB  rbl  db   rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XRDD",
        "",
        "* write access, one device a side",
        "* Each stands for the cell's four 0.55/0.25 fingers of its side, with their",
        "* summed width and junctions. The source is a node of its own, so the",
        "* device never carries a DC current. Tied to the drain, the source would",
        "* put the gate overlap of both ends on the bitline, and on a rail it would",
        "* conduct whenever the row is written.",
        "XAXD   wbl  wwl  access_q  vss  sky130_fd_pr__nfet_01v8 w=2.20 l=0.25 ad=0.4732 as=0.3080 pd=5.02 ps=3.32",
        "XAXDB  wblb wwl  access_qb vss  sky130_fd_pr__nfet_01v8 w=2.20 l=0.25 ad=0.4732 as=0.3080 pd=5.02 ps=3.32 $ as XAXD",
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
    if len(argv) != 4:
        raise SystemExit("usage: gen_loads.py SMALL_TILE.spice LARGE_TILE.spice OUTPUT.sp")
    sources, output = [Path(path) for path in argv[1:3]], Path(argv[3])
    tiles = []
    for source in sources:
        if not source.is_file():
            raise SystemExit(f"no extracted tile at {source}")
        try:
            tiles.append(tile(source.read_text()))
        except LoadError as error:
            raise SystemExit(f"{source}: {error}") from None
    try:
        ground, pairs = loads(*tiles)
    except LoadError as error:
        raise SystemExit(f"{sources[0]} and {sources[1]}: {error}") from None
    output.write_text(render(ground, pairs, [each.name for each in tiles]))
    for kind in LINES:
        total = ground[kind] + sum(farad for pair, farad in pairs.items() if kind in pair)
        print(f"{kind:<5} {total * 1e15:6.3f} fF a pitch, {ground[kind] * 1e15:6.3f} fF of it to ground")


if __name__ == "__main__":
    main(sys.argv)
