#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pattern_gen.py               stimulus and measures of the pattern benches
# ----------------------------------------------------------------------------
"""Write benches/pattern_stimulus.inc for the pattern and full_array decks.

Run from the repository root: python3 benches/pattern_gen.py. The output is
committed beside this script and carries a generated banner.

Calibration runs at the datasheet's start-up clock (4 us period) and the user
accesses at 5 MHz, so the code found with 2 us of precharge between reads must
also read with the 100 ns of the user clock. rst_n is held low across two clk
edges, because the controller's flops are reset asynchronously and its reset
must meet a clock edge in a zero-delay simulation too. The controller raises
ready on the 111th clk edge after rst_n rises (two synchroniser edges, the
start, 17 write steps, four probes and the verifying read of 18 steps each,
and the done step). The scoreboard counts the verifying read, the
checkerboard at the calibrated code, and the split is measured in it too.
The user accesses run with the address and data one setup time ahead of
each edge.
"""

from dataclasses import dataclass
from pathlib import Path

from stimulus import (DATA_SETUP, EDGE, SETUP, START_PERIOD, banner, checkerboard, clock_points,
                      end_sample, pwl)

WORDS = 16
FAR_ROW = 15
FAR_COLUMN = 15

CAL_PERIOD = START_PERIOD  # the datasheet's start-up clock, until ready
USER_PERIOD = 200e-9      # dout is registered at clk falling; code 7 decides within the 100 ns clk high
FIRST_EDGE = 0.5e-6
RESET_EDGES = 2           # rst_n is low across two clk edges, as the datasheet asks
RESET_RELEASE = FIRST_EDGE + (RESET_EDGES - 0.3) * CAL_PERIOD
READY_EDGE = 111          # edges after the reset release, counted from 1
CAL_EDGES = RESET_EDGES + READY_EDGE + 1
# The verifying read fires word 0 on this clk edge after the reset release,
# counted from 1, and word k k edges later (after the two synchroniser edges,
# the start, the 17 write steps and the four probes).
VERIFY_EDGE = 93
IDLE_AFTER = 1            # the scoreboard checks the last read on this edge
TIME_STEP = 10e-9
MAX_STEP = 100e-9

# Solver setting of the pattern and full-array runs. The relative tolerance
# is tighter than the sign-off's 3e-3: at 3e-3 and trtol 3 the solver once
# crossed SAE rising in one 8.5 ns step, and sense amps with an 80 mV split
# latched the wrong way (38 wrong bits at tt); at 2e-3 and 3e-3 the 16-read
# sense-step deck at sf_0C_0v80 puts the least split 3 to 8 mV off the 1 ns
# step limit's. Device bypass (a device whose terminal voltages moved less
# than the tolerances keeps its last evaluation) gave that deck the step
# limit's decisions and its least split within 0.1 mV at codes 2 and 4, in
# 13310 Newton iterations and 282 s against 14156 and 388 s without it. At
# the sign-off's reltol, bypass latched 6 wrong bits there at code 2, so the
# full array, which measures no split, keeps 1e-3 too (sense step record).
OPTIONS = "reltol=1e-3 bypass=1"

HERE = Path(__file__).resolve().parent



@dataclass
class Command:
    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    access: bool = False   # address change measured for read access


def write(addr, data):
    return Command(1, 1, addr, data)


def read(addr, access=False):
    return Command(1, 0, addr, 0, access)


def user_commands(full=False):
    """The accesses after calibration, one a cycle.

    The reduced array's user port reads the checkerboard with the address
    changing one setup time ahead of every edge, writes the inverse and
    reads each word back in the next cycle, writes mixed words to the far row
    with next-cycle reads, and ends with a second access read. The full
    array's row asks for the checkerboard and its inverse only: there the
    verifying read gives the checkerboard at the calibrated code, and the
    user port writes the inverse and then reads it with the address changing
    ahead of every edge."""
    inverse = [write(word, checkerboard(word) ^ 0xFFFF) for word in range(WORDS)]
    if full:
        return inverse + [read(word) for word in range(WORDS)] + [Command()] * IDLE_AFTER

    commands = []

    # checkerboard; 14 then 15 flips every bit of dout
    commands += [read(word, access=(word == FAR_ROW)) for word in range(WORDS)]

    # inverse, each word read back in the cycle after its write
    for command in inverse:
        commands += [command, read(command.addr)]

    # mixed words on the far row, next-cycle reads
    for data in (0xFFFF, 0x0000, 0x00FF, 0xFF00):
        commands += [write(FAR_ROW, data), read(FAR_ROW)]

    # 13 then 15 flips every bit of dout the other way
    commands += [write(13, 0xAAAA), write(FAR_ROW, 0x5555), read(13), read(FAR_ROW, access=True)]

    commands += [Command()] * IDLE_AFTER
    return commands


