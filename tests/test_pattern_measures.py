# ----------------------------------------------------------------------------
# test_pattern_measures.py     the pattern bench's measures on known signals
# ----------------------------------------------------------------------------
import pytest

import pattern_gen
from pattern_gen import Command, read, write
from spice_run import run

VDD = 0.8
PERIOD = pattern_gen.USER_PERIOD


def fake_core(sae_rises, rbl, rblb):
    """A stand-in for the macro core with sae, rbl15 and rblb15 as sources."""
    sae = ["0 0"]
    for t in sae_rises:
        sae += [f"{t - 0.5e-9:.4e} 0", f"{t + 0.5e-9:.4e} {VDD}", f"{t + 20e-9:.4e} {VDD}", f"{t + 21e-9:.4e} 0"]
    lines = [".subckt fake"]
    lines.append(f"vsae sae 0 pwl({' '.join(sae)})")
    lines.append(f"vrbl rbl15 0 pwl({' '.join(f'{t:.4e} {v}' for t, v in rbl)})")
    lines.append(f"vrblb rblb15 0 pwl({' '.join(f'{t:.4e} {v}' for t, v in rblb)})")
    lines.append(".ends fake")
    lines.append("xcore fake")
    return lines


def split_deck(commands, times, sae_rises, rbl, rblb):
    found, _ = pattern_gen.measures(commands, times, full=False)
    split = [line for line in found if not line.startswith((".meas tran ta_", ".meas tran tq_", ".meas tran tm_", ".meas tran acc_"))]
    split = [line for line in split if "access_ns" not in line]
    end = times[-1] + PERIOD
    return "\n".join(["split test", f".param vdd={VDD}", *fake_core(sae_rises, rbl, rblb), *split,
                      f".tran 1n {end:.4e}", ".end"]) + "\n"


def two_reads(first_mv, second_mv, tmp_path, late=False):
    """Two reads of word 3 (far column only): stored 1 then stored 0."""
    commands = [write(3, 0x8000), read(3), write(3, 0x0000), read(3)]
    times = [1e-6 + k * PERIOD for k in range(4)]
    sae = [times[1] + 10e-9, times[3] + (150e-9 if late else 10e-9)]
    # a stored 1 pulls rblb down, a stored 0 pulls rbl down
    rbl = [(0, VDD), (times[3], VDD), (times[3] + 1e-9, VDD - second_mv / 1000), (times[3] + 200e-9, VDD - second_mv / 1000)]
    rblb = [(0, VDD), (times[1], VDD), (times[1] + 1e-9, VDD - first_mv / 1000), (times[2], VDD - first_mv / 1000),
            (times[2] + 1e-9, VDD)]
    values, log = run(split_deck(commands, times, sae, rbl, rblb), tmp_path)
    return values, log


def test_split_is_the_smaller_in_either_order(tmp_path):
    values, _ = two_reads(60, 90, tmp_path)
    assert values["split_mv"] == pytest.approx(60, abs=1)
    values, _ = two_reads(90, 45, tmp_path)
    assert values["split_mv"] == pytest.approx(45, abs=1)


def test_reversed_split_is_negative(tmp_path):
    # a stored 0 read with rblb below rbl is a wrong-way split
    commands = [write(3, 0x0000), read(3)]
    times = [1e-6, 1e-6 + PERIOD]
    rbl = [(0, VDD)]
    rblb = [(0, VDD), (times[1], VDD), (times[1] + 1e-9, VDD - 0.07)]
    values, _ = run(split_deck(commands, times, [times[1] + 10e-9], rbl, rblb), tmp_path)
    assert values["split_mv"] == pytest.approx(-70, abs=1)


def test_late_sense_enable_gives_no_split(tmp_path):
    values, _ = two_reads(80, 80, tmp_path, late=True)
    assert values["split_mv"] == pytest.approx(0, abs=1e-6)


