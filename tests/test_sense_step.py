# ----------------------------------------------------------------------------
# test_sense_step.py           sense-step decks, measures and comparison
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import sense_step_compare as compare
import sense_step_gen as gen
from spice_run import run

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def test_decks_match_script():
    for name, (key, period) in gen.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == gen.deck(name, gen.SETTINGS[key], period=period), name


def test_configuration_lists_every_deck():
    text = (ROOT / "benches" / "sense_step.toml").read_text()
    for name in gen.DECKS:
        assert f'deck = "benches/{name}"' in text, name
    assert set(gen.DECKS) == {path.name for path in (ROOT / "benches").glob("sense_step_*.sp")}


def test_calibration_clock_decks_hold_clk_high_400_ns():
    times = gen.edges(gen.reads(), gen.CAL_PERIOD)
    points = gen.clock_points(times, gen.CAL_PERIOD)
    assert times[1] - times[0] == pytest.approx(800e-9)
    assert points[3] == pytest.approx((times[0] + 400e-9, 1))


def test_every_read_flips_every_bit():
    sequence = gen.reads()
    assert sequence[1:] == list(range(16))
    for before, after in zip(sequence, sequence[1:]):
        assert gen.checkerboard(before) ^ gen.checkerboard(after) == 0xFFFF


def test_address_settles_one_setup_before_its_edge():
    sequence = gen.reads()
    times = gen.edges(sequence)
    points = gen.address_points(0, sequence, times)
    assert points[0] == (0.0, 1)
    # word 15 then word 0: a0 falls one setup time ahead of the second edge
    assert points[1] == pytest.approx((times[1] - gen.SETUP, 1))
    assert points[2] == pytest.approx((times[1] - gen.SETUP + gen.EDGE, 0))
    assert points[3][0] == pytest.approx(times[2] - gen.SETUP)


def test_window_covers_clk_high_of_every_read():
    setting = gen.SETTINGS["window"]
    times = gen.edges(gen.reads())
    corners = [float(word[:-1]) * 1e-9 for word in gen.window_points(times, setting).split()[::2]]
    assert len(corners) == len(times) * (round(gen.PERIOD / 2 / setting.window_step) + 1)
    for t in times:
        inside = [c for c in corners if t <= c <= t + gen.PERIOD / 2 + 1e-12]
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(1e-9)
        assert inside[-1] == pytest.approx(t + gen.PERIOD / 2)


def test_code_out_of_range_is_refused():
    for code in (-1, 8):
        with pytest.raises(ValueError):
            gen.deck("x.sp", gen.SETTINGS["pattern"], code)


def test_code_pins_follow_the_parameter(tmp_path):
    # the pin sources are stored inverted, as the pin drivers invert
    sources = [line for line in gen.stimulus(gen.reads(), gen.edges(gen.reads()), gen.SETTINGS["pattern"])
               if line.startswith(("vc0_", "vc1_", "vc2_"))]
    assert len(sources) == 3
    for code in (1, 4, 6):
        lines = ["code test", f".param vdd={VDD}", f".param code={code}", *sources]
        lines += [f".meas tran c{bit} find v(c{bit}_in) at=1n" for bit in range(3)]
        lines += [".tran 1n 2n", ".end"]
        values, log = run("\n".join(lines) + "\n", tmp_path)
        for bit in range(3):
            want = 0 if code >> bit & 1 else VDD
            assert values[f"c{bit}"] == pytest.approx(want, abs=1e-6), (code, bit, log)


# ----------------------------------------------------------------------------
# Measures on known signals
# ----------------------------------------------------------------------------
SAE_AFTER = 60e-9


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def held(levels, times, start, stop):
    """A node that takes levels[k] from times[k] + start to times[k] + stop, else rests at VDD."""
    points = [(0.0, VDD)]
    for level, t in zip(levels, times):
        points += [(t + start, VDD), (t + start + 0.5e-9, level), (t + stop, level), (t + stop + 0.5e-9, VDD)]
    return points


