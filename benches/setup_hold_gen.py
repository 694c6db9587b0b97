#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# setup_hold_gen.py            writes the setup and hold benches
# ----------------------------------------------------------------------------
"""Write benches/setup.sp and benches/hold.sp, the input latch timing of the
macro core without its controller.

The setup bench reads rows 0 and 15 in turn at 5 MHz, so that every address
bit and every dout bit changes in each read, with the address applied a
falling setup time before clk rises. The hold bench writes and reads with the
address, or din, moved a falling hold time after clk rises to the values that
would write or read the wrong word or data were the latches still open. Both
count wrong bits at each time and print the least time, as the pins see it,
at and above which every access is right.

Run from the repository root: python3 benches/setup_hold_gen.py. The outputs
are committed beside this script and carry a generated banner.
"""

from pathlib import Path

from stimulus import (EDGE, RULE, SETUP, banner, chain, checkerboard, checkerboard_bit,
                      checkerboard_ic, pwl)

HERE = Path(__file__).resolve().parent
SCRIPT = "benches/setup_hold_gen.py"

ROWS = 16
COLUMNS = 16
FAR_ROW = 15
FAR_COLUMN = 15
OPPOSITE_ROW = 0           # every address bit differs from the far row's
CODE = 1

PERIOD = 200e-9            # 5 MHz, clk high 100 ns
FIRST_EDGE = 300e-9
SAMPLE_BEFORE = 10e-9      # dout is taken this long before the next edge

# The hold bench's own setup, and the first read's. A write after a read
# opens the data latches only when we rises, and we takes about 31 ns to
# reach their outputs at sf 0 C.
LONG_SETUP = 60e-9

# Times at the sources, falling. The clk pin crosses vdd/2 up to 3 ns later
# than an address pin under the same source edge, because it carries the
# clock load, so the benches print each time as the pins see it.
SETUPS_NS = [20, 16, 13, 11, 9, 7, 5]
READS_PER_SETUP = 3
ADDRESS_HOLDS_NS = [16, 12, 8, 4]
DATA_HOLDS_NS = [28, 22, 16]

# the times whose accesses the rows judge, with every longer one
DATASHEET = {"setup": round(SETUP * 1e9), "address": 16, "data": 28}

# the pin time of those accesses, printed under these names
DATASHEET_FIGURE = {"setup": "setup_ns", "address": "address_hold_ns", "data": "data_hold_ns"}

# printed as the least time when even the longest time fails
NONE_PASSES = 1000




def complement(value, bits):
    return ~value & ((1 << bits) - 1)


def ns(t):
    return f"{t * 1e9:.3f}n"


def tag(value_ns):
    """A measure name's suffix for a time in ns: 13 -> 13, 0.5 -> 0p5, -1 -> m1."""
    return f"{value_ns:g}".replace(".", "p").replace("-", "m")


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------
class Cycle:
    """One clk cycle: a read, or a write of data, of a row. The address and
    data are applied a setup before the edge. An address hold or a data hold
    moves them to their wrong values that long after the edge; without one
    they stay until the next cycle's setup. group names the time under test."""

    def __init__(self, row, setup, data=None, address_hold=None, data_hold=None, group=None):
        self.row, self.setup, self.data = row, setup, data
        self.address_hold, self.data_hold, self.group = address_hold, data_hold, group

    @property
    def write(self):
        return self.data is not None


def setup_cycles():
    """A read of the far row at a long setup, then reads of rows 0 and 15
    in turn, READS_PER_SETUP at each setup time."""
    cycles = [Cycle(FAR_ROW, LONG_SETUP)]
    for setup in SETUPS_NS:
        for _ in range(READS_PER_SETUP):
            row = OPPOSITE_ROW if cycles[-1].row == FAR_ROW else FAR_ROW
            cycles.append(Cycle(row, setup * 1e-9, group=("setup", setup)))
    return cycles


