#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sense_step_gen.py            writes the sense-decision time-step decks
# ----------------------------------------------------------------------------
"""Write the benches/sense_step_*.sp decks: the 16 calibration reads of the
checkerboard at one delay code on the core without its controller, one
solver setting a deck, at 5 MHz and for four settings at the pattern
bench's calibration clock.

Run from the repository root: python3 benches/sense_step_gen.py writes the
committed decks. The delay code is the deck's .param code, which
`signoff sim ... --at code=N` overrides. The decks carry a generated banner.
"""

import argparse
from dataclasses import dataclass
from pathlib import Path

from stimulus import EDGE, RULE, chain, checkerboard, checkerboard_ic, pwl, step_probes

HERE = Path(__file__).resolve().parent
COLUMNS = 16
WORDS = 16
FAR_ROW = 15
FAR_COLUMN = 15
CODE = 4

PERIOD = 200e-9        # 5 MHz, clk high 100 ns
CAL_PERIOD = 800e-9    # calibration clock of the pattern bench, clk high 400 ns
SETUP = 50e-9
FIRST_EDGE = 300e-9    # settles the .ic state before the first read
TIME_STEP = 10e-9


# ----------------------------------------------------------------------------
# Solver settings
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    about: str
    options: str
    max_step: float = 100e-9
    window_step: float = 0.0    # spacing of forced time points while clk is high
    probe: bool = False         # step probes on the sense amps and bitline splits


PATTERN = "reltol=1e-3 trtol=3"
SIGNOFF = "reltol=3e-3 trtol=3"
SETTINGS = {
    "pattern":         Setting("reltol 1e-3 and trtol 3, the pattern bench's setting before device bypass",
                               PATTERN),
    "reference":       Setting("a 1 ns step limit", PATTERN, 1e-9),
    "window":          Setting("time points every 1 ns while clk is high", PATTERN, window_step=1e-9),
    "window2":         Setting("time points every 2 ns while clk is high", PATTERN, window_step=2e-9),
    "trtol1":          Setting("trtol 1", "reltol=1e-3 trtol=1"),
    "trtol7":          Setting("trtol 7, ngspice's default", "reltol=1e-3 trtol=7"),
    "chgtol":          Setting("chgtol 1e-15", PATTERN + " chgtol=1e-15"),
    "reltol3":         Setting("the sign-off's reltol", SIGNOFF),
    "reltol3_window":  Setting("the sign-off's reltol and time points every 1 ns while clk is high", SIGNOFF,
                               window_step=1e-9),
    "reltol3_window2": Setting("the sign-off's reltol and time points every 2 ns while clk is high", SIGNOFF,
                               window_step=2e-9),
    "reltol3_trtol1":  Setting("the sign-off's reltol and trtol 1", "reltol=3e-3 trtol=1"),
    "reltol3_chgtol":  Setting("the sign-off's reltol and chgtol 1e-15", SIGNOFF + " chgtol=1e-15"),
    "reltol3_probe":   Setting("the sign-off's reltol and step control at the sense decisions", SIGNOFF,
                               probe=True),
    "reltol2_probe":   Setting("reltol 2e-3 and step control at the sense decisions", "reltol=2e-3 trtol=3",
                               probe=True),
    "bypass":          Setting("the pattern bench's setting, reltol 1e-3, trtol 3 and device bypass",
                               PATTERN + " bypass=1"),
    "reltol3_bypass":  Setting("the sign-off's reltol with device bypass", SIGNOFF + " bypass=1"),
    "reltol3_chgtol13_probe": Setting("the sign-off's reltol, chgtol 1e-13 and step control at the sense "
                                      "decisions", SIGNOFF + " chgtol=1e-13", probe=True),
    "reltol3_trtol7_probe": Setting("the sign-off's reltol, trtol 7 and step control at the sense decisions",
                                    "reltol=3e-3 trtol=7", probe=True),
}


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def reads():
    """A read of word 15 as the previous probe's last, then words 0 to 15."""
    return [FAR_ROW] + list(range(WORDS))


def edges(sequence, period=PERIOD):
    return [FIRST_EDGE + k * period for k in range(len(sequence))]


def ns(t):
    return f"{t * 1e9:.3f}n"


def clock_points(times, period=PERIOD):
    points = [(0.0, 0)]
    for t in times:
        points += [(t, 0), (t + EDGE, 1), (t + period / 2, 1), (t + period / 2 + EDGE, 0)]
    return points


