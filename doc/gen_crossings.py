#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_crossings.py             crossing runs into doc/crossings.rst
# ----------------------------------------------------------------------------
"""Write doc/crossings.rst from the run folders of `make crossings`.

Run from the repository root: python3 doc/gen_crossings.py build/crossings
doc/crossings.rst BENCH/CORNER ... The output is committed beside this script
and carries a generated banner.
"""

import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "sunretainsram.limits.toml"
OWN = ROOT / "signoff" / "sunretainsram.toml"
CROSSINGS = ROOT / "crossings" / "crossings.toml"

# A figure line is "name = number", with anything after a space (trig, targ).
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
TIME_OUT = "had not finished after"
SCHEMATIC = "Schematic of"

STATISTICS = {"sigma": "sigma", "mean": "mean", "sigma/mean": "sigma over mean",
              "3sigma": "mean - 3 sigma"}


# ----------------------------------------------------------------------------
# Rows of the sign-off configuration
# ----------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    statistic: str | None
    samples: int
    locked: bool


def read_rows(locked=LOCKED, own=OWN):
    """Rows that a crossing can be held to. Stretch rows and rows at another
    supply or temperature judge other runs, so they are left out."""
    rows = []
    for path, is_locked in ((locked, True), (own, False)):
        if not path.is_file():
            raise SystemExit(f"no configuration at {path}")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec.get("stretch") or "at" in spec or "." not in spec.get("figure", ""):
                continue
            bench, figure = spec["figure"].split(".", 1)
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("statistic"),
                            spec.get("samples", 0), is_locked))
    return rows


def figures_of(bench, rows):
    names = []
    for row in rows:
        if row.bench == bench and row.figure not in names:
            names.append(row.figure)
    return names


def pick_row(rows, bench, figure, sampled):
    """The specification's row first, then one whose samples match the run."""
    candidates = [row for row in rows if row.bench == bench and row.figure == figure]
    return min(candidates, key=lambda row: (not row.locked, (row.samples > 0) != sampled))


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
    netlist: str = "not stated"
    sampled: bool = False
    logs: list = field(default_factory=list)     # one dict of figures a simulation

    @property
    def complete(self):
        return self.outcome == "complete"