def hold_cycles():
    """A read of the far row at a long hold comes first.

    At each address hold the far row is written with the inverse of its word
    and then with its word, the cell of row 0 in the far column is flipped,
    and rows 0 and 15 are read. The address of row 15 falls to row 0 and that
    of row 0 rises to row 15, so both pin edges race the latch, and every read
    flips dout in columns 0 to 14. At each data hold the far row is written
    twice, each write flipping all 16 cells."""
    far, near = checkerboard(FAR_ROW), checkerboard(OPPOSITE_ROW)
    if complement(far, COLUMNS) != near:
        raise ValueError("the two rows of the hold bench must hold complementary words")
    corner = checkerboard(OPPOSITE_ROW) >> FAR_COLUMN & 1
    cycles = [Cycle(FAR_ROW, LONG_SETUP)]
    for hold in ADDRESS_HOLDS_NS:
        corner ^= 1
        group = ("address", hold)
        flipped = near & ~(1 << FAR_COLUMN) | corner << FAR_COLUMN
        for row, data in ((FAR_ROW, near), (FAR_ROW, far), (OPPOSITE_ROW, flipped),
                          (OPPOSITE_ROW, None), (FAR_ROW, None)):
            cycles.append(Cycle(row, LONG_SETUP, data, address_hold=hold * 1e-9, group=group))
    for hold in DATA_HOLDS_NS:
        group = ("data", hold)
        for data in (near, far):
            cycles.append(Cycle(FAR_ROW, LONG_SETUP, data, data_hold=hold * 1e-9, group=group))
    return cycles


def cell_columns(row):
    """Columns whose cell in a row is a transistor cell."""
    return list(range(COLUMNS)) if row == FAR_ROW else [FAR_COLUMN]


def edges_of(cycles):
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(cycles))]
    return edges, edges[-1] + PERIOD


def expected_words(cycles):
    """The word that each read must give, from the checkerboard and the
    writes before it."""
    stored = {row: checkerboard(row) for row in range(ROWS)}
    out = []
    for cycle in cycles:
        if cycle.write:
            mask = sum(1 << column for column in cell_columns(cycle.row))
            stored[cycle.row] = stored[cycle.row] & ~mask | cycle.data & mask
            out.append(None)
        else:
            out.append(stored[cycle.row])
    return out


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
def wrong_row(row):
    return complement(row, 4)


def address_points(bit, cycles, edges):
    """Each cycle's address from its setup before the edge; at its hold after
    the edge it moves to the row whose every bit differs."""
    events = []
    for cycle, t in zip(cycles, edges):
        events.append((t - cycle.setup, cycle.row >> bit & 1))
        if cycle.address_hold is not None:
            events.append((t + cycle.address_hold, wrong_row(cycle.row) >> bit & 1))
    return steps(events, cycles[0].row >> bit & 1)


def data_points(bit, cycles, edges):
    """A write's din from its setup; at its hold din moves to the inverse."""
    first = next((cycle.data for cycle in cycles if cycle.write), 0)
    events = []
    for cycle, t in zip(cycles, edges):
        if cycle.write:
            events.append((t - cycle.setup, cycle.data >> bit & 1))
            if cycle.data_hold is not None:
                events.append((t + cycle.data_hold, complement(cycle.data, COLUMNS) >> bit & 1))
    return steps(events, first >> bit & 1)


def we_points(cycles, edges):
    events = [(t - cycle.setup, int(cycle.write)) for cycle, t in zip(cycles, edges)]
    return steps(events, int(cycles[0].write))


def steps(events, start):
    points, last, previous = [(0.0, start)], start, 0.0
    for t, value in events:
        if t < previous + EDGE:
            raise ValueError("two pin changes closer than one edge")
        if value != last:
            points += [(t, last), (t + EDGE, value)]
            last = value
        previous = t
    return points


def clock_points(edges):
    points = [(0.0, 0)]
    for t in edges:
        points += [(t, 0), (t + EDGE, 1), (t + PERIOD / 2, 1), (t + PERIOD / 2 + EDGE, 0)]
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def header(name, title, what):
    return [title] + banner(name, what, SCRIPT)


