#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py                     block runs, the read model and its reference
# ----------------------------------------------------------------------------
"""Model bench: the read model's figures from block runs at one corner,
against the transistors.

signoff runs it once a corner, from the repository root, with SIGNOFF_HEADER
(models, temperature, supply), SIGNOFF_NETLIST (the listed cells, the bitcell
extracted) and SIGNOFF_DIR (the run folder) set. Two block runs give the
model its figures:

- cell charge: eight read slices, one a delay code, each a read enable
  driver, a replica row and a delay chain whose x drives the cut of a footer
  under one selected row driver, with the row's sixteen cells reading onto
  bitlines held at VDD, the sense enable load of the other columns on sae,
  the gates that rde drives elsewhere and the core's wire estimates. The
  charge that the sixteen cells draw from clk rising to sense enable, over
  sixteen, gives q_cell0 and q_step;
- bitline capacitance: one column with sixteen cell loads, precharge off,
  charged by a 0.2 uA probe for 20 ns.

The reference is the read path bench's deck at delay code 1 (the macro core,
reduced array, far row read after its neighbour). The bench prints the model's
split at each code, the transistors' split at code 1 in each of the 16
columns of the far row, and split_error_pct: the model's code 1 split against
the mean of those 16, in percent. A failed simulation or a missing figure
ends the bench with exit status 1.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import read_path_gen                                      # noqa: E402
from read_model import CODES, ReadBlocks, error_pct, line_fit, split  # noqa: E402

REFERENCE_CODE = 1          # the code that calibration gives at typical
PROBE_CURRENT = 0.2e-6      # bitline capacitance probe
PROBE_START, PROBE_TIME = 50e-9, 20e-9
CLK_RISE = 100e-9           # clk low until here precharges the row select, as between reads at 5 MHz
# pfet gates of W 1 that rde drives outside one slice: the precharge and
# equaliser of 16 columns (2.84 um each) and the restore of 15 other rows
RDE_GATES = 60
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR", "VDD")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: signoff runs this bench") from None


def simulate(name, title, body, env):
    """Run one deck in the run folder; return the figures its log prints."""
    deck = Path(env["DIR"]) / f"{name}.sp"
    log = deck.with_suffix(".log")
    deck.write_text(f"{title}\n.include {env['HEADER']}\n.include {env['NETLIST']}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=env["DIR"])
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, name, run):
    if name not in figures:
        raise BenchError(f"{run}: no figure {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def ns(t):
    return f"{t * 1e9:.3f}n"


def charge_body(vdd):
    """Eight read slices; the control block integrates each row's current
    from clk rising to its sense enable."""
    lines = ["vvdd vdd 0 {vdd}",
             f"vclk clk 0 pwl(0 0 {ns(CLK_RISE)} 0 {ns(CLK_RISE + 0.5e-9)} {{vdd}})"]
    control = [".control", f"tran 0.1n {ns(CLK_RISE + 150e-9)} 0 0.5n"]
    for code in CODES:
        bits = [("vdd" if code >> bit & 1 else "0") for bit in range(3)]
        rde = f"rde{code}"
        lines += [
            f"* code {code}: read enable from its own driver, with the gates that it drives elsewhere",
            f"xrt{code} clk vdd 0 {rde} vdd 0 read_timing",
            f"xrdel{code} vdd {rde} vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 m={RDE_GATES} mult={RDE_GATES} "
            "ad=0.290 as=0.290 pd=2.58 ps=2.58",
            f"* code {code}: timing chain",
            f"xrep{code} {rde} rrwl{code} vdd 0 replica_row",
            f"xdel{code} rrwl{code} {rde} {' '.join(bits)} x{code} sae{code} vdd 0 delay_chain",
            f"xsae{code} sae{code} vdd 0 sae_load",
            f"cwx{code} x{code} 0 5f        $ the core's wire estimates of x, rde and sae",
            f"cwr{code} {rde} 0 10f",
            f"cws{code} sae{code} 0 10f",
            f"* code {code}: the far row, selected, under the footer that x cuts",
            f"xfoot{code} foot{code} x{code} {rde} 0 rwl_footer",
            f"xrow{code} 0 0 0 0 clk {rde} foot{code} 0 rwl{code} wwl{code} vdd 0 row_driver",
            f"vbl{code} bl{code} 0 {{vdd}}     $ the conducting side of every column, held at VDD",
            f"vblo{code} blo{code} 0 {{vdd}}",
        ]
        lines += [f"xl{code}_{k} wwl{code} vdd vdd rwl{code} blo{code} bl{code} vdd 0 vdd 0 sram8t_load"
                  for k in range(16)]
        control += [
            f"meas tran trde{code} when v({rde})={vdd / 2:.6f} rise=1 td={ns(CLK_RISE)}",
            f"meas tran trwl{code} when v(rwl{code})={vdd / 2:.6f} fall=1 td={ns(CLK_RISE)}",
            f"meas tran tx{code} when v(x{code})={vdd / 2:.6f} fall=1 td={ns(CLK_RISE)}",
            f"meas tran tsae{code} when v(sae{code})={vdd / 2:.6f} rise=1 td={ns(CLK_RISE)}",
            f"meas tran q{code} integ i(vbl{code}) from={ns(CLK_RISE)} to=$&tsae{code}",
        ]
    lines.append(f".include {ROOT / 'benches' / 'sae_load.inc'}")
    return "\n".join(lines + control + [".endc"])


def cell_charges(env):
    """Charge one cell draws until sense enable, at each code, C."""
    vdd = float(env["VDD"])
    figures = simulate("cell_charge", "model block: charge a cell draws until sense enable", charge_body(vdd), env)
    return ({code: abs(need(figures, f"q{code}", "cell_charge")) / 16 for code in CODES},
            {code: need(figures, f"tsae{code}", "cell_charge") - need(figures, f"trde{code}", "cell_charge")
             for code in CODES})


def bitline_body():
    end = PROBE_START + PROBE_TIME
    lines = [
        "vvdd vdd 0 {vdd}",
        "vrde rde 0 pwl(0 0 20n 0 20.5n {vdd})   $ precharge until 20 ns, then off",
        f"iprobe rbl 0 pwl(0 0 {ns(PROBE_START)} 0 {ns(PROBE_START + 0.1e-9)} {PROBE_CURRENT:g} "
        f"{ns(end)} {PROBE_CURRENT:g} {ns(end + 0.1e-9)} 0)",
        "xcol rbl rblb wbl wblb rde 0 0 0 dout s_b r_b vdd vdd vdd 0 sram_column",
        "* sixteen idle cells on the bitline pair",
    ]
    lines += [f"xl{k} 0 wbl wblb vdd rbl rblb vdd 0 vdd 0 sram8t_load" for k in range(16)]
    lines += [f".include {ROOT / 'cells' / 'sram_column.sp'}",
              f".meas tran v_before find v(rbl) at={ns(PROBE_START - 1e-9)}",
              f".meas tran v_after find v(rbl) at={ns(end + 2e-9)}",
              f".tran 0.1n {ns(end + 10e-9)} 0 0.5n"]
    return "\n".join(lines)


def bitline_capacitance(env):
    figures = simulate("bitline", "model block: read bitline capacitance", bitline_body(), env)
    drop = need(figures, "v_before", "bitline") - need(figures, "v_after", "bitline")
    if not drop > 0:
        raise BenchError("bitline: the probe did not discharge the bitline")
    return PROBE_CURRENT * PROBE_TIME / drop


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
def reference_body():
    """The read path deck at the reference code, with absolute includes."""
    text = read_path_gen.deck(codes=(REFERENCE_CODE,))
    lines = text.splitlines()[1:]                      # the title goes first in simulate()
    body = []
    for line in lines:
        if line.strip() == ".end":
            continue
        if line.startswith(".include ../"):
            line = f".include {ROOT / line.split()[1][3:]}"
        elif line.startswith(".include "):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        body.append(line)
    return "\n".join(body)


def reference_splits(env):
    figures = simulate("reference", "model reference: read path at the calibrated code", reference_body(), env)
    tag = f"k{REFERENCE_CODE}"
    return [need(figures, f"s_{tag}_{column}", "reference") for column in range(read_path_gen.COLUMNS)]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        env = environment()
        charges, sense = cell_charges(env)
        c_bl = bitline_capacitance(env)
        q_cell0, q_step = line_fit(charges)
        blocks = ReadBlocks(vdd=float(env["VDD"]), c_bl=c_bl, q_cell0=q_cell0, q_step=q_step)
        splits = reference_splits(env)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    reference = sum(splits) / len(splits)
    model = split(blocks, REFERENCE_CODE)
    print(f"c_bl_ff = {c_bl * 1e15:.3f}")
    for code in CODES:
        print(f"q_cell_fc_k{code} = {charges[code] * 1e15:.4f}")
        print(f"rde_to_sae_ns_k{code} = {sense[code] * 1e9:.3f}")
    print(f"q_cell0_fc = {q_cell0 * 1e15:.4f}")
    print(f"q_step_fc = {q_step * 1e15:.4f}")
    for code in CODES:
        print(f"model_split_mv_k{code} = {split(blocks, code) * 1e3:.2f}")
    for column, value in enumerate(splits):
        print(f"transistor_split_mv_c{column} = {value * 1e3:.2f}")
    print(f"transistor_split_mv = {reference * 1e3:.2f}")
    print(f"transistor_split_least_mv = {min(splits) * 1e3:.2f}")
    print(f"model_split_mv = {model * 1e3:.2f}")
    print(f"split_error_pct = {error_pct(model, reference):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
