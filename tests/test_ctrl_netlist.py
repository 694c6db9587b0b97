# ----------------------------------------------------------------------------
# test_ctrl_netlist.py         the synthesised controller's flops and clock nets
# ----------------------------------------------------------------------------
# Reads the netlist that rtl/synth.tcl writes (make build, before pytest).
import re
from collections import Counter
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "build" / "ctrl" / "sunretainsram_ctrl.spice"

# A lone dfrtn_1 never captured at sf 0 C and 0.8 V (design failure note on
# the falling-edge flops).
FALLING_EDGE_FLOPS = ("dfrtn", "dfbbn", "sdfrtn", "sdfbbn")

# More clock or reset pins than this on one net need a clkbuf_16 at 0.8 V.
MOST_UNBUFFERED = 4

# Pin order of the kit's flops in the netlist: clock, data, reset or set.
FLOP = re.compile(r"^x\S+ (\S+) \S+ (\S+) .* (sky130_fd_sc_hd__df\w+)$")


@pytest.fixture(scope="module")
def lines():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build")
    return [line for line in NETLIST.read_text().splitlines() if line.startswith("x")]


def test_no_falling_edge_flop(lines):
    used = [line.split()[-1] for line in lines]
    assert not [cell for cell in used if any(f"__{name}_" in cell for name in FALLING_EDGE_FLOPS)]


def test_flops_are_found(lines):
    assert sum(1 for line in lines if FLOP.match(line)) == 61


def test_every_wide_clock_and_reset_net_has_a_clock_buffer(lines):
    pins = Counter()
    for line in lines:
        match = FLOP.match(line)
        if match:
            pins[match[1]] += 1
            pins[match[2]] += 1
    drivers = {line.split()[-2]: line.split()[-1] for line in lines}
    wide = [net for net, count in pins.items() if count > MOST_UNBUFFERED]
    assert len(wide) == 3
    for net in wide:
        assert drivers.get(net) == "sky130_fd_sc_hd__clkbuf_16", net