def access_deck(crossings, missing=None):
    """Reads of 14 then 15 of the checkerboard; dout bit b crosses at crossings[b] after the address."""
    commands = [read(14), read(15, access=True)]
    times = [1e-6, 1e-6 + PERIOD]
    change = times[1] - pattern_gen.SETUP
    found, _ = pattern_gen.measures(commands, times, full=False)
    access = [line for line in found if line.startswith((".meas tran ta_", ".meas tran tq_", ".meas tran tm_", ".meas tran acc_"))]
    lines = ["access test", f".param vdd={VDD}"]
    lines.append(f"va0 a0 0 pwl(0 0 {change:.4e} 0 {change + 1e-9:.4e} {VDD})")
    for bit in range(16):
        start = 0x5555 >> bit & 1
        level = [0, VDD]
        points = f"0 {level[start]}"
        if bit != missing:
            t = change + 0.5e-9 + crossings[bit]
            points += f" {t - 0.5e-9:.4e} {level[start]} {t + 0.5e-9:.4e} {level[1 - start]}"
        lines.append(f"vd{bit} dout{bit} 0 pwl({points})")
    lines += access
    lines.append(f".meas tran access_ns param='1e9*acc_r1'")
    lines += [f".tran 1n {times[1] + PERIOD:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def test_access_is_the_last_bit(tmp_path):
    crossings = [20e-9] * 16
    crossings[5] = 41e-9
    values, _ = run(access_deck(crossings), tmp_path)
    assert values["access_ns"] == pytest.approx(41, abs=0.2)
    crossings[5], crossings[12] = 20e-9, 33e-9
    values, _ = run(access_deck(crossings), tmp_path)
    assert values["access_ns"] == pytest.approx(33, abs=0.2)


def test_access_fails_when_a_bit_does_not_cross(tmp_path):
    values, log = run(access_deck([20e-9] * 16, missing=9), tmp_path)
    assert "tq_r1_9" in log and "failed" in log.lower()


def test_access_read_needs_a_flip_of_every_bit():
    commands = [read(15), read(15, access=True)]
    with pytest.raises(ValueError):
        pattern_gen.measures(commands, [1e-6, 1.2e-6], full=False)
    commands = [read(13), read(15, access=True)]
    with pytest.raises(ValueError):
        pattern_gen.measures(commands, [1e-6, 1.2e-6], full=False)
    with pytest.raises(ValueError):
        pattern_gen.measures([read(15, access=True)], [1e-6], full=False)


def test_inputs_change_one_setup_before_the_edge():
    times = [1e-6, 1.2e-6, 1.4e-6]
    points = pattern_gen.level_points([1, 1, 0], times)
    changes = [t for t, _ in points[1:]]
    assert changes[0] == pytest.approx(times[0] - pattern_gen.SETUP)
    assert changes[2] == pytest.approx(times[2] - pattern_gen.SETUP)
    assert [level for _, level in points] == [0.0, 0.0, 1.0, 1.0, 0.0]


def shadow_reads(commands):
    """(index, word, stored) of every read, with the writes before it applied."""
    shadow = {word: pattern_gen.checkerboard(word) for word in range(pattern_gen.WORDS)}
    reads = []
    for index, command in enumerate(commands):
        if command.ce and command.we:
            shadow[command.addr] = command.din
        elif command.ce:
            reads.append((index, command.addr, shadow[command.addr]))
    return reads


@pytest.mark.parametrize("full", [False, True])
def test_user_sequence_reads_inverse_of_every_word_and_checkerboard_on_the_reduced_array(full):
    reads = shadow_reads(pattern_gen.user_commands(full))
    for word in range(pattern_gen.WORDS):
        seen = [stored for _, address, stored in reads if address == word]
        assert pattern_gen.checkerboard(word) ^ 0xFFFF in seen, word
        if not full:
            assert pattern_gen.checkerboard(word) in seen, word


@pytest.mark.parametrize("full", [False, True])
def test_every_word_is_read_with_the_address_changing(full):
    commands = pattern_gen.user_commands(full)
    changed = set()
    # the address pins start at 0, so the reduced array's first read, of
    # word 0, changes no pin
    for before, command in zip([Command()] + commands, commands):
        if command.ce and not command.we and before.addr != command.addr:
            changed.add(command.addr)
    assert changed == set(range(0 if full else 1, pattern_gen.WORDS))


@pytest.mark.parametrize("full", [False, True])
def test_verifying_reads_are_measured_and_counted(full):
    commands = pattern_gen.user_commands(full)
    cal, user = pattern_gen.edge_times(len(commands))
    verify = pattern_gen.verify_edges(cal)
    assert len(verify) == pattern_gen.WORDS
    # the verifying read ends before ready and the user's first command
    assert verify[-1] < user[0]
    lines, reads = pattern_gen.measures(commands, user, full, verify)
    user_reads = sum(command.ce and not command.we for command in commands)
    assert reads == pattern_gen.WORDS + user_reads
    if not full:
        for word, t in enumerate(verify):
            assert f".meas tran tsae_v{word} when v(xcore.sae)={{vdd/2}} rise=1 td={t * 1e9:.3f}n" in lines


def test_user_sequence_reads_inverse_and_mixed_words_in_the_next_cycle():
    commands = pattern_gen.user_commands()
    checked = set()
    for index, command in enumerate(commands[:-1]):
        following = commands[index + 1]
        if command.we and following.ce and not following.we and following.addr == command.addr:
            checked.add((command.addr, command.din))
    for word in range(pattern_gen.WORDS):
        assert (word, pattern_gen.checkerboard(word) ^ 0xFFFF) in checked, word
    for data in (0xFFFF, 0x0000, 0x00FF, 0xFF00):
        assert (pattern_gen.FAR_ROW, data) in checked


def test_user_sequence_has_mixed_words_on_the_far_row_over_checkerboard_rows():
    commands = pattern_gen.user_commands()
    reads = shadow_reads(commands)
    far = [stored for _, address, stored in reads if address == pattern_gen.FAR_ROW]
    for data in (0xFFFF, 0x0000, 0x00FF, 0xFF00):
        assert data in far
    # every other row still holds the checkerboard or its inverse then
    first_mixed = next(index for index, command in enumerate(commands)
                       if command.we and command.addr == pattern_gen.FAR_ROW and command.din == 0xFFFF)
    rows = {word: pattern_gen.checkerboard(word) for word in range(pattern_gen.WORDS)}
    for command in commands[:first_mixed]:
        if command.ce and command.we:
            rows[command.addr] = command.din
    for word in range(pattern_gen.WORDS - 1):
        assert rows[word] in (pattern_gen.checkerboard(word), pattern_gen.checkerboard(word) ^ 0xFFFF)


def test_user_sequence_has_two_access_reads():
    commands = pattern_gen.user_commands()
    assert sum(command.access for command in commands) == 2
    # measures() refuses an access read whose dout does not flip every bit
    cal, user = pattern_gen.edge_times(len(commands))
    for full in (False, True):
        pattern_gen.measures(commands, user, full)


def test_user_sequence_ends_with_a_checking_edge():
    commands = pattern_gen.user_commands()
    assert not commands[-1].ce and commands[-2].ce


def test_user_commands_start_after_ready():
    cal, user = pattern_gen.edge_times(4)
    released = [edge for edge in cal if edge > pattern_gen.RESET_RELEASE]
    held = [edge for edge in cal if edge < pattern_gen.RESET_RELEASE]
    assert len(held) == pattern_gen.RESET_EDGES
    ready = released[pattern_gen.READY_EDGE - 1]
    assert user[0] - pattern_gen.SETUP > ready
