# ----------------------------------------------------------------------------
# test_sense_offset.py         offset search and resolution of sense_offset.sp
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest
from spice_run import run

DECK = Path(__file__).resolve().parents[1] / "benches" / "sense_offset.sp"

# Ideal stand-ins: the pin driver inverts, SAE follows rde, the comparator decides at SAE
# with a set offset, and each output falls through its own RC.
STAND_INS = """.param vdd=0.8
.subckt pin_driver in out vdd vss
bout out 0 v = v(vdd) - v(in)
.ends pin_driver
.subckt replica_row rde rrwl vdd vss
r1 rrwl vss 1meg
.ends replica_row
.subckt delay_chain rrwl rde c0 c1 c2 x sae vdd vss
bsae sae vss v = v(rde)
r1 x vss 1meg
.ends delay_chain
.subckt sae_load sae vdd vss
c1 sae vss 10f
.ends sae_load
.subckt dout_load in vdd vss
c1 in vss 2f
.ends dout_load
.subckt dout_latch s_b r_b dout vdd vss
r1 dout vss 1meg
.ends dout_latch
.subckt sense_amp rbl rblb sae s_b r_b vdd vss
bs s_set 0 v = v(vdd)*(1 - (v(sae) > v(vdd)/2)*(v(rbl) - v(rblb) > {offset})*{decides})
br r_set 0 v = v(vdd)*(1 - (v(sae) > v(vdd)/2)*(v(rbl) - v(rblb) <= {offset})*{decides})
rs s_set s_b 1k
cs s_b vss {c_set}
rr r_set r_b 1k
cr r_b vss {c_reset}
.ends sense_amp
"""


def bench(tmp_path, offset=0.0, c_set="1p", c_reset="2p", decides=1, clean=True):
    lines = DECK.read_text().splitlines()
    stand_ins = STAND_INS.format(offset=offset, c_set=c_set, c_reset=c_reset, decides=decides)
    deck = [lines[0]] + stand_ins.splitlines() + [line for line in lines[1:] if not line.startswith(".include")]
    values, log = run("\n".join(deck) + "\n", tmp_path)
    assert ("error" not in log.lower()) == clean
    return values


@pytest.mark.parametrize("offset_mv", [3.0, -5.0, 0.0])
def test_offset_is_found(tmp_path, offset_mv):
    values = bench(tmp_path, offset=offset_mv / 1000)
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=0.25)


def test_resolution_is_the_slower_output_in_either_order(tmp_path):
    values = bench(tmp_path, c_set="1p", c_reset="2p")
    assert values["one_ns"] == pytest.approx(math.log(2), abs=0.05)
    assert values["resolve_ns"] == pytest.approx(2 * math.log(2), abs=0.05)
    values = bench(tmp_path, c_set="3p", c_reset="1p")
    assert values["zero_ns"] == pytest.approx(math.log(2), abs=0.05)
    assert values["resolve_ns"] == pytest.approx(3 * math.log(2), abs=0.05)


def test_offset_outside_the_search_fails(tmp_path):
    values = bench(tmp_path, offset=0.1, clean=False)
    assert values["offset_mv"] == 1000
    assert values["resolve_ns"] >= 1e9


def test_no_decision_fails(tmp_path):
    values = bench(tmp_path, decides=0, clean=False)
    assert values["offset_mv"] == 1000
    assert values["resolve_ns"] >= 1e9


def test_missing_crossing_fails(tmp_path):
    # r_b falls far too slowly to cross within the run
    values = bench(tmp_path, offset=0.002, c_reset="1u", clean=False)
    assert values["offset_mv"] == pytest.approx(2.0, abs=0.25)
    assert values["zero_ns"] >= 1e9
    assert values["resolve_ns"] >= 1e9
