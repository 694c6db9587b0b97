#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_replica_delay.py        delay and bitline split against the code
# ----------------------------------------------------------------------------
"""Plot sense delay and bitline split against the delay code from one run log.

Usage: python3 doc/plots/plot_replica_delay.py RUN_LOG OUTPUT.png TITLE
The run log is that of the replica_delay bench, as signoff sim leaves it.
"""

import re
import sys
from pathlib import Path



def figures(text):
    delay = {int(code): float(value) for code, value in re.findall(r"(?m)^delay_c(\d)_ns = (\S+)", text)}
    split = {int(code): float(value) for code, value in re.findall(r"(?m)^split_c(\d)_mv = (\S+)", text)}
    codes = sorted(delay)
    if codes != list(range(8)) or sorted(split) != codes:
        raise ValueError("the log does not hold delay and split for codes 0 to 7")
    return codes, [delay[c] for c in codes], [split[c] for c in codes]


def main():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    codes, delay, split = figures(log.read_text())
    figure, left = plt.subplots(figsize=(5, 3.2), dpi=100)
    left.plot(codes, delay, "o-", color="tab:blue")
    left.set_xlabel("delay code")
    left.set_ylabel("rde to sae (ns)", color="tab:blue")
    right = left.twinx()
    right.plot(codes, split, "s--", color="tab:red")
    right.set_ylabel("bitline split at sae (mV)", color="tab:red")
    left.set_title(title, fontsize=9)
    left.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
