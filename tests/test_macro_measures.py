# ----------------------------------------------------------------------------
# test_macro_measures.py       rail check of the standby and supply benches
# ----------------------------------------------------------------------------
import pytest

import macro_gen
from spice_run import run

VDD = 0.8


def rail_deck(moved):
    """Every storage node at its checkerboard rail, but those in moved {(row, column, node): volts}."""
    lines = ["rail test", f".param vdd={VDD}",
             ".subckt fakecell vq=0 vqb=0", "vq q 0 {vq}", "vqb qb 0 {vqb}", ".ends fakecell",
             ".subckt fakearray"]
    for row in range(macro_gen.ROWS):
        for column in range(macro_gen.COLUMNS):
            one = macro_gen.checkerboard_bit(row, column)
            q = moved.get((row, column, "q"), VDD if one else 0)
            qb = moved.get((row, column, "qb"), 0 if one else VDD)
            lines.append(f"xcell_{row}_{column} fakecell vq={q} vqb={qb}")
    lines += [".ends fakearray", ".subckt fakecore", "xarray fakearray", ".ends fakecore",
              "xmacro fakecore_top", ".subckt fakecore_top", "xcore fakecore", ".ends fakecore_top"]
    lines += macro_gen.rail_check(1e-9)
    lines += [".tran 0.1n 2n", ".end"]
    return "\n".join(lines) + "\n"


def test_nodes_at_their_rails_pass(tmp_path):
    values, _ = run(rail_deck({}), tmp_path)
    assert values["rail_misses"] == 0


def test_high_node_inside_the_window_passes(tmp_path):
    values, _ = run(rail_deck({(3, 5, "q"): VDD - 0.04}), tmp_path)
    assert values["rail_misses"] == 0


def test_nodes_outside_the_window_are_counted(tmp_path):
    # a cell holds a one where row + column is even
    values, _ = run(rail_deck({(0, 0, "q"): VDD - 0.06, (0, 1, "q"): 0.06, (15, 15, "qb"): 0.4}), tmp_path)
    assert values["rail_misses"] == 3


def test_swapped_state_is_counted(tmp_path):
    values, _ = run(rail_deck({(7, 3, "q"): 0.0, (7, 3, "qb"): VDD}), tmp_path)
    assert values["rail_misses"] == 2
