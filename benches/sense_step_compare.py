#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sense_step_compare.py        sense decisions of two solver settings
# ----------------------------------------------------------------------------
"""Compare the decisions of two sense_step runs, a candidate setting against
the reference, from the run folders that `signoff sim --out` wrote.

python3 benches/sense_step_compare.py [--code N] CANDIDATE REFERENCE

Prints agree or disagree with the count of differing decisions, and exits
non-zero on a disagreement, a missing or failed figure, or a run folder
without exactly one run log.
"""

import argparse
import re
import sys
from pathlib import Path

READS = 16
WIDTH = 16
SUMMARY = ("wrong_bits", "wrong_sense", "split_mv", "sae_ns", "delay_code")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


class RunError(Exception):
    pass


def run_log(folder):
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{folder}: {len(logs)} run logs, expected one")
    return logs[0]


def figures(text):
    """Every 'name = value' line; a name printed twice keeps the last value."""
    values, seconds = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                values[name.lower()] = float(value)
            except ValueError:
                values[name.lower()] = None    # "failed"
            continue
        match = CPU.match(line)
        if match:
            seconds = float(match.group(1))
    return values, seconds


def decisions(values, where):
    """Sense amp and dout word of every read, and the summary figures."""
    names = [f"sense_r{k}" for k in range(READS)] + [f"dout_r{k}" for k in range(READS)] + list(SUMMARY)
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise RunError(f"{where}: missing or failed figures: {', '.join(missing)}")
    sense = [values[f"sense_r{k}"] for k in range(READS)]
    words = [values[f"dout_r{k}"] for k in range(READS)]
    for k, (decision, word) in enumerate(zip(sense, words)):
        if decision not in (0, 0.5, 1):
            raise RunError(f"{where}: sense_r{k} = {decision:g} is no decision")
        if word != int(word) or not 0 <= word < 1 << WIDTH:
            raise RunError(f"{where}: dout_r{k} = {word:g} is no {WIDTH}-bit word")
    return sense, [int(word) for word in words], {name: values[name] for name in SUMMARY}


def load(folder):
    log = run_log(folder)
    values, seconds = figures(log.read_text(errors="replace"))
    if seconds is None:
        raise RunError(f"{log}: no analysis time, so the run did not finish")
    sense, words, summary = decisions(values, log)
    return sense, words, summary, seconds


def differences(candidate, reference):
    """Differing decisions, the dout bits and sense amp of each read."""
    (sense, words), (sense_ref, words_ref) = candidate, reference
    count, reads = 0, []
    for k in range(READS):
        here = bin(words[k] ^ words_ref[k]).count("1") + (sense[k] != sense_ref[k])
        if here:
            reads.append(k)
        count += here
    return count, reads


def decision_text(value):
    return {0: "0", 1: "1", 0.5: "none"}[value]


def report(candidate_folder, reference_folder, code=None):
    sense, words, summary, seconds = load(candidate_folder)
    sense_ref, words_ref, summary_ref, seconds_ref = load(reference_folder)
    for folder, found in ((candidate_folder, summary), (reference_folder, summary_ref)):
        if code is not None and found["delay_code"] != code:
            raise RunError(f"{folder}: ran at code {found['delay_code']:g}, not {code}")

    print(f"{'read':>4}  {'reference':>14}  {'candidate':>14}")
    for k in range(READS):
        mark = "" if (words[k], sense[k]) == (words_ref[k], sense_ref[k]) else "  differs"
        print(f"{k:>4}  {words_ref[k]:04x} sense {decision_text(sense_ref[k]):>4}"
              f"  {words[k]:04x} sense {decision_text(sense[k]):>4}{mark}")
    print(f"{'':>4}  {'reference':>14}  {'candidate':>14}")
    for name in SUMMARY:
        print(f"{name:>12}  {summary_ref[name]:>14.4g}  {summary[name]:>14.4g}")
    print(f"{'cpu_s':>12}  {seconds_ref:>14.1f}  {seconds:>14.1f}")

    count, reads = differences((sense, words), (sense_ref, words_ref))
    total = READS * (WIDTH + 1)
    if count:
        print(f"disagree: {count} of {total} decisions differ, in reads {', '.join(map(str, reads))}")
        return 1
    print(f"agree: 0 of {total} decisions differ")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Compare the sense decisions of two sense_step runs.")
    parser.add_argument("candidate", type=Path)
    parser.add_argument("reference", type=Path)
    parser.add_argument("--code", type=int)
    args = parser.parse_args()
    try:
        return report(args.candidate, args.reference, args.code)
    except RunError as error:
        print(f"error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
