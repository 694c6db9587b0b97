#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_gen.py                 rig and stimulus of the standby and supply benches
# ----------------------------------------------------------------------------
"""Write benches/macro_rig.inc, standby_stimulus.inc, standby_high_stimulus.inc and
supply_stimulus.inc.

Run from the repository root: python3 benches/macro_gen.py. The outputs are
committed beside this script and carry a generated banner.

The rig connects the core and the controller as the macro top does, but each
block group's supply port and the controller have their own source at vdd,
so that both benches print every group's current beside the total. The
groups are not fed through 0 V sources from one shared source: that node
then connects to nothing but voltage sources, and the standby run stalled in
its first nanoseconds (failure note on the standby time-out).

The benches run the whole macro, controller as kit cells, with the bypass on
the datasheet's start-up clock (4 us period) until ready, and any access at
5 MHz after it: rst_n rises with cal_bypass high and a fixed code, so the
checkerboard that .ic sets in every cell is kept. A symmetric cell has a DC solution with both
nodes at the trip point, so every storage node is set and then checked to lie
within 50 mV of its rail once the transient has settled. The transient starts
from these initial conditions (uic): the operating point of the whole macro
with every storage node held did not converge in 15 minutes at ff 70 C.
"""

import sys
from pathlib import Path

from stimulus import (EDGE, RULE, SETUP, START_PERIOD, banner, checkerboard, checkerboard_bit,
                      clock_points, end_sample, pwl)

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "cells"))
import gen_levels  # noqa: E402

SCRIPT = "benches/macro_gen.py"

ROWS = 16
COLUMNS = 16
RAIL_WINDOW = 0.05
BYPASS_CODE = 2

# The bypass runs on the datasheet's start-up clock; the user port runs at
# 5 MHz once ready is high.
RESET_RELEASE = 0.3e-6
BYPASS_EDGES = 6          # synchroniser, start, done and spare
USER_PERIOD = 200e-9
MAX_STEP = 100e-9

