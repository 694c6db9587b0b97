# ----------------------------------------------------------------------------
# test_generated.py            committed outputs equal their generators'
# ----------------------------------------------------------------------------
from pathlib import Path

import gen_levels
import macro_gen
import pattern_gen
import read_path_gen
import startup_gen

ROOT = Path(__file__).resolve().parents[1]


def test_levels_match_script():
    outputs = {
        "sram_column.sp": gen_levels.column(),
        "array_full.sp": gen_levels.array(reduced=False),
        "array_reduced.sp": gen_levels.array(reduced=True),
        "sunretainsram_core.sp": gen_levels.core(),
        "sunretainsram.sp": gen_levels.top(),
    }
    for name, lines in outputs.items():
        assert (ROOT / "cells" / name).read_text() == "\n".join(lines) + "\n", name


def test_pattern_stimulus_matches_script():
    for full in (False, True):
        name, text = pattern_gen.stimulus(full)
        assert (ROOT / "benches" / name).read_text() == text, name


def test_macro_stimulus_matches_script():
    for name, text in (("macro_rig.inc", macro_gen.rig()), ("standby_stimulus.inc", macro_gen.standby()),
                       ("supply_stimulus.inc", macro_gen.supply())):
        assert (ROOT / "benches" / name).read_text() == text, name


def test_read_path_deck_matches_script():
    assert (ROOT / "benches" / "read_path.sp").read_text() == read_path_gen.deck()


def test_startup_benches_match_script():
    assert (ROOT / "benches" / "startup_rig.inc").read_text() == startup_gen.rig()
    for bypass in (True, False):
        name, text = startup_gen.stimulus(bypass)
        assert (ROOT / "benches" / name).read_text() == text, name