def fake_deck(words, senses, splits, late=()):
    """Reads with the given dout words, sense decisions (1, 0 or None) and
    transistor-column splits in mV, signed by the stored bit. Reads in late
    raise SAE after clk falls."""
    sequence = gen.reads()
    times = gen.edges(sequence)
    stored = [gen.checkerboard(word) >> gen.FAR_COLUMN & 1 for word in sequence]
    words = [gen.checkerboard(sequence[0])] + list(words)
    senses = [stored[0]] + list(senses)
    splits = [80] + list(splits)

    clock = [(t, VDD * level) for t, level in gen.clock_points(times)]
    sae = [(0.0, 0)]
    for index, t in enumerate(times):
        rise = t + (gen.PERIOD / 2 + 5e-9 if index - 1 in late else SAE_AFTER)
        sae += [(rise - 0.5e-9, 0), (rise + 0.5e-9, VDD), (t + gen.PERIOD - 20e-9, VDD), (t + gen.PERIOD - 19e-9, 0)]
    # a stored one pulls rblb down, so rbl above rblb reads a one
    low = [VDD - abs(split) / 1000 for split in splits]
    one = [(bit == 1) == (split > 0) for bit, split in zip(stored, splits)]
    rbl = held([VDD if high else level for high, level in zip(one, low)], times, 10e-9, 120e-9)
    rblb = held([level if high else VDD for high, level in zip(one, low)], times, 10e-9, 120e-9)
    s_b = held([VDD if sense is None else VDD * (1 - sense) for sense in senses], times, 80e-9, 105e-9)
    r_b = held([VDD if sense is None else VDD * sense for sense in senses], times, 80e-9, 105e-9)

    lines = ["measure test", f".param vdd={VDD}", f".param code={gen.CODE}", ".subckt fake"]
    for node, points in (("sae", sae), ("s_b15", s_b), ("r_b15", r_b), ("rbl15", rbl), ("rblb15", rblb)):
        lines.append(f"v{node} {node} 0 pwl({pwl_text(points)})")
    lines += [".ends fake", "xcore fake", f"vclk clk 0 pwl({pwl_text(clock)})"]
    for column in range(16):
        levels = [VDD * (word >> column & 1) for word in words]
        points = [(0.0, levels[0])]
        for t, before, after in zip(times[1:], levels, levels[1:]):
            points += [(t + 90e-9, before), (t + 91e-9, after)]
        lines.append(f"vd{column} dout{column} 0 pwl({pwl_text(points)})")
    lines += gen.measures(sequence, times)
    lines += [f".tran 1n {times[-1] + gen.PERIOD:.6e}", ".end"]
    return "\n".join(lines) + "\n"


def right_reads():
    words = [gen.checkerboard(word) for word in range(16)]
    senses = [gen.checkerboard(word) >> 15 & 1 for word in range(16)]
    return words, senses, [75.0] * 16


def test_right_reads_give_words_decisions_and_no_errors(tmp_path):
    words, senses, splits = right_reads()
    values, log = run(fake_deck(words, senses, splits), tmp_path)
    for k in range(16):
        assert values[f"dout_r{k}"] == gen.checkerboard(k), log
        assert values[f"sense_r{k}"] == senses[k]
    assert values["wrong_bits"] == 0
    assert values["wrong_sense"] == 0
    assert values["split_mv"] == pytest.approx(75, abs=0.5)
    assert values["sae_ns"] == pytest.approx(SAE_AFTER * 1e9, abs=0.5)
    assert values["delay_code"] == gen.CODE


def test_wrong_and_missing_decisions_are_counted(tmp_path):
    words, senses, splits = right_reads()
    words[3] ^= 0x8021           # three bits, column 15 among them
    senses[3] ^= 1
    words[9] = words[8]          # the previous word repeated
    senses[9] = None             # no decision by clk falling
    values, _ = run(fake_deck(words, senses, splits), tmp_path)
    assert values["dout_r3"] == gen.checkerboard(3) ^ 0x8021
    assert values["sense_r3"] == 1 - (gen.checkerboard(3) >> 15 & 1)
    assert values["sense_r9"] == 0.5
    assert values["wrong_bits"] == 3 + 16
    assert values["wrong_sense"] == 2


def test_split_is_the_least_in_either_order(tmp_path):
    words, senses, splits = right_reads()
    splits[2], splits[11] = 42.0, 61.0
    values, _ = run(fake_deck(words, senses, splits), tmp_path)
    assert values["split_mv"] == pytest.approx(42, abs=0.5)
    splits[2], splits[11] = 61.0, 38.0
    values, _ = run(fake_deck(words, senses, splits), tmp_path)
    assert values["split_mv"] == pytest.approx(38, abs=0.5)
    assert values["split_mv_r2"] == pytest.approx(61, abs=0.5)


def test_reversed_split_is_negative(tmp_path):
    # read 4 stores a zero; rbl below rblb is the right way, so flip it
    words, senses, splits = right_reads()
    splits[4] = -70.0
    values, _ = run(fake_deck(words, senses, splits), tmp_path)
    assert values["split_mv"] == pytest.approx(-70, abs=0.5)


