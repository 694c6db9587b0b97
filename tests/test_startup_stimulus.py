# ----------------------------------------------------------------------------
# test_startup_stimulus.py     start-up bench timeline and checks
# ----------------------------------------------------------------------------
import re

import pytest

import startup_gen
from stimulus import START_PERIOD


def meas_times(text, prefix):
    return [float(match[1]) * 1e-9 for match in re.finditer(rf"\.meas tran {prefix}\S* find v\([^)]*\) at=([\d.]+)n", text)]


def test_user_clock_follows_the_start_up_clock():
    release, start, user = startup_gen.timeline(startup_gen.BYPASS_EDGES)
    assert start[1] - start[0] == pytest.approx(START_PERIOD)
    assert user[1] - user[0] == pytest.approx(200e-9)
    assert start[0] < release < start[startup_gen.RESET_EDGES]
    assert user[0] - start[-1] == pytest.approx(START_PERIOD)


def test_calibration_waits_past_the_111th_edge():
    release, start, _ = startup_gen.timeline(startup_gen.CALIBRATION_EDGES)
    after_release = [t for t in start if t > release]
    assert len(after_release) > 111


def test_state_is_checked_before_the_first_user_edge():
    _, text = startup_gen.stimulus(True)
    _, _, user = startup_gen.timeline(startup_gen.BYPASS_EDGES)
    for t in meas_times(text, "ready_v") + meas_times(text, "sel_v") + meas_times(text, "code"):
        assert user[0] - 20e-9 < t < user[0]


def test_reads_expect_the_kept_and_written_words():
    # the kept far-row word, the written word, then the load row with its far bit
    expected = [0xAAAA, None, 0x0FF0, 0x5555]
    _, text = startup_gen.stimulus(True)
    for index, word in enumerate(expected):
        if word is None:
            assert f"q{index}_0 " not in text
            continue
        for bit in range(16):
            sign = "<" if word >> bit & 1 else ">"
            assert f"(q{index}_{bit} {sign} vdd/2)" in text


def test_bypass_code_and_twin_code_are_compared():
    _, bypass = startup_gen.stimulus(True)
    _, calibration = startup_gen.stimulus(False)
    assert f"({startup_gen.BYPASS_CODE} != code)" in bypass
    assert "(twin_code != code)" in calibration
    assert "twin_ready < vdd/2" in calibration and "twin" not in bypass


def test_a_last_read_after_the_run_fails(monkeypatch):
    monkeypatch.setattr(startup_gen, "USER_PERIOD", 10e-9)
    with pytest.raises(ValueError):
        startup_gen.stimulus(True)
