#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_gen.py                 stimulus of the standby and supply benches
# ----------------------------------------------------------------------------
"""Write benches/standby_stimulus.inc and benches/supply_stimulus.inc.

Run from the repository root: python3 benches/macro_gen.py. The outputs are
committed beside this script and carry a generated banner.

Both benches run the whole macro, controller as kit cells, with the bypass:
rst_n rises with cal_bypass high and a fixed code, so the checkerboard that
.ic sets in every cell is kept. A symmetric cell has a DC solution with both
nodes at the trip point, so every storage node is set and then checked to lie
within 50 mV of its rail once the transient has settled. The transient starts
from these initial conditions (uic): the operating point of the whole macro
with every storage node held did not converge in 15 minutes at ff 70 C.
"""

from pathlib import Path

from pattern_gen import pwl
from stimulus import EDGE, SAMPLE_BEFORE_END, banner as shared_banner

ROWS = 16
COLUMNS = 16
RAIL_WINDOW = 0.05
BYPASS_CODE = 2

RESET_RELEASE = 0.3e-6
CAL_PERIOD = 1000e-9
BYPASS_EDGES = 6          # synchroniser, start, done and spare
MAX_STEP = 100e-9

HERE = Path(__file__).resolve().parent
CELL = "xmacro.xcore.xarray.xcell_{row}_{column}.{node}"


def checkerboard_bit(row, column):
    return (row + column) % 2 == 0


def banner(name, what):
    return shared_banner(name, what, "benches/macro_gen.py")


def clock(edges, period, start):
    points = [(0.0, 0.0)]
    for k in range(edges):
        t = start + k * period
        points += [(t, 0.0), (t + EDGE, 1.0), (t + period / 2, 1.0), (t + period / 2 + EDGE, 0.0)]
    return points, start + edges * period


def initial_states():
    lines = ["* storage nodes from the checkerboard"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = checkerboard_bit(row, column)
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({CELL.format(row=row, column=column, node='q')})={q} "
                         f"v({CELL.format(row=row, column=column, node='qb')})={qb}")
    return lines


def rail_check(at):
    """Count the storage nodes further than 50 mV from their rail at time at."""
    lines, terms = ["* rail check of every storage node"], []
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = checkerboard_bit(row, column)
            for node, high in (("q", one), ("qb", not one)):
                name = f"n{row}_{column}_{node}"
                lines.append(f".meas tran {name} find v({CELL.format(row=row, column=column, node=node)}) at={at * 1e9:.3f}n")
                terms.append(f"({name} < vdd-{RAIL_WINDOW})" if high else f"({name} > {RAIL_WINDOW})")
    chain = "0"
    for start in range(0, len(terms), 32):
        name = f"miss{start // 32}"
        lines.append(f".meas tran {name} param='{chain} + " + " + ".join(terms[start:start + 32]) + "'")
        chain = name
    lines.append(f".meas tran rail_misses param='{chain}'")
    return lines