def real_columns(word, full):
    if full or word == FAR_ROW:
        return list(range(WORDS))
    return [FAR_COLUMN]


def dout_seen(word, stored, full):
    """dout of a read: a load cell reads the checkerboard value it is tied to."""
    if full or word == FAR_ROW:
        return stored
    mask = 1 << FAR_COLUMN
    return (checkerboard(word) & ~mask) | (stored & mask)


# ----------------------------------------------------------------------------
# Time line
# ----------------------------------------------------------------------------
def verify_edges(cal):
    """clk edges on which the controller reads words 0 to 15 to verify its code."""
    first = RESET_EDGES + VERIFY_EDGE - 1
    return cal[first:first + WORDS]


def edge_times(user_count):
    """Rising clk edges: calibration at the start-up clock, then the user cycles at 5 MHz."""
    cal = [FIRST_EDGE + k * CAL_PERIOD for k in range(CAL_EDGES)]
    start = cal[-1] + CAL_PERIOD
    user = [start + k * USER_PERIOD for k in range(user_count)]
    return cal, user


def level_points(values, times, setup=SETUP):
    """A pin that takes values[i] one setup time before edge i."""
    points, last = [(0.0, 0.0)], 0
    for value, t in zip(values, times):
        if value != last:
            change = t - setup
            points += [(change, float(last)), (change + EDGE, float(value))]
            last = value
    return points


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
def split_lines(tag, t, word, stored, full):
    """Column splits at SAE rising of a read fired at t, and their names."""
    lines, names = [], []
    lines.append(f".meas tran tsae_{tag} when v(xcore.sae)={{vdd/2}} rise=1 td={t * 1e9:.3f}n")
    for column in real_columns(word, full):
        bit = (stored >> column) & 1
        sign = 1 if bit else -1
        # rbl above rblb reads a one; a reversed split is negative
        # ngspice allows few par() calls, so each line is found on its own
        for line in ("rbl", "rblb"):
            lines.append(f".meas tran {line}_{tag}_{column} find v(xcore.{line}{column}) "
                         f"when v(xcore.sae)={{vdd/2}} rise=1 td={t * 1e9:.3f}n")
        lines.append(f".meas tran s_{tag}_{column} param='tsae_{tag} < {(t + USER_PERIOD / 2) * 1e9:.3f}n "
                     f"? {sign}*(rbl_{tag}_{column} - rblb_{tag}_{column}) : 0'")
        names.append(f"s_{tag}_{column}")
    return lines, names


