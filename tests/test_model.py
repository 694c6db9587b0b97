# ----------------------------------------------------------------------------
# test_model.py                the read model and its bench's decks
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench                                    # noqa: E402
import read_model                               # noqa: E402
from read_model import ReadBlocks               # noqa: E402

# made-up figures of a plausible order: 1 fC from the bitline at code 0 and
# 1 fC more a code, 25 fF of bitline
TYPICAL = ReadBlocks(vdd=0.8, c_bl=25e-15, q_cell0=1e-15, q_step=1e-15, sigma_os=5e-3, sigma_i=0.1)


def test_split_is_the_cell_charge_on_the_bitline():
    for code in read_model.CODES:
        q = 1e-15 * (1 + code)
        assert read_model.charge(TYPICAL, code) == pytest.approx(q)
        assert read_model.split(TYPICAL, code) == pytest.approx(q / 25e-15)


def test_split_rises_by_the_same_step_each_code():
    steps = [read_model.split(TYPICAL, k + 1) - read_model.split(TYPICAL, k) for k in range(7)]
    assert steps == pytest.approx([40e-3] * 7)


def test_codes_outside_0_to_7_are_refused():
    for code in (-1, 8):
        with pytest.raises(ValueError):
            read_model.split(TYPICAL, code)


def test_bit_error_rate_is_the_gaussian_tail_of_the_split():
    s = read_model.split(TYPICAL, 0)
    sigma = math.hypot(5e-3, 0.1 * s)
    assert read_model.bit_error_rate(TYPICAL, 0) == pytest.approx(0.5 * math.erfc(s / sigma / math.sqrt(2)))


def test_bit_error_rate_falls_with_the_code():
    rates = [read_model.bit_error_rate(TYPICAL, code) for code in read_model.CODES]
    assert all(later < earlier for earlier, later in zip(rates, rates[1:]))


def test_no_spread_reads_without_error():
    quiet = ReadBlocks(vdd=0.8, c_bl=25e-15, q_cell0=1e-15, q_step=1e-15)
    assert read_model.bit_error_rate(quiet, 0) == 0


def test_calibration_adds_one_code_to_the_least_passing_one():
    # 48 mV at code 0 against 5 mV offset passes at once
    assert read_model.calibrated_code(TYPICAL, bits=256) == 1
    weak = ReadBlocks(vdd=0.8, c_bl=25e-15, q_cell0=0.1e-15, q_step=0.1e-15, sigma_os=5e-3)
    code = read_model.calibrated_code(weak, bits=256)
    least = code - 1
    assert read_model.bit_error_rate(weak, least) < read_model.bit_error_rate(weak, least - 1)


def test_calibration_fails_when_no_code_reads():
    dead = ReadBlocks(vdd=0.8, c_bl=25e-15, q_cell0=1e-19, q_step=1e-19, sigma_os=5e-3)
    assert read_model.calibrated_code(dead, bits=256) is None


def test_blocks_refuse_figures_that_cannot_be():
    with pytest.raises(ValueError):
        ReadBlocks(vdd=0.8, c_bl=0, q_cell0=1e-15, q_step=1e-15)
    with pytest.raises(ValueError):
        ReadBlocks(vdd=0.8, c_bl=25e-15, q_cell0=1e-15, q_step=-1e-15)


def test_line_fit_recovers_a_straight_line():
    charges = {code: 2e-15 + code * 0.7e-15 for code in read_model.CODES}
    q0, step = read_model.line_fit(charges)
    assert q0 == pytest.approx(2e-15)
    assert step == pytest.approx(0.7e-15)


def test_line_fit_needs_two_codes():
    with pytest.raises(ValueError):
        read_model.line_fit({1: 2e-15})


def test_error_pct():
    assert read_model.error_pct(46, 50) == pytest.approx(8)
    assert read_model.error_pct(54, 50) == pytest.approx(8)
    with pytest.raises(ValueError):
        read_model.error_pct(1, 0)


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------
def test_reference_deck_reads_the_far_row_at_the_reference_code_with_absolute_includes():
    body = bench.reference_body()
    includes = [line.split()[1] for line in body.splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).exists() for path in includes)
    assert ".end" not in body.split()
    assert f"s_k{bench.REFERENCE_CODE}_15" in body
    assert "_k0" not in body and "_k7" not in body


def test_read_path_deck_unchanged_by_the_code_argument():
    import read_path_gen
    assert read_path_gen.deck() == (ROOT / "benches" / "read_path.sp").read_text()


def test_charge_run_holds_a_row_and_timing_chain_a_code_up_to_sense_enable():
    body = bench.charge_body(0.8)
    for code in read_model.CODES:
        assert f"xdel{code} rrwl{code} " in body and f"xfoot{code} foot{code} x{code} " in body
        assert sum(line.startswith(f"xl{code}_") for line in body.splitlines()) == 16
        assert f"meas tran q{code} integ i(vbl{code}) " in body and f"to=$&tsae{code}" in body
    assert "v(sae7)=0.400000" in body
    assert body.splitlines()[-1] == ".endc"


def test_bench_fails_without_signoff(monkeypatch):
    for key in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert bench.main() == 1