def static_pins(code):
    """rst_n low then high; cal_bypass high; code_in fixed; user port idle."""
    lines = [pwl("rst_in", "rst_in", [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, 1.0)])]
    lines.append(pwl("bypass_in", "bypass_in", [(0.0, 1.0)]))
    for bit in range(3):
        lines.append(pwl(f"code_in{bit}_in", f"code_in{bit}_in", [(0.0, float(code >> bit & 1))]))
    return lines


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------
def standby():
    lines = banner("standby_stimulus.inc", "bypass, then the clock stopped")
    points, stopped = clock(BYPASS_EDGES, CAL_PERIOD, RESET_RELEASE + CAL_PERIOD / 2)
    lines.append(pwl("clk_in", "clk_in", points))
    lines += static_pins(BYPASS_CODE)
    for pin in ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(COLUMNS)]:
        lines.append(pwl(f"{pin}_in", f"{pin}_in", [(0.0, 0.0)]))

    settle = stopped + 5e-6
    end = settle + 5e-6
    lines += initial_states()
    lines.append("* measures")
    lines.append(f".meas tran supply_a avg i(vvdd) from={settle * 1e9:.3f}n to={end * 1e9:.3f}n")
    lines.append(f".meas tran ready_v find v(ready) at={(end - SAMPLE_BEFORE_END) * 1e9:.3f}n")
    lines += rail_check(end - SAMPLE_BEFORE_END)
    # a cell that lost its state makes the figure fail, not pass
    lines.append(".meas tran leakage_ua param='(rail_misses == 0 && ready_v > vdd/2) ? -1e6*supply_a : 1e6'")
    lines.append(f".tran 10n {end * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
USER_PERIOD = 200e-9
SETUP = 25e-9
READ_CYCLES = 32


def supply():
    lines = banner("supply_stimulus.inc", "bypass, then a read every cycle at 5 MHz")
    points, cal_end = clock(BYPASS_EDGES, CAL_PERIOD, RESET_RELEASE + CAL_PERIOD / 2)
    first = cal_end + CAL_PERIOD
    edges = [first + k * USER_PERIOD for k in range(READ_CYCLES + 1)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, 1.0), (t + USER_PERIOD / 2, 1.0), (t + USER_PERIOD / 2 + EDGE, 0.0)]
    lines.append(pwl("clk_in", "clk_in", points))
    lines += static_pins(BYPASS_CODE)

    words = [k % ROWS for k in range(READ_CYCLES)]
    ce = [(0.0, 0.0), (first - SETUP, 0.0), (first - SETUP + EDGE, 1.0),
          (edges[-1] - SETUP, 1.0), (edges[-1] - SETUP + EDGE, 0.0)]
    lines.append(pwl("ce_in", "ce_in", ce))
    lines.append(pwl("we_in", "we_in", [(0.0, 0.0)]))
    for bit in range(4):
        points, last = [(0.0, 0.0)], 0
        for word, t in zip(words, edges):
            value = word >> bit & 1
            if value != last:
                points += [(t - SETUP, float(last)), (t - SETUP + EDGE, float(value))]
                last = value
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", points))
    for bit in range(COLUMNS):
        lines.append(pwl(f"din{bit}_in", f"din{bit}_in", [(0.0, 0.0)]))

    lines += initial_states()
    lines.append("* measures")
    # whole cycles only, from the first read's edge to the last's
    lines.append(f".meas tran supply_a avg i(vvdd) from={edges[0] * 1e9:.3f}n to={edges[-1] * 1e9:.3f}n")

    terms = []
    for index, (word, t) in enumerate(zip(words, edges)):
        sample = edges[index + 1] - 1e-9
        value = 0x5555 if word % 2 == 0 else 0xAAAA
        for bit in range(COLUMNS):
            name = f"q{index}_{bit}"
            lines.append(f".meas tran {name} find v(dout{bit}) at={sample * 1e9:.3f}n")
            terms.append(f"({name} < vdd/2)" if value >> bit & 1 else f"({name} > vdd/2)")
    chain = "0"
    for start in range(0, len(terms), 32):
        name = f"bad{start // 32}"
        lines.append(f".meas tran {name} param='{chain} + " + " + ".join(terms[start:start + 32]) + "'")
        chain = name
    lines.append(f".meas tran ready_v find v(ready) at={edges[0] * 1e9:.3f}n")
    lines.append(f".meas tran errors param='{chain} + (ready_v < vdd/2)'")
    lines += rail_check(edges[-1] + USER_PERIOD - SAMPLE_BEFORE_END)
    # a cell that lost its state makes the figure fail, not pass
    lines.append(".meas tran current_ua param='rail_misses == 0 ? -1e6*supply_a : 1e6'")
    lines.append(f".tran 10n {(edges[-1] + USER_PERIOD) * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "standby_stimulus.inc").write_text(standby())
    (HERE / "supply_stimulus.inc").write_text(supply())


if __name__ == "__main__":
    main()
