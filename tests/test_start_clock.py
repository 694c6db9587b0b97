# ----------------------------------------------------------------------------
# test_start_clock.py          every bench starts the controller on the datasheet's clock
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from pattern_gen import READY_EDGE as CALIBRATION
from pattern_gen import USER_PERIOD
from stimulus import START_PERIOD

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# Edges after the reset release that the controller needs for ready:
# calibration on the 111th (the pattern bench's READY_EDGE), the bypass on
# the fourth, as the datasheet gives it.
BYPASS = 4

STARTS = {
    "pattern_stimulus.inc": ("rst_in", CALIBRATION),
    "full_array_stimulus.inc": ("rst_in", CALIBRATION),
    "startup_calibration_stimulus.inc": ("rst_n_in", CALIBRATION),
    "startup_bypass_stimulus.inc": ("rst_n_in", BYPASS),
    "supply_stimulus.inc": ("rst_n_in", BYPASS),
    "standby_stimulus.inc": ("rst_n_in", BYPASS),
    "standby_high_stimulus.inc": ("rst_n_in", BYPASS),
}


def pin_points(text, source):
    """(time, pin level) of a source; the pin drivers invert, so vdd*1 is a low pin."""
    line = re.search(rf"^v{source} {source} 0 pwl\((.*)\)$", text, re.M)
    assert line, f"no source {source}"
    pairs = re.findall(r"([\d.]+)n \{vdd\*([01])\}", line[1])
    return [(float(t) * 1e-9, 1 - int(level)) for t, level in pairs]


def rising(points):
    return [t for (t, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]


@pytest.mark.parametrize("name", sorted(STARTS))
def test_controller_starts_on_the_start_up_clock(name):
    reset, ready_edge = STARTS[name]
    text = (BENCHES / name).read_text()
    edges = rising(pin_points(text, "clk_in"))
    release = rising(pin_points(text, reset))[0]
    periods = [b - a for a, b in zip(edges, edges[1:])]

    start = [p for p in periods if p > USER_PERIOD * 1.5]
    assert all(p == pytest.approx(START_PERIOD, rel=1e-6) for p in start)
    # the start-up clock first, then the user clock only
    switch = len(start)
    assert periods[:switch] == start
    assert all(p == pytest.approx(USER_PERIOD, rel=1e-6) for p in periods[switch:])
    # ready comes on a start-up edge
    slow_edges = [t for t in edges[:switch + 1] if t > release]
    assert len(slow_edges) >= ready_edge