def parse_log(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return ""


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
    if SCHEMATIC in console:
        run.netlist = "schematic"

    times = folder / "time"
    if times.is_file():
        try:
            user, system, _wall = (float(word) for word in times.read_text().split()[-3:])
            run.cpu_s = user + system
        except ValueError:
            pass

    spec = folder / "run" / "spec" / bench
    nominal = spec / corner / "run.log"
    samples = sorted(spec.glob(f"{corner}_sample_*/run.log"),
                     key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    run.sampled = bool(samples)
    paths = samples or ([nominal] if nominal.is_file() else [])
    run.logs = [parse_log(path.read_text(errors="replace")) for path in paths]

    if exit_code is None:
        run.outcome, run.reason = "exit status unreadable", "status file garbled"
    elif TIME_OUT in console:
        run.outcome, run.reason = "timed out", first_line(console)
    elif exit_code != 0 and not any(run.logs):
        run.outcome, run.reason = "crashed", first_line(console) or f"exit status {exit_code}"
    elif exit_code != 0:
        run.outcome, run.reason = "ended with an error", first_line(console)
    elif not any(run.logs):
        run.outcome, run.reason = "no figures", "signoff ended without a run log"
    return run


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def excess(value, row):
    """How far a value lies beyond its limit; negative inside it."""
    beyond = []
    if row.low is not None:
        beyond.append(row.low - value)
    if row.high is not None:
        beyond.append(value - row.high)
    return max(beyond) if beyond else 0.0


def worst(values, row):
    return max(values, key=lambda value: excess(value, row))


def reduce(per_log, row):
    """One value from the worst value of each simulation, and how it was taken."""
    count = len(per_log)
    if count == 1:
        return worst(per_log[0], row), "nominal"
    worsts = [worst(values, row) for values in per_log]
    if row.statistic is None:
        return worst(worsts, row), f"worst of {count} samples"
    mean, sigma = statistics.mean(worsts), statistics.stdev(worsts)
    if row.statistic == "sigma":
        value = sigma
    elif row.statistic == "mean":
        value = mean
    elif row.statistic == "sigma/mean":
        value = sigma / mean
    elif row.statistic == "3sigma":
        value = mean - 3 * sigma if row.low is not None else mean + 3 * sigma
    else:
        raise SystemExit(f"row {row.name}: statistic {row.statistic} not known")
    return value, f"{STATISTICS[row.statistic]} of {count} samples"


@dataclass
class Line:
    bench: str
    corner: str
    figure: str
    value: str
    limit: str
    source: str
    result: str

    @property
    def passed(self):
        return self.result == "pass"


def number(value):
    return f"{value:.4g}"


def limit_text(row, taken):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}{unit}"
    elif row.low is not None:
        text = f"at least {number(row.low)}{unit}"
    else:
        text = f"at most {number(row.high)}{unit}"
    if row.statistic and taken == "nominal":
        text += f" ({STATISTICS[row.statistic]} in the sign-off)"
    return text


def judge(run, rows):
    lines = []
    for figure in figures_of(run.bench, rows):
        row = pick_row(rows, run.bench, figure, run.sampled)
        source = f"{row.name} ({'specification' if row.locked else 'project'})"
        per_log = [log.get(figure, []) for log in run.logs]
        missing = sum(1 for values in per_log if not values)
        taken = "nominal"

        if not per_log or missing == len(per_log):
            shown, problem = "none", "no value"
        elif missing:
            shown, problem = f"none in {missing} of {len(per_log)} samples", "no value"
        elif len(per_log) == 1 and row.statistic in ("sigma", "sigma/mean"):
            shown, problem = "one run, no spread", "needs samples"
        else:
            value, taken = reduce(per_log, row)
            shown = f"{number(value)}{' ' + row.unit if row.unit else ''}"
            if taken != "nominal":
                shown += f", {taken}"
            problem = None if excess(value, row) <= 0 else "beyond the limit"

        if not run.complete:
            result = f"fail ({run.outcome})"
        elif problem is None:
            result = "pass"
        elif problem == "beyond the limit":
            result = "fail"
        else:
            result = f"fail ({problem})"
        lines.append(Line(run.bench, run.corner, figure, shown, limit_text(row, taken),
                          source, result))
    return lines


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
    return textwrap.wrap(" ".join(sentences), 88) + [""]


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


def render(runs, lines, crossings=CROSSINGS):
    total_cpu = sum(run.cpu_s or 0 for run in runs)
    unfinished = [run for run in runs if not run.complete]
    failed = [line for line in lines if not line.passed]
    netlists = sorted({run.netlist for run in runs})

    out = [".. generated by doc/gen_crossings.py from the run folders of make crossings;",
           "   edit the script or rerun the target, not this file", ""]
    out += ["=======================", "sunretainsram crossings", "=======================", ""]
    sampled = sorted({(run.bench, len(run.logs)) for run in runs if run.sampled})
    devices = "Every run is on nominal devices."
    if sampled:
        devices = ("Every run is on nominal devices except "
                   + ", ".join(f"{bench} ({count} mismatch samples)" for bench, count in sampled)
                   + ", whose samples take the fixed seeds of ``signoff sim``.")
    if netlists == ["schematic"]:
        source = "Every figure comes from the schematic netlists (no extracted layout)."
    else:
        source = ("The runs table gives the netlist of each run as the console of ``signoff sim``"
                  " names it, and marks it not stated where the console does not.")
    out += paragraph(
        "sunretainsram is signed off at 0.8 V at five corners of process and temperature.",
        "The runs below take each block's shortest testbench once to the corners where the",
        "ranges of supply, temperature and passives cross, and the pattern testbench to two",
        "of them. They run outside CI, and the rows of the sign-off keep their own corners.",
        source, devices)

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
        body.append([run.bench, f"``{run.corner}``", outcome, run.netlist, cpu, command])
    out += list_table([12, 16, 22, 10, 8, 32],
                      ["Bench", "Crossing", "Outcome", "Netlist", "CPU minutes", "Command"], body)

    out += heading("3. Results", "=")
    out += paragraph(
        "The table gives every figure that a row of the sign-off judges for these",
        "testbenches, held to that row's limit. A figure that both the specification and the",
        "project judge is held to the specification's row. Where the row takes a statistic of",
        "mismatch samples and the crossing",
        "ran on nominal devices, the nominal value is held to the limit, and the limit says",
        f"so. Of the {len(lines)} figures, {len(lines) - len(failed)} pass.",
        "The design failure notes in ``doc/failures`` give the cause of each failure where a"
        " look at the waveforms found one." if failed else "")
    body = [[line.bench, f"``{line.corner}``", line.figure, line.value, line.limit,
             line.source, line.result] for line in lines]
    out += list_table([12, 16, 14, 18, 18, 14, 8],
                      ["Bench", "Crossing", "Figure", "Value", "Limit", "Row", "Result"], body)
    return "\n".join(out).rstrip() + "\n"


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: gen_crossings.py RUN_FOLDER OUTPUT.rst BENCH/CORNER ...")
    folder, output = Path(argv[1]), Path(argv[2])
    rows = read_rows()
    runs, lines = [], []
    for name in argv[3:]:
        bench, _, corner = name.partition("/")
        if not bench or not corner:
            raise SystemExit(f"run {name} is not BENCH/CORNER")
        if not figures_of(bench, rows):
            raise SystemExit(f"no row of the sign-off judges a figure of {bench}")
        run = read_run(folder / bench / corner, bench, corner)
        runs.append(run)
        lines += judge(run, rows)
    output.write_text(render(runs, lines))
    failed = [line for line in lines if not line.passed]
    print(f"{output}: {len(runs)} runs, {len(lines)} figures, {len(failed)} failing")


if __name__ == "__main__":
    main(sys.argv)
