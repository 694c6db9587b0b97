#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_crossings.py             crossing runs into doc/crossings.rst
# ----------------------------------------------------------------------------
"""Write doc/crossings.rst from the run folders of `make crossings`.

Run from the repository root: python3 doc/gen_crossings.py build/crossings
doc/crossings.rst BENCH/CORNER ... The output is committed beside this script
and carries a generated banner. The rows are judged by `signoff sim`; this
script copies the table that signoff writes for each run (spec/table.md) and
lists every run with its outcome and CPU time.
"""

import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ROOT / "crossings" / "crossings.toml"

TIME_OUT = "had not finished after"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
@dataclass
class Run:
    bench: str
    corner: str
    command: str = ""
    outcome: str = "complete"
    reason: str = ""
    cpu_s: float | None = None
    rows: list = field(default_factory=list)     # signoff's table, one dict a row

    @property
    def complete(self):
        return self.outcome == "complete"


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return ""


def read_table(path):
    """Rows of signoff's spec/table.md; a table of another shape is an error."""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_HEADER:
        raise SystemExit(f"{path}: not a signoff results table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise SystemExit(f"{path}: garbled line {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_run(folder, bench, corner):
    run = Run(bench, corner)
    folder = Path(folder)
    command = folder / "command"
    run.command = command.read_text().strip() if command.is_file() else ""

    status = folder / "status"
    if not status.is_file():
        run.outcome, run.reason = "not run", "no status file"
        return run
    try:
        exit_code = int(status.read_text().strip())
    except ValueError:
        exit_code = None

    console_path = folder / "console.log"
    console = console_path.read_text(errors="replace") if console_path.is_file() else ""

    times = folder / "time"
    if times.is_file():
        try:
            user, system, _wall = (float(word) for word in times.read_text().split()[-3:])
            run.cpu_s = user + system
        except ValueError:
            pass

    table = folder / "run" / "spec" / "table.md"
    if table.is_file():
        run.rows = read_table(table)

    if exit_code is None:
        run.outcome, run.reason = "exit status unreadable", "status file garbled"
    elif TIME_OUT in console:
        run.outcome, run.reason = "timed out", first_line(console)
    elif exit_code != 0:
        run.outcome, run.reason = "ended with an error", first_line(console) or f"exit status {exit_code}"
    elif not run.rows:
        run.outcome, run.reason = "no results", "signoff wrote no results table"
    return run


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def list_table(widths, header, body):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentence for sentence in sentences if sentence), 88) + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def corner_table(path=CROSSINGS):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    body = [[f"``{corner['name']}``", corner["process"], f"{corner['vdd']:.1f} V",
             f"{corner['temp']:g} C", corner.get("res", "nominal"), corner.get("cap", "nominal")]
            for corner in corners]
    return list_table([24, 12, 12, 14, 14, 14],
                      ["Crossing", "Process", "Supply", "Temperature", "Resistors", "Capacitors"],
                      body)


def result_lines(run):
    """signoff's rows of one run, or one failing line for a run without them."""
    if not run.complete:
        return [[run.bench, f"``{run.corner}``", "every row of the bench", "", "", "",
                 f"not measured ({run.outcome})"]]
    return [[run.bench, f"``{run.corner}``", row["Row"], row["Limit"],
             f"{row['Worst']} {row['Unit']}".strip(), row["Where"], row["Status"]]
            for row in run.rows]


def met(line):
    return line[-1].startswith("met")


def render(runs, crossings=CROSSINGS):
    total_cpu = sum(run.cpu_s or 0 for run in runs)
    unfinished = [run for run in runs if not run.complete]
    lines = [line for run in runs for line in result_lines(run)]
    missed = [line for line in lines if not met(line)]

    out = [".. generated by doc/gen_crossings.py from the run folders of make crossings;",
           "   edit the script or rerun the target, not this file", ""]
    out += ["=======================", "sunretainsram crossings", "=======================", ""]
    out += paragraph(
        "sunretainsram is signed off at 0.8 V at five corners of process and temperature.",
        "The runs below take each block's shortest testbench once to the corners where the",
        "ranges of supply, temperature and passives cross, and the pattern testbench to two",
        "of them. They run outside CI. Each run is ``signoff sim`` on a configuration that",
        "takes the sign-off configuration whole and adds these corners, so every row of the",
        "bench is judged at the crossing by signoff itself, with the number of mismatch",
        "samples that the runs table gives.")

    out += heading("1. Crossings", "=")
    out += paragraph("The corners of ``crossings/crossings.toml`` are listed below.")
    out += corner_table(crossings)

    out += heading("2. Runs", "=")
    out += paragraph(
        "The table lists every run with its outcome and CPU time. The runs took",
        f"{total_cpu / 60:.1f} CPU minutes in all, and {len(unfinished)} of {len(runs)} did not",
        "complete. Each run's folder under ``build/crossings`` holds its console output and",
        "ngspice logs.")
    body = []
    for run in runs:
        cpu = f"{run.cpu_s / 60:.2f}" if run.cpu_s is not None else "not recorded"
        outcome = run.outcome if run.complete else f"{run.outcome}: {run.reason}"
        command = f"``{run.command}``" if run.command else "none recorded"
        body.append([run.bench, f"``{run.corner}``", outcome, cpu, command])
    out += list_table([12, 16, 26, 8, 38], ["Bench", "Crossing", "Outcome", "CPU minutes", "Command"],
                      body)

    out += heading("3. Results", "=")
    out += paragraph(
        "The table copies signoff's results table of each run: the row, its limit, the",
        "worst value, where it was found and signoff's verdict, which also says whether the",
        f"figure comes from the schematic or an extracted layout. Of the {len(lines)} lines,",
        f"{len(lines) - len(missed)} are met.",
        "The design failure notes in ``doc/failures`` give the cause of each miss where a look"
        " at the waveforms found one." if missed else "")
    out += list_table([12, 16, 26, 14, 12, 14, 14],
                      ["Bench", "Crossing", "Row", "Limit", "Worst", "Where", "Status"], lines)
    return "\n".join(out).rstrip() + "\n"


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: gen_crossings.py RUN_FOLDER OUTPUT.rst BENCH/CORNER ...")
    folder, output = Path(argv[1]), Path(argv[2])
    runs = []
    for name in argv[3:]:
        bench, _, corner = name.partition("/")
        if not bench or not corner:
            raise SystemExit(f"run {name} is not BENCH/CORNER")
        runs.append(read_run(folder / bench / corner, bench, corner))
    output.write_text(render(runs))
    lines = [line for run in runs for line in result_lines(run)]
    print(f"{output}: {len(runs)} runs, {len(lines)} rows, {sum(not met(line) for line in lines)} missed")


if __name__ == "__main__":
    main(sys.argv)