CELL = "xcore.xarray.xcell_{row}_{column}.{node}"
GROUPS = list(gen_levels.SUPPLIES) + ["ctrl"]
PINS = (["clk", "rst_n", "cal_bypass"] + [f"code_in{bit}" for bit in range(3)] + ["ce", "we"]
        + [f"a{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(COLUMNS)])



def clock(edges, period, start):
    times = [start + k * period for k in range(edges)]
    return clock_points(times, period), start + edges * period


# ----------------------------------------------------------------------------
# Rig
# ----------------------------------------------------------------------------
def instance(lines, name):
    found = [line for line in lines if line.startswith(name + " ")]
    if len(found) != 1:
        raise ValueError(f"the macro top has {len(found)} instances {name}")
    return found[0].split()


def rig():
    """Pins, a source a group, core and controller as in the macro top, dout loads."""
    lines = banner("macro_rig.inc", "whole macro with a source a group", SCRIPT)
    top = gen_levels.top()

    lines += ["", RULE, "* Supplies", RULE]
    lines.append("* the bench's own drivers and loads run from vbench")
    lines.append("vbench vbench 0 {vdd}")
    lines.append("* one source a group; the current that a group draws reads negative")
    for group in GROUPS:
        lines.append(f"vgroup_{group} vdd_{group} 0 {{vdd}}")

    lines += ["", RULE, "* Pins", RULE]
    for pin in PINS:
        lines.append(f"xdrv_{pin} {pin}_in {pin} vbench 0 pin_driver")

    lines += ["", RULE, "* Core and controller, connected as in the macro top", RULE]
    core = instance(top, "xcore")
    if len(core) - 2 != len(gen_levels.CORE_PORTS):
        raise ValueError("the core instance of the macro top does not match the core's ports")
    nets = []
    for port, net in zip(gen_levels.CORE_PORTS, core[1:-1]):
        if port in gen_levels.SUPPLIES.values():
            nets.append(port)
        elif net == "vss":
            nets.append("0")
        else:
            nets.append(net)
    lines.append("xcore " + " ".join(nets) + " " + core[-1])
    controller = instance(top, "xcontroller")
    nets = [{"vdd": "vdd_ctrl", "vss": "0"}.get(net, net) for net in controller[1:-1]]
    lines.append("xcontroller " + " ".join(nets) + " " + controller[-1])

    lines += ["", RULE, "* dout loads, one kit buffer each", RULE]
    for bit in range(COLUMNS):
        lines.append(f"xload{bit} dout{bit} 0 0 vbench vbench dl{bit} sky130_fd_sc_hd__buf_2")
    lines.append("xload_ready ready 0 0 vbench vbench rl sky130_fd_sc_hd__buf_2")

    lines.append(".save v(clk) v(ready) " + " ".join(f"i(vgroup_{group})" for group in GROUPS))
    lines.append(".save " + " ".join(f"v(dout{bit})" for bit in range(COLUMNS)))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
def group_currents(start, stop):
    """Average current of each group between start and stop in uA, and their
    sum as supply_a in A, negative as a source reads it."""
    lines = ["* group currents"]
    for group in GROUPS:
        lines.append(f".meas tran {group}_a avg i(vgroup_{group}) from={start * 1e9:.3f}n to={stop * 1e9:.3f}n")
        lines.append(f".meas tran {group}_ua param='-1e6*{group}_a'")
    lines.append(".meas tran supply_a param='" + " + ".join(f"{group}_a" for group in GROUPS) + "'")
    return lines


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


def supply_figure():
    """Total supply current in uA, or 1e6 after a wrong read or a lost cell."""
    return ".meas tran current_ua param='(rail_misses == 0 && errors == 0) ? -1e6*supply_a : 1e6'"


def static_pins(code):
    """rst_n low then high; cal_bypass high; code_in fixed."""
    lines = [pwl("rst_n_in", "rst_n_in", [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, 1.0)])]
    lines.append(pwl("cal_bypass_in", "cal_bypass_in", [(0.0, 1.0)]))
    for bit in range(3):
        lines.append(pwl(f"code_in{bit}_in", f"code_in{bit}_in", [(0.0, float(code >> bit & 1))]))
    return lines


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------
def standby():
    lines = banner("standby_stimulus.inc", "bypass at the start-up clock, then the clock stopped", SCRIPT)
    points, stopped = clock(BYPASS_EDGES, START_PERIOD, RESET_RELEASE + START_PERIOD / 2)
    lines.append(pwl("clk_in", "clk_in", points))
    lines += static_pins(BYPASS_CODE)
    for pin in ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(COLUMNS)]:
        lines.append(pwl(f"{pin}_in", f"{pin}_in", [(0.0, 0.0)]))

    settle = stopped + 5e-6
    end = settle + 5e-6
    lines += initial_states()
    lines.append("* measures")
    lines += group_currents(settle, end)
    lines.append(f".meas tran ready_v find v(ready) at={end_sample(end) * 1e9:.3f}n")
    lines += rail_check(end_sample(end))
    # a cell that lost its state makes the figure fail, not pass
    lines.append(".meas tran leakage_ua param='(rail_misses == 0 && ready_v > vdd/2) ? -1e6*supply_a : 1e6'")
    lines.append(f".tran 10n {end * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Standby with every pin high
# ----------------------------------------------------------------------------
HIGH_CODE = 7
CLEARED_ROW = 15
ACCESS_SETUP = 100e-9

# Time step of the accesses that clear dout, as in the supply run.
ACCESS_TRTOL = 1
ACCESS_MAX_STEP = 10e-9



def held_levels(changes, values):
    """A pin that takes each value at its change time and holds it."""
    points, last = [(0.0, 0.0)], 0.0
    for t, value in zip(changes, values):
        if value is not None and float(value) != last:
            points += [(t, last), (t + EDGE, float(value))]
            last = float(value)
    return points


def standby_high():
    """Bypass at code 7; 0x0000 is written into a row and read, so that dout
    holds 0x0000, and the row's word is written back. Then every pin but clk
    is high while clk stays low."""
    lines = banner("standby_high_stimulus.inc", "bypass at code 7 at the start-up clock, dout 0x0000, pins high", SCRIPT)
    points, bypass_end = clock(BYPASS_EDGES, START_PERIOD, RESET_RELEASE + START_PERIOD / 2)
    accesses = [(1, 0x0000), (0, None), (1, checkerboard(CLEARED_ROW))]
    edges = [bypass_end + k * USER_PERIOD for k in range(len(accesses))]
    stopped = edges[-1] + USER_PERIOD
    lines.append(pwl("clk_in", "clk_in", clock_points(edges, USER_PERIOD, points)))
    lines += static_pins(HIGH_CODE)

    # the accesses, then every pin high once clk has stopped
    changes = [edge - ACCESS_SETUP for edge in edges] + [stopped]
    ones = [1] * (len(accesses) + 1)
    lines.append(pwl("ce_in", "ce_in", held_levels(changes, ones)))
    lines.append(pwl("we_in", "we_in", held_levels(changes, [write for write, _ in accesses] + [1])))
    for bit in range(4):
        rows = [CLEARED_ROW >> bit & 1] * len(accesses) + [1]
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", held_levels(changes, rows)))
    for bit in range(COLUMNS):
        data = [None if value is None else value >> bit & 1 for _, value in accesses] + [1]
        lines.append(pwl(f"din{bit}_in", f"din{bit}_in", held_levels(changes, data)))

    settle = stopped + 5e-6
    end = settle + 5e-6
    sample = end_sample(end)
    lines += initial_states()
    lines.append("* measures")
    lines += group_currents(settle, end)
    lines.append(f".meas tran ready_v find v(ready) at={sample * 1e9:.3f}n")
    lines += rail_check(sample)
    lines += state_check(sample)
    lines.append(standby_high_figure())
    lines.append(f".option trtol={ACCESS_TRTOL}")
    lines.append(f".tran 10n {end * 1e9:.3f}n 0 {ACCESS_MAX_STEP * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


def standby_high_figure():
    """Total standby current in uA, or 1e6 after a lost cell, without ready,
    or with a dout or code other than the state's."""
    return (".meas tran leakage_ua param='(rail_misses == 0 && ready_v > vdd/2 && "
            "dout_misses == 0 && code_misses == 0) ? -1e6*supply_a : 1e6'")


def state_check(at):
    """dout bits that are not 0, and code bits off HIGH_CODE, at time at."""
    lines = ["* dout and code"]
    dout, code = [], []
    for bit in range(COLUMNS):
        lines.append(f".meas tran dout{bit}_v find v(dout{bit}) at={at * 1e9:.3f}n")
        dout.append(f"(dout{bit}_v > vdd/2)")
    for bit in range(3):
        lines.append(f".meas tran code{bit}_v find v(code{bit}) at={at * 1e9:.3f}n")
        code.append(f"(code{bit}_v < vdd/2)" if HIGH_CODE >> bit & 1 else f"(code{bit}_v > vdd/2)")
    lines.append(".meas tran dout_misses param='" + " + ".join(dout) + "'")
    lines.append(".meas tran code_misses param='" + " + ".join(code) + "'")
    return lines


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
READ_CYCLES = 32

# Time step of the supply run. With the default trtol of 7 (this deck has no
# XSPICE device for xtrtol to act on) and 100 ns steps, the solver stepped
# through the sense decision in 5 to 9 ns steps and fired a second, false
# read in the clk high time, and in one 70 ns step of an idle phase it
# flipped seven bitcells with no wordline raised.
READ_TRTOL = 1
READ_MAX_STEP = 10e-9


def supply():
    lines = banner("supply_stimulus.inc", "bypass at the start-up clock, then a read every cycle at 5 MHz", SCRIPT)
    points, cal_end = clock(BYPASS_EDGES, START_PERIOD, RESET_RELEASE + START_PERIOD / 2)
    first = cal_end
    edges = [first + k * USER_PERIOD for k in range(READ_CYCLES + 1)]
    lines.append(pwl("clk_in", "clk_in", clock_points(edges, USER_PERIOD, points)))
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
    lines += group_currents(edges[0], edges[-1])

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
    lines += rail_check(end_sample(edges[-1] + USER_PERIOD))
    lines.append(supply_figure())
    lines.append(f".option trtol={READ_TRTOL}")
    lines.append(f".tran 10n {(edges[-1] + USER_PERIOD) * 1e9:.3f}n 0 {READ_MAX_STEP * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "macro_rig.inc").write_text(rig())
    (HERE / "standby_stimulus.inc").write_text(standby())
    (HERE / "standby_high_stimulus.inc").write_text(standby_high())
    (HERE / "supply_stimulus.inc").write_text(supply())


if __name__ == "__main__":
    main()
