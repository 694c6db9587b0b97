# ----------------------------------------------------------------------------
# test_controller_cycles.py    calibration length agrees with the benches
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from conftest import icarus_image

import pattern_gen

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    return icarus_image(tmp_path_factory, "tests/ctrl_cycles_tb.sv")


def calibrate(image, first_pass):
    done = subprocess.run(["vvp", "-n", str(image), f"+first_pass={first_pass}"], capture_output=True, text=True,
                          check=True, timeout=60)
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}


@pytest.mark.parametrize("first_pass, code, fail", [(0, 1, 0), (3, 4, 0), (6, 7, 0), (7, 7, 0), (8, 7, 1)])
def test_code_is_first_pass_plus_one(simulation, first_pass, code, fail):
    result = calibrate(simulation, first_pass)
    assert (result["code"], result["cal_fail"]) == (code, fail)


def test_ready_edge_matches_the_pattern_bench(simulation):
    for first_pass in (0, 5, 8):
        assert calibrate(simulation, first_pass)["ready_edge"] == pattern_gen.READY_EDGE


def test_verify_edge_matches_the_pattern_bench(simulation):
    for first_pass in (0, 5, 8):
        assert calibrate(simulation, first_pass)["verify_edge"] == pattern_gen.VERIFY_EDGE