def measures(commands, user, full, verify=()):
    """Measures of the verifying reads (fired at the times in verify, words 0
    to 15 holding the checkerboard) and of the user reads."""
    lines, splits, reads, last_read = [], [], 0, None
    shadow = {word: checkerboard(word) for word in range(WORDS)}

    for word, t in enumerate(verify):
        found, names = split_lines(f"v{word}", t, word, checkerboard(word), full)
        lines += found
        splits += names
        reads += 1

    for index, (command, t) in enumerate(zip(commands, user)):
        if command.ce and command.we:
            shadow[command.addr] = command.din
        if not (command.ce and not command.we):
            continue
        if command.access and index == 0:
            raise ValueError("an access read needs a read before it")
        tag = f"r{index}"
        found, names = split_lines(tag, t, command.addr, shadow[command.addr], full)
        lines += found
        splits += names

        if command.access:
            previous = commands[index - 1]
            changed = [bit for bit in range(4) if (previous.addr ^ command.addr) >> bit & 1]
            if not (previous.ce and not previous.we) or not changed:
                raise ValueError(f"access read {index} does not follow a read of another word")
            if (last_read ^ dout_seen(command.addr, shadow[command.addr], full)) != 0xFFFF:
                raise ValueError(f"access read {index} does not change every bit of dout")
            pin = f"a{changed[0]}"
            change = (t - SETUP) * 1e9
            lines.append(f".meas tran ta_{tag} when v({pin})={{vdd/2}} cross=1 td={change - 2:.3f}n")
            for bit in range(WORDS):
                lines.append(f".meas tran tq_{tag}_{bit} when v(dout{bit})={{vdd/2}} cross=1 td={change:.3f}n")
            chain = f"tq_{tag}_0"
            for bit in range(1, WORDS):
                lines.append(f".meas tran tm_{tag}_{bit} param='max({chain}, tq_{tag}_{bit})'")
                chain = f"tm_{tag}_{bit}"
            lines.append(f".meas tran acc_{tag} param='{chain} - ta_{tag}'")
        last_read = dout_seen(command.addr, shadow[command.addr], full)
        reads += 1

    chain = splits[0]
    for number, name in enumerate(splits[1:]):
        lines.append(f".meas tran sm{number} param='min({chain}, {name})'")
        chain = f"sm{number}"
    lines.append(f".meas tran split_mv param='1000*{chain}'")

    access = [f"acc_r{index}" for index, command in enumerate(commands) if command.access]
    if access:
        chain = access[0]
        for number, name in enumerate(access[1:]):
            lines.append(f".meas tran am{number} param='max({chain}, {name})'")
            chain = f"am{number}"
        lines.append(f".meas tran access_ns param='1e9*{chain}'")
    return lines, reads


def footer(end, reads):
    end = end_sample(end)
    lines = []
    for name in ("err", "chk", "early"):
        for bit in range(8):
            lines.append(f".meas tran {name}{bit} find v({name}{bit}) at={end * 1e9:.3f}n")
    for name in ("ready", "cal_fail", "code0", "code1", "code2"):
        lines.append(f".meas tran {name}_v find v({name}) at={end * 1e9:.3f}n")

    def count(name):
        return " + ".join(f"{1 << bit}*({name}{bit} > vdd/2)" for bit in range(8))

    lines.append(f".meas tran reads_checked param='{count('chk')}'")
    lines.append(f".meas tran early_commands param='{count('early')}'")
    # a read that was never checked or a command that the port ignored counts as an error
    lines.append(f".meas tran errors param='{count('err')} + abs({reads} - reads_checked) + early_commands'")
    lines.append(".meas tran cal_fail param='cal_fail_v > vdd/2'")
    lines.append(".meas tran code param='(code0_v > vdd/2) + 2*(code1_v > vdd/2) + 4*(code2_v > vdd/2)'")
    return lines


def stimulus(full):
    commands = user_commands(full)
    cal, user = edge_times(len(commands))
    end = user[-1] + USER_PERIOD

    name = "full_array_stimulus.inc" if full else "pattern_stimulus.inc"
    lines = banner(name, "pins, measures and run length", "benches/pattern_gen.py")

    lines.append("* pins, through the bench's pin drivers")
    clock = clock_points(user, USER_PERIOD, clock_points(cal, CAL_PERIOD))
    lines.append(pwl("clk_in", "clk_in", clock))
    lines.append(pwl("rst_in", "rst_in", [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, 1.0)]))
    lines.append(pwl("ce_in", "ce_in", level_points([c.ce for c in commands], user)))
    lines.append(pwl("we_in", "we_in", level_points([c.we for c in commands], user, DATA_SETUP)))
    for bit in range(4):
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", level_points([c.addr >> bit & 1 for c in commands], user)))
    for bit in range(WORDS):
        lines.append(pwl(f"din{bit}_in", f"din{bit}_in",
                         level_points([c.din >> bit & 1 for c in commands], user, DATA_SETUP)))

    lines.append("* measures")
    found, reads = measures(commands, user, full, verify_edges(cal))
    if not full:
        lines += found
    lines += footer(end, reads)

    lines.append("* run")
    lines.append(f".option {OPTIONS}")
    lines.append(f".tran {TIME_STEP * 1e9:g}n {end * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n")
    return name, "\n".join(lines) + "\n"


def main():
    for full in (False, True):
        name, text = stimulus(full)
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
