# ----------------------------------------------------------------------------
# test_sense_step_setting.py   the sense-step deck that stands for the pattern bench
# ----------------------------------------------------------------------------
import pattern_gen
import sense_step_gen


def test_bypass_deck_holds_the_pattern_benches_options():
    # make sense-step compares this deck with the reference in the pattern
    # bench's place, so it must carry every option that the bench sets
    options = sense_step_gen.SETTINGS["bypass"].options.split()
    assert set(pattern_gen.OPTIONS.split()) <= set(options)
