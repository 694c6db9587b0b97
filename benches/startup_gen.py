#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_gen.py               rig and stimulus of the start-up benches
# ----------------------------------------------------------------------------
"""Write benches/startup_rig.inc, startup_bypass_stimulus.inc and
startup_calibration_stimulus.inc.

Run from the repository root: python3 benches/startup_gen.py. The outputs are
committed beside this script and carry a generated banner.

Both benches run the macro top as it ships, the controller as kit-cell
transistors, on the reduced array. The start-up clock runs from the first
edge until the controller has raised ready, and the user clock at 5 MHz
after it, with accesses at the user port that show the port handed back.

The bypass bench starts with cal_bypass high and code 5, so the checkerboard
that .ic sets in the far row and column is kept and read back. The
calibration bench starts with cal_bypass low. Its right code is the one that
the controller's RTL gives in co-simulation on the same clk, rst_n and dout
nodes, so the kit-cell netlist must agree with it on the same reads.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from stimulus import (DATA_SETUP, EDGE, RULE, SETUP, START_PERIOD, banner, chain, checkerboard,
                      checkerboard_ic, clock_points, end_sample, pwl)

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "cells"))
import gen_levels  # noqa: E402
from pattern_gen import FAR_COLUMN, FAR_ROW, OPTIONS, WORDS, dout_seen, level_points  # noqa: E402

SCRIPT = "benches/startup_gen.py"

BYPASS_CODE = 5

USER_PERIOD = 200e-9
FIRST_EDGE = 0.5e-6
RESET_EDGES = 2            # rst_n low across two clk edges
BYPASS_EDGES = 6           # synchroniser, start, done and spare
CALIBRATION_EDGES = 114    # ready on the 111th edge after the release, and spare
MACRO = "xmacro"

# Time step. The controller's kit cells switch slowly at 0.8 V: a transistor
# run of the controller alone at tt 27 C and 1 MHz, with device bypass on,
# ended calibration 14 edges early with a 50 ns step limit and matched the
# RTL with 20 ns. The user reads need the pattern bench's tolerance; the
# calibration deck, with its 116 start-up edges, also takes the pattern
# bench's device bypass.
TIME_STEP = 10e-9
MAX_STEP = 20e-9
RELTOL = 1e-3

PINS = (["clk", "rst_n", "cal_bypass"] + [f"code_in{bit}" for bit in range(3)] + ["ce", "we"]
        + [f"a{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(WORDS)])


@dataclass
class Command:
    we: int
    addr: int
    din: int = 0


def user_commands():
    """Reads of a kept word, a write and its read-back, and a load row."""
    return [Command(0, FAR_ROW), Command(1, FAR_ROW, 0x0FF0), Command(0, FAR_ROW), Command(0, 14)]


# ----------------------------------------------------------------------------
# Rig
# ----------------------------------------------------------------------------
def rig():
    lines = banner("startup_rig.inc", "macro top, pin drivers and dout loads", SCRIPT)

    lines += ["", RULE, "* Supplies", RULE]
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vbench vbench 0 {vdd}")

    lines += ["", RULE, "* Pins", RULE]
    for pin in PINS:
        lines.append(f"xdrv_{pin} {pin}_in {pin} vbench 0 pin_driver")

    lines += ["", RULE, "* Macro top", RULE]
    nets = ["0" if port == "vss" else port for port in gen_levels.TOP_PORTS]
    lines.append(f"{MACRO} " + " ".join(nets) + " sunretainsram")

    lines += ["", RULE, "* dout loads, one kit buffer each", RULE]
    for bit in range(WORDS):
        lines.append(f"xload{bit} dout{bit} 0 0 vbench vbench dl{bit} sky130_fd_sc_hd__buf_2")
    lines.append("xload_ready ready 0 0 vbench vbench rl sky130_fd_sc_hd__buf_2")

    lines.append(f".save v(clk) v(rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v({MACRO}.cal_sel)")
    lines.append(".save " + " ".join(f"v(dout{bit})" for bit in range(WORDS)))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stimulus and measures
# ----------------------------------------------------------------------------
def timeline(start_edges):
    release = FIRST_EDGE + (RESET_EDGES - 0.3) * START_PERIOD
    start = [FIRST_EDGE + k * START_PERIOD for k in range(RESET_EDGES + start_edges)]
    first_user = start[-1] + START_PERIOD
    commands = user_commands()
    user = [first_user + k * USER_PERIOD for k in range(len(commands) + 1)]
    return release, start, user


def handover_checks(code, at):
    """ready high, cal_sel low and code at the code given, before the first user edge."""
    lines = ["* start-up state at the first user edge"]
    for name, node in (("ready", "ready"), ("sel", f"{MACRO}.cal_sel"), ("fail", "cal_fail")):
        lines.append(f".meas tran {name}_v find v({node}) at={at * 1e9:.3f}n")
    for bit in range(3):
        lines.append(f".meas tran code{bit}_v find v(code{bit}) at={at * 1e9:.3f}n")
    lines.append(".meas tran code param='(code0_v > vdd/2) + 2*(code1_v > vdd/2) + 4*(code2_v > vdd/2)'")
    lines.append(f".meas tran state_misses param='(ready_v < vdd/2) + (sel_v > vdd/2) + (fail_v > vdd/2) + ({code} != code)'")
    return lines


def read_checks(user):
    """Wrong dout bits of the user reads, each sampled just before the next edge."""
    lines, terms = ["* user reads"], []
    shadow = {word: checkerboard(word) for word in range(WORDS)}
    for index, (command, t) in enumerate(zip(user_commands(), user)):
        if command.we:
            shadow[command.addr] = command.din
            continue
        value = dout_seen(command.addr, shadow[command.addr], full=False)
        sample = user[index + 1] - 1e-9
        for bit in range(WORDS):
            name = f"q{index}_{bit}"
            lines.append(f".meas tran {name} find v(dout{bit}) at={sample * 1e9:.3f}n")
            terms.append(f"({name} < vdd/2)" if value >> bit & 1 else f"({name} > vdd/2)")
    lines += chain("read_misses", terms, "+")
    return lines


def user_pins(user):
    commands = user_commands()
    edges = user[:len(commands)]
    lines = [pwl("ce_in", "ce_in", level_points([1] * len(commands) + [0], user, SETUP))]
    lines.append(pwl("we_in", "we_in", level_points([c.we for c in commands], edges, DATA_SETUP)))
    for bit in range(4):
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", level_points([c.addr >> bit & 1 for c in commands], edges, SETUP)))
    for bit in range(WORDS):
        lines.append(pwl(f"din{bit}_in", f"din{bit}_in",
                         level_points([c.din >> bit & 1 for c in commands], edges, DATA_SETUP)))
    return lines


def stimulus(bypass):
    name = "startup_bypass_stimulus.inc" if bypass else "startup_calibration_stimulus.inc"
    what = "bypass at the start-up clock, then user accesses" if bypass else \
        "calibration at the start-up clock, then user accesses"
    lines = banner(name, what, SCRIPT)

    release, start, user = timeline(BYPASS_EDGES if bypass else CALIBRATION_EDGES)
    code = BYPASS_CODE if bypass else "twin_code"
    end = user[-1] + USER_PERIOD / 2

    lines.append("* pins, through the bench's pin drivers")
    clock = clock_points(user, USER_PERIOD, clock_points(start, START_PERIOD))
    lines.append(pwl("clk_in", "clk_in", clock))
    lines.append(pwl("rst_n_in", "rst_n_in", [(0.0, 0.0), (release, 0.0), (release + EDGE, 1.0)]))
    lines.append(pwl("cal_bypass_in", "cal_bypass_in", [(0.0, float(bypass))]))
    for bit in range(3):
        level = float(BYPASS_CODE >> bit & 1) if bypass else 0.0
        lines.append(pwl(f"code_in{bit}_in", f"code_in{bit}_in", [(0.0, level)]))
    lines += user_pins(user)

    if bypass:
        lines.append("* checkerboard in the far row and column, kept by the bypass")
        lines += checkerboard_ic(WORDS, WORDS, FAR_ROW, FAR_COLUMN, prefix=f"{MACRO}.")
    else:
        lines += twin()

    lines.append("* measures")
    handover = user[0] - SETUP - 1e-9
    if not bypass:
        lines.append(f".meas tran twin_ready find v(twin_ready) at={handover * 1e9:.3f}n")
        for bit in range(3):
            lines.append(f".meas tran twin_code{bit} find v(twin_code{bit}) at={handover * 1e9:.3f}n")
        lines.append(".meas tran twin_code param='(twin_code0 > vdd/2) + 2*(twin_code1 > vdd/2) + 4*(twin_code2 > vdd/2)'")
    lines += handover_checks(code, handover)
    lines.append(f".meas tran ready_at when v(ready)={{vdd/2}} rise=1 td={release * 1e9:.3f}n")
    lines.append(f".meas tran ready_edges param='ceil((ready_at - {start[RESET_EDGES] * 1e9:.3f}n) / {START_PERIOD * 1e9:g}n)'")
    lines += read_checks(user)
    twin_miss = " + (twin_ready < vdd/2)" if not bypass else ""
    lines.append(f".meas tran errors param='state_misses + read_misses{twin_miss}'")

    lines.append("* run")
    lines.append(f".option reltol={RELTOL:g}" if bypass else f".option {OPTIONS}")
    lines.append(f".tran {TIME_STEP * 1e9:g}n {end * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n")
    if end_sample(end) < user[-1]:
        raise ValueError("the last read is sampled after the run ends")
    return name, "\n".join(lines) + "\n"


def twin():
    """The controller's RTL in co-simulation on the macro's own clk, rst_n, cal_bypass, code_in and dout."""
    lines = ["* controller RTL beside the macro, for the right code"]
    lines.append(".model twin_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p")
    lines.append(".model twin_volts dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n")
    inputs = ["clk", "rst_n", "cal_bypass", "code_in2", "code_in1", "code_in0"] + \
        [f"dout{bit}" for bit in reversed(range(WORDS))]
    lines.append("atwin_in [" + " ".join(inputs) + "] [" + " ".join(f"{net}_d" for net in inputs) + "] twin_logic")
    outputs = ["twin_ready", "twin_fail", "twin_code2", "twin_code1", "twin_code0", "twin_sel", "twin_ce", "twin_we"] + \
        [f"twin_addr{bit}" for bit in reversed(range(4))] + [f"twin_din{bit}" for bit in reversed(range(WORDS))]
    lines.append("atwin [" + " ".join(f"{net}_d" for net in inputs) + "] [" + " ".join(f"{net}_d" for net in outputs)
                 + "] twin")
    lines.append("atwin_out [" + " ".join(f"{net}_d" for net in outputs[:5]) + "] [" + " ".join(outputs[:5])
                 + "] twin_volts")
    return lines


def main():
    (HERE / "startup_rig.inc").write_text(rig())
    for bypass in (True, False):
        name, text = stimulus(bypass)
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