def circuit(with_data):
    lines = ["", RULE, "* Core, reduced array and pins", RULE,
             ".include ../cells/sunretainsram_core.sp", ".include ../cells/sram_column.sp",
             ".include ../cells/array_reduced.sp", ".include pin_driver.inc", "",
             "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]
    pins = ["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(3)]
    if with_data:
        pins += [f"din{bit}" for bit in range(COLUMNS)]
    for pin in pins:
        lines.append(f"xdrv_{pin} {pin}_in {pin} vbench 0 pin_driver")
    din = [f"din{bit}" if with_data else "0" for bit in range(COLUMNS)]
    ports = (["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)] + din
             + ["0"] * 7 + ["0"] * COLUMNS
             + [f"c{bit}" for bit in range(3)] + [f"dout{bit}" for bit in range(COLUMNS)]
             + ["vdd"] * 9 + ["0"])
    lines.append("xcore " + " ".join(ports) + " sunretainsram_core")
    lines.append("* dout loads, the input stage of a kit buffer each")
    for bit in range(COLUMNS):
        lines.append(f"xload{bit} dout{bit} vbench 0 dout_load")

    lines.append("* stored words, far row and column from the checkerboard")
    lines += checkerboard_ic(ROWS, COLUMNS, FAR_ROW, FAR_COLUMN)
    return lines


def stimulus(cycles, edges, with_data):
    lines = ["", RULE, "* Stimulus", RULE]
    lines.append(pwl("clk_in", "clk_in", clock_points(edges)))
    lines.append(pwl("ce_in", "ce_in", [(0.0, 1)]))
    lines.append(pwl("we_in", "we_in", we_points(cycles, edges)))
    for bit in range(4):
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", address_points(bit, cycles, edges)))
    for bit in range(3):
        lines.append(pwl(f"c{bit}_in", f"c{bit}_in", [(0.0, CODE >> bit & 1)]))
    if with_data:
        for bit in range(COLUMNS):
            lines.append(pwl(f"din{bit}_in", f"din{bit}_in", data_points(bit, cycles, edges)))
    return lines


def read_checks(index, expected, sample):
    """Wrong dout bits of one read, as wrong{index}."""
    lines, terms = [], []
    for bit in range(COLUMNS):
        name = f"d{index}_{bit}"
        lines.append(f".meas tran {name} find v(dout{bit}) at={ns(sample)}")
        terms.append(f"({name} < vdd/2)" if expected >> bit & 1 else f"({name} > vdd/2)")
    lines.append(f".meas tran wrong{index} param='" + " + ".join(terms) + "'")
    return lines


def write_checks(index, row, data, sample):
    """Cells of the written row that do not hold the written data, as
    wrong{index}. Only the far column of a row other than 15 is a cell."""
    lines, terms = [], []
    for column in cell_columns(row):
        name = f"q{index}_{column}"
        lines.append(f".meas tran {name} find v(xcore.xarray.xcell_{row}_{column}.q) at={ns(sample)}")
        terms.append(f"({name} < vdd/2)" if data >> column & 1 else f"({name} > vdd/2)")
    lines.append(f".meas tran wrong{index} param='" + " + ".join(terms) + "'")
    return lines


def group_figures(cycles, edges, label, times):
    """Wrong bits at each time of one kind, the time that the pins see, and
    the least pin time at and above which every access is right."""
    lines = []
    for value in times:
        members = [index for index, cycle in enumerate(cycles) if cycle.group == (label, value)]
        if not members:
            raise ValueError(f"no access at {label} {value} ns")
        name = f"{label}_{tag(value)}"
        lines.append(f".meas tran errors_{name} param='" + " + ".join(f"wrong{index}" for index in members) + "'")
        # A rising pin crosses vdd/2 later than a falling one, so the
        # longest of the accesses is the time that they all stand for.
        for index in members:
            lines += pin_time(label, index, cycles[index], edges[index])
        lines += chain(f"pin_{name}_ns", [f"pin{index}_ns" for index in members], "max")

    # times fall, so each pass needs every longer time to pass as well
    previous_pass, previous_least = "1", f"{NONE_PASSES}"
    for value in times:
        name = f"{label}_{tag(value)}"
        lines.append(f".meas tran pass_{name} param='({previous_pass}) && (errors_{name} == 0)'")
        lines.append(f".meas tran least_{name} param='pass_{name} ? pin_{name}_ns : {previous_least}'")
        previous_pass, previous_least = f"pass_{name}", f"least_{name}"
    lines.append(f".meas tran least_{label}_ns param='{previous_least}'")
    return lines


def pin_time(label, index, cycle, edge):
    """Setup or hold of one access between the clk pin and the a0 pin, or
    the din0 pin for a data hold, each at vdd/2."""
    lines = [f".meas tran clk{index} when v(clk)={{vdd/2}} rise=1 td={ns(edge - 5e-9)}"]
    if label == "setup":
        lines.append(f".meas tran pin{index} when v(a0)={{vdd/2}} cross=1 td={ns(edge - cycle.setup - 2e-9)}")
        lines.append(f".meas tran pin{index}_ns param='1e9*(clk{index} - pin{index})'")
    else:
        node = "a0" if label == "address" else "din0"
        lines.append(f".meas tran pin{index} when v({node})={{vdd/2}} cross=1 td={ns(edge - 2e-9)}")
        lines.append(f".meas tran pin{index}_ns param='1e9*(pin{index} - clk{index})'")
    return lines


def judged_errors(kinds):
    """Wrong bits at the datasheet's times and every longer one, as errors."""
    judged = []
    for label, times in kinds:
        datasheet = DATASHEET[label]
        if datasheet not in times:
            raise ValueError(f"the datasheet {label} of {datasheet} ns is not among the times")
        judged += [f"errors_{label}_{tag(value)}" for value in times if value >= datasheet]
    lines = chain("errors_sum", judged, "+") if len(judged) > 1 else [f".meas tran errors_sum param='{judged[0]}'"]
    lines.append(".meas tran errors param='errors_sum'")
    for label, _ in kinds:
        name = f"{label}_{tag(DATASHEET[label])}"
        lines.append(f".meas tran {DATASHEET_FIGURE[label]} param='pin_{name}_ns'")
    return lines


def measures(cycles, edges, end, kinds):
    lines = ["", RULE, "* Measures", RULE]
    expected = expected_words(cycles)
    for index, (cycle, t) in enumerate(zip(cycles, edges)):
        if cycle.group is None:
            continue
        following = edges[index + 1] if index + 1 < len(edges) else end
        sample = following - SAMPLE_BEFORE
        if cycle.write:
            lines += write_checks(index, cycle.row, cycle.data, sample)
        else:
            lines += read_checks(index, expected[index], sample)
    for label, times in kinds:
        lines += group_figures(cycles, edges, label, times)
    lines += judged_errors(kinds)
    return lines


def saved(with_data):
    nodes = ["clk", "a0", "xcore.a0_l", "xcore.le", "xcore.rde", "xcore.sae",
             f"xcore.rwl{OPPOSITE_ROW}", f"xcore.rwl{FAR_ROW}",
             f"xcore.xrow{OPPOSITE_ROW}.sel", f"xcore.xrow{FAR_ROW}.sel"]
    nodes += [f"dout{bit}" for bit in range(COLUMNS)]
    if with_data:
        nodes += ["din0", "xcore.dle", "xcore.d0_l", f"xcore.wwl{FAR_ROW}", f"xcore.wwl{OPPOSITE_ROW}"]
        nodes += [f"xcore.xarray.xcell_{FAR_ROW}_{column}.q" for column in range(COLUMNS)]
        nodes.append(f"xcore.xarray.xcell_{OPPOSITE_ROW}_{FAR_COLUMN}.q")
    return ["* saved nodes"] + [".save " + " ".join(f"v({node})" for node in nodes[k:k + 8])
                                for k in range(0, len(nodes), 8)]


def run(end):
    # Every read decides within a few ns, and the runs are short, so the
    # step is held at 1 ns throughout, as in the read path bench.
    return ["", RULE, "* Run", RULE, f".tran 0.1n {ns(end)} 0 1n", ".end"]


def setup_deck():
    cycles = setup_cycles()
    edges, end = edges_of(cycles)
    lines = header("setup.sp", "setup: reads of rows 0 and 15 in turn at falling address setup times",
                   "address setup of the macro core")
    lines += circuit(with_data=False) + stimulus(cycles, edges, with_data=False)
    lines += measures(cycles, edges, end, [("setup", SETUPS_NS)])
    lines += saved(with_data=False) + run(end)
    return "\n".join(lines) + "\n"


def hold_deck():
    cycles = hold_cycles()
    edges, end = edges_of(cycles)
    lines = header("hold.sp", "hold: writes and reads with address and din moved after clk rises",
                   "address and data hold of the macro core")
    lines += circuit(with_data=True) + stimulus(cycles, edges, with_data=True)
    lines += measures(cycles, edges, end, [("address", ADDRESS_HOLDS_NS), ("data", DATA_HOLDS_NS)])
    lines += saved(with_data=True) + run(end)
    return "\n".join(lines) + "\n"


def main():
    (HERE / "setup.sp").write_text(setup_deck())
    (HERE / "hold.sp").write_text(hold_deck())


if __name__ == "__main__":
    main()