def address_points(bit, sequence, times):
    """Each address bit settles one setup time ahead of its edge."""
    last = sequence[0] >> bit & 1
    points = [(0.0, last)]
    for word, t in zip(sequence[1:], times[1:]):
        value = word >> bit & 1
        if value != last:
            points += [(t - SETUP, last), (t - SETUP + EDGE, value)]
            last = value
    return points


def window_points(times, setting, period=PERIOD):
    """Flat source whose PWL corners are ngspice breakpoints."""
    count = round(period / 2 / setting.window_step)
    points = []
    for t in times:
        points += [t + k * setting.window_step for k in range(count + 1)]
    return " ".join(f"{ns(t)} 0" for t in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def header(name, setting, period):
    return [f"sense step: 16 calibration reads at {1e-6 / period:g} MHz with {setting.about}",
            RULE, f"* {name:<28} sense decisions under one solver setting",
            "* generated by benches/sense_step_gen.py; edit the script, not this file", RULE]


def circuit(code):
    lines = [".include ../cells/sunretainsram_core.sp", ".include ../cells/sram_column.sp",
             ".include ../cells/array_reduced.sp", ".include pin_driver.inc", "",
             f".param code={code}", "", "* supplies", "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "",
             "* pins"]
    pins = ["clk", "ce", "we", "a0", "a1", "a2", "a3", "c0", "c1", "c2"]
    lines += [f"xdrv_{pin} {pin}_in {pin} vbench 0 pin_driver" for pin in pins]
    ports = (["clk", "ce", "we", "a0", "a1", "a2", "a3"] + ["0"] * COLUMNS
             + ["0"] * 7 + ["0"] * COLUMNS
             + ["c0", "c1", "c2"] + [f"dout{i}" for i in range(COLUMNS)] + ["vdd"] * 9 + ["0"])
    lines += ["", "* core", "xcore " + " ".join(ports) + " sunretainsram_core"]
    lines += ["", "* dout loads"] + [f"xload{i} dout{i} vbench 0 dout_load" for i in range(COLUMNS)]

    lines += ["", "* stored checkerboard in the transistor cells"]
    lines += checkerboard_ic(WORDS, COLUMNS, FAR_ROW, FAR_COLUMN)
    return lines


def stimulus(sequence, times, setting, period=PERIOD):
    lines = ["", "* pin sources, inverted by the pin drivers"]
    lines.append(pwl("clk_in", "clk_in", clock_points(times, period)))
    lines.append(pwl("ce_in", "ce_in", [(0.0, 1)]))
    lines.append(pwl("we_in", "we_in", [(0.0, 0)]))
    for bit in range(4):
        lines.append(pwl(f"a{bit}_in", f"a{bit}_in", address_points(bit, sequence, times)))
    for bit in range(3):
        level = f"floor(code/{1 << bit}) - 2*floor(code/{2 << bit})"
        lines.append(f"vc{bit}_in c{bit}_in 0 {{vdd*(1 - ({level}))}}")
    if setting.window_step:
        lines += ["", "* time points in the sense windows",
                  "* ngspice takes a time point at every corner of a PWL source and",
                  "* cuts the step after it to a tenth of the gap. This source drives",
                  "* nothing and holds the step to about half its corner spacing",
                  "* from clk rising to clk falling, where every sense decision lies,",
                  "* and leaves the clk low time alone.",
                  f"vstep step_bound 0 pwl({window_points(times, setting, period)})"]
    if setting.probe:
        lines += [""] + step_probes()
    return lines




def measures(sequence, times, period=PERIOD):
    """Figures of the reads after the first, which only sets the previous decision."""
    lines = ["", "* measures"]
    wrong, wrong_sense, splits, sae = [], [], [], []
    for index, (word, t) in enumerate(zip(sequence, times)):
        if index == 0:
            continue
        tag = f"r{index - 1}"
        expected = checkerboard(word)
        bit = expected >> FAR_COLUMN & 1
        fall = f"when v(clk)={{vdd/2}} fall=1 td={ns(t)}"
        at_sae = f"when v(xcore.sae)={{vdd/2}} rise=1 td={ns(t)}"

        # split of the transistor column at SAE
        lines.append(f".meas tran tsae_{tag} {at_sae}")
        lines.append(f".meas tran rbl_{tag} find v(xcore.rbl{FAR_COLUMN}) {at_sae}")
        lines.append(f".meas tran rblb_{tag} find v(xcore.rblb{FAR_COLUMN}) {at_sae}")
        # An SAE after clk falling belongs to no read, so it gives no split.
        lines.append(f".meas tran split_mv_{tag} param='tsae_{tag} < {ns(t + period / 2)} "
                     f"? {1000 if bit else -1000}*(rbl_{tag} - rblb_{tag}) : 0'")
        lines.append(f".meas tran sae_ns_{tag} param='1e9*(tsae_{tag} - {t:.4e})'")
        splits.append(f"split_mv_{tag}")
        sae.append(f"sae_ns_{tag}")

        # sense amp of the transistor column, held until clk falls
        lines.append(f".meas tran sb_{tag} find v(xcore.s_b{FAR_COLUMN}) {fall}")
        lines.append(f".meas tran rb_{tag} find v(xcore.r_b{FAR_COLUMN}) {fall}")
        lines.append(f".meas tran sense_{tag} param='rb_{tag} - sb_{tag} > vdd/2 ? 1 : "
                     f"(sb_{tag} - rb_{tag} > vdd/2 ? 0 : 0.5)'")
        wrong_sense.append(f"(abs(sense_{tag} - {bit}) > 0.25)")

        # dout where the controller registers it
        for column in range(COLUMNS):
            lines.append(f".meas tran d_{tag}_{column} find v(dout{column}) {fall}")
        for half in range(2):
            columns = range(8 * half, 8 * half + 8)
            value = " + ".join(f"{1 << (column - 8 * half)}*(d_{tag}_{column} > vdd/2)" for column in columns)
            errors = " + ".join(f"(d_{tag}_{column} {'<' if expected >> column & 1 else '>'} vdd/2)"
                                for column in columns)
            lines.append(f".meas tran byte{half}_{tag} param='{value}'")
            lines.append(f".meas tran wrong{half}_{tag} param='{errors}'")
        lines.append(f".meas tran dout_{tag} param='byte0_{tag} + 256*byte1_{tag}'")
        wrong.append(f"wrong0_{tag} + wrong1_{tag}")

    lines += ["", "* summary"]
    lines += chain("wrong_sum", [f"({terms})" for terms in wrong], "+")
    lines.append(".meas tran wrong_bits param='wrong_sum'")
    lines += chain("sense_sum", wrong_sense, "+")
    lines.append(".meas tran wrong_sense param='sense_sum'")
    lines += chain("split_min", splits, "min")
    lines.append(".meas tran split_mv param='split_min'")
    lines += chain("sae_max", sae, "max")
    lines.append(".meas tran sae_ns param='sae_max'")
    lines.append(".meas tran delay_code param='code'")
    return lines


def deck(name, setting, code=CODE, period=PERIOD):
    if code not in range(8):
        raise ValueError(f"delay code {code} is not 0 to 7")
    sequence = reads()
    times = edges(sequence, period)
    end = times[-1] + period
    lines = header(name, setting, period) + circuit(code) + stimulus(sequence, times, setting, period)
    lines += measures(sequence, times, period)
    saved = ["clk", "xcore.sae", f"xcore.s_b{FAR_COLUMN}", f"xcore.r_b{FAR_COLUMN}",
             f"xcore.rbl{FAR_COLUMN}", f"xcore.rblb{FAR_COLUMN}"] + [f"dout{i}" for i in range(COLUMNS)]
    lines += ["", "* saved nodes"] + [".save " + " ".join(f"v({node})" for node in saved[k:k + 8])
                                      for k in range(0, len(saved), 8)]
    lines += ["", "* run", f".option {setting.options}",
              f".tran {TIME_STEP * 1e9:g}n {ns(end)} 0 {setting.max_step * 1e9:g}n", ".end"]
    return "\n".join(lines) + "\n"


# Every setting at 5 MHz, and the pattern bench's own clock for the settings
# that show whether the present calibration reads are caught.
DECKS = {f"sense_step_{key}.sp": (key, PERIOD) for key in SETTINGS}
CAL_SETTINGS = ("pattern", "reference", "reltol3", "trtol7", "bypass")
DECKS.update({f"sense_step_{key}_cal.sp": (key, CAL_PERIOD) for key in CAL_SETTINGS})


def main():
    parser = argparse.ArgumentParser(description="Write the sense-decision time-step decks.")
    parser.add_argument("--code", type=int, default=CODE, help="delay code the decks default to")
    args = parser.parse_args()
    for name, (key, period) in DECKS.items():
        (HERE / name).write_text(deck(name, SETTINGS[key], args.code, period))


if __name__ == "__main__":
    main()
