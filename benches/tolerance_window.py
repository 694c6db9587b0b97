#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tolerance_window.py          one window of a pattern run, two tolerances
# ----------------------------------------------------------------------------
"""Rerun the start of a pattern run.sp under a tight and a relaxed option set.

    python3 benches/tolerance_window.py RUN_FOLDER OUT_FOLDER STOP_US \
        --tight "klu reltol=1e-3" --relaxed "klu reltol=3e-3 ..."

RUN_FOLDER is one that `signoff sim` wrote (run.sp, cells.spice and the
co-simulation library). Both runs stop at STOP_US, print their accepted time
points and CPU time, and every saved node of the relaxed run is compared with
the tight one at the tight run's time points.
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np


def prepare(run_folder, folder, options, stop_us, init):
    folder.mkdir(parents=True, exist_ok=True)
    for item in run_folder.iterdir():
        if item.name in ("run.log", "run.log.cmd"):
            continue
        target = folder / item.name
        if item.is_dir():
            shutil.copytree(item, target, dirs_exist_ok=True)
        else:
            shutil.copy2(item, target)

    deck = (run_folder / "run.sp").read_text().splitlines()
    out = []
    for line in deck:
        if line.lower().startswith(".option"):
            seed = re.search(r"seed=\S+", line)
            line = ".option " + (seed.group(0) + " " if seed else "") + options + " acct"
        elif line.lower().startswith(".tran"):
            fields = line.split()
            fields[2] = f"{stop_us * 1000:.3f}n"
            line = " ".join(fields)
        elif line.lower().startswith(".meas"):
            continue
        out.append(line)
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    # one thread, ASCII raw file
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set filetype=ascii", *init]) + "\n")


def simulate(folder):
    start = time.time()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", "run.raw", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    wall = time.time() - start
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or not (folder / "run.raw").exists():
        sys.exit(f"{folder}: ngspice failed, see run.log")
    points = re.search(r"Transient timepoints\s+(\d+)", text)
    rejected = re.search(r"Transient timepoints rejected\s+(\d+)", text) or re.search(r"Timepoints rejected\s+(\d+)", text)
    cpu = re.search(r"Transient time\s+([\d.]+)", text)
    return {
        "wall_s": wall,
        "points": int(points.group(1)) if points else None,
        "rejected": int(rejected.group(1)) if rejected else None,
        "tran_cpu_s": float(cpu.group(1)) if cpu else None,
    }


def read_raw(path):
    """Names and values of an ASCII raw file of one real transient."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = np.empty((points, count))
    row = lines.index("Values:") + 1
    for point in range(points):
        values[point, 0] = float(lines[row].split()[1])
        for k in range(1, count):
            values[point, k] = float(lines[row + k])
        row += count
    return names, values


def crossings(time, value, level):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def compare(tight, relaxed, level, start):
    """Largest shift of any vdd/2 crossing after start, and of the bitlines at each SAE."""
    names, a = read_raw(tight / "run.raw")
    other, b = read_raw(relaxed / "run.raw")
    if names != other:
        sys.exit("the two runs saved different vectors")
    column = {name: k for k, name in enumerate(names)}
    rows = []
    for name, k in column.items():
        if not name.startswith("v("):
            continue
        first, second = crossings(a[:, 0], a[:, k], level), crossings(b[:, 0], b[:, k], level)
        first, second = first[first > start], second[second > start]
        if len(first) != len(second):
            rows.append((name, f"{len(first)} crossings against {len(second)}"))
        elif len(first):
            rows.append((name, f"{len(first)} crossings, largest shift {1e12 * np.abs(first - second).max():.1f} ps"))

    sae = "v(xcore.sae)"
    rises_a = crossings(a[:, 0], a[:, column[sae]], level)[::2]
    rises_b = crossings(b[:, 0], b[:, column[sae]], level)[::2]
    rises_a, rises_b = rises_a[rises_a > start], rises_b[rises_b > start]
    if len(rises_a) == len(rises_b) and len(rises_a):
        worst = 0.0
        for name, k in column.items():
            if name.startswith("v(xcore.rbl"):
                split_a = np.interp(rises_a, a[:, 0], a[:, k])
                split_b = np.interp(rises_b, b[:, 0], b[:, k])
                worst = max(worst, np.abs(split_a - split_b).max())
        rows.append(("bitlines at SAE", f"{len(rises_a)} reads, largest change {1000 * worst:.2f} mV"))
    return rows, len(a), len(b)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("stop_us", type=float)
    parser.add_argument("--tight", required=True)
    parser.add_argument("--relaxed", required=True)
    parser.add_argument("--tight-init", action="append", default=[], help="start-up line of the tight run")
    parser.add_argument("--relaxed-init", action="append", default=[], help="start-up line of the relaxed run")
    parser.add_argument("--only", choices=["tight", "relaxed", "compare"])
    parser.add_argument("--level", type=float, default=0.4, help="crossing level, V")
    parser.add_argument("--from-us", type=float, default=0.0, help="compare crossings after this time")
    args = parser.parse_args()

    results = {}
    for label, options, init in (("tight", args.tight, args.tight_init), ("relaxed", args.relaxed, args.relaxed_init)):
        folder = args.out_folder / label
        if args.only in (None, label):
            prepare(args.run_folder, folder, options, args.stop_us, init)
            results[label] = simulate(folder)
            print(f"{label:8} {options:50} {results[label]}", flush=True)

    if args.only in (None, "compare"):
        rows, tight_points, relaxed_points = compare(args.out_folder / "tight", args.out_folder / "relaxed",
                                                     args.level, args.from_us * 1e-6)
        print(f"time points: tight {tight_points}, relaxed {relaxed_points}")
        for name, text in rows:
            print(f"{name:28} {text}")


if __name__ == "__main__":
    main()