def test_late_sense_enable_gives_no_split(tmp_path):
    words, senses, splits = right_reads()
    values, _ = run(fake_deck(words, senses, splits, late=(6,)), tmp_path)
    assert values["split_mv_r6"] == pytest.approx(0, abs=1e-6)
    assert values["split_mv"] == pytest.approx(0, abs=1e-6)
    assert values["sae_ns"] > gen.PERIOD / 2 * 1e9


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def log_text(words, senses, code=4, seconds=12.5, drop=None, failed=None):
    lines = ["Circuit: * run at sf, 0.8 v, 0 c", ""]
    for k in range(16):
        lines.append(f"sense_r{k}            =  {senses[k]:.5e}")
        lines.append(f"dout_r{k}             =  {words[k]:.5e}")
    summary = {"wrong_bits": 0, "wrong_sense": 0, "split_mv": 75.2, "sae_ns": 66.4, "delay_code": code}
    for name, value in summary.items():
        lines.append(f"{name:<20}=  {value:.5e}")
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    if failed:
        lines = [f"{failed:<20}=   failed" if line.startswith(failed + " ") else line for line in lines]
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    return "\n".join(lines) + "\n"


def run_folder(path, text, corner="sf_0C_0v80_code_4.0"):
    folder = path / "spec" / "sense_step_x" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return path


def reads_right():
    words = [gen.checkerboard(word) for word in range(16)]
    return words, [word >> 15 & 1 for word in words]


def test_equal_runs_agree(tmp_path, capsys):
    words, senses = reads_right()
    candidate = run_folder(tmp_path / "a", log_text(words, senses))
    reference = run_folder(tmp_path / "b", log_text(words, senses, seconds=40.0))
    assert compare.report(candidate, reference, code=4) == 0
    assert "agree: 0 of 272 decisions differ" in capsys.readouterr().out


def test_differing_decisions_are_counted(tmp_path, capsys):
    words, senses = reads_right()
    stale = list(words)
    stale_senses = list(senses)
    for k in (1, 2, 7):          # three reads repeat the word before them
        stale[k] = words[k - 1]
        stale_senses[k] = senses[k - 1]
    candidate = run_folder(tmp_path / "a", log_text(stale, stale_senses))
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    assert compare.report(candidate, reference) == 1
    assert "disagree: 51 of 272 decisions differ, in reads 1, 2, 7" in capsys.readouterr().out
    # either order gives the same count
    assert compare.report(reference, candidate) == 1
    assert "disagree: 51 of 272" in capsys.readouterr().out


def test_undecided_sense_amp_differs_from_a_decision(tmp_path, capsys):
    words, senses = reads_right()
    undecided = list(senses)
    undecided[5] = 0.5
    candidate = run_folder(tmp_path / "a", log_text(words, undecided))
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    assert compare.report(candidate, reference) == 1
    assert "disagree: 1 of 272 decisions differ, in reads 5" in capsys.readouterr().out


@pytest.mark.parametrize("fault", [{"drop": "dout_r12"}, {"failed": "sense_r0"}, {"drop": "wrong_bits"},
                                   {"seconds": None}])
def test_missing_or_failed_figure_fails(tmp_path, fault):
    words, senses = reads_right()
    candidate = run_folder(tmp_path / "a", log_text(words, senses, **fault))
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    with pytest.raises(compare.RunError):
        compare.report(candidate, reference)


def test_garbled_figures_fail(tmp_path):
    words, senses = reads_right()
    bad_word = list(words)
    bad_word[3] = 1234.5
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    with pytest.raises(compare.RunError):
        compare.report(run_folder(tmp_path / "a", log_text(bad_word, senses)), reference)
    bad_sense = list(senses)
    bad_sense[3] = 0.7
    with pytest.raises(compare.RunError):
        compare.report(run_folder(tmp_path / "c", log_text(words, bad_sense)), reference)


def test_wrong_code_fails(tmp_path):
    words, senses = reads_right()
    candidate = run_folder(tmp_path / "a", log_text(words, senses, code=5))
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    with pytest.raises(compare.RunError):
        compare.report(candidate, reference, code=4)


def test_folder_without_one_log_fails(tmp_path):
    words, senses = reads_right()
    reference = run_folder(tmp_path / "b", log_text(words, senses))
    with pytest.raises(compare.RunError):
        compare.report(tmp_path / "empty", reference)
    doubled = run_folder(tmp_path / "a", log_text(words, senses))
    run_folder(doubled, log_text(words, senses), corner="tt_27C_0v80")
    with pytest.raises(compare.RunError):
        compare.report(doubled, reference)


def test_command_line_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["sense_step_compare.py", str(tmp_path / "a"), str(tmp_path / "b")])
    assert compare.main() == 2
