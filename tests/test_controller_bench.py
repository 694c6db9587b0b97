# ----------------------------------------------------------------------------
# test_controller_bench.py     error profiles of the controller testbench
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from conftest import icarus_image

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/controller"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return icarus_image(tmp_path_factory, "benches/controller_bench.sv")


def run(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60,
                          cwd=ROOT)


def profile_case(done):
    found = re.search(r"(?m)^case profile: code (\d), cal_fail (\d), ready on edge (\d+)", done.stdout)
    assert found, done.stdout
    return tuple(int(value) for value in found.groups())


def failures(done):
    return int(re.search(r"(?m)^failures = (\d+)$", done.stdout).group(1))


@pytest.mark.parametrize("table, code, fail", [("first_pass_0.txt", 1, 0), ("first_pass_3.txt", 4, 0),
                                               ("first_pass_6.txt", 7, 0), ("first_pass_7.txt", 7, 0),
                                               ("no_pass.txt", 7, 1)])
def test_known_profiles(bench, table, code, fail):
    done = run(bench, f"+profile={CASES / table}")
    assert done.returncode == 0
    assert profile_case(done) == (code, fail, 111)
    assert failures(done) == 0


def test_missing_margin_is_counted(tmp_path):
    rtl = (ROOT / "rtl/sunretainsram_ctrl.sv").read_text()
    assert "next_low[2:0] + 3'd1" in rtl
    (tmp_path / "no_margin.sv").write_text(rtl.replace("next_low[2:0] + 3'd1", "next_low[2:0]"))
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/controller_bench.sv"),
                    str(tmp_path / "no_margin.sv")], check=True, capture_output=True)
    done = run(image, f"+profile={CASES / 'first_pass_3.txt'}")
    assert done.returncode == 0
    assert profile_case(done)[:2] == (3, 0)
    assert "miss: profile: code 3, the search and margin give 4" in done.stdout
    assert failures(done) >= 2


@pytest.mark.parametrize("text", [
    "0 1\n1 1\n2 0\n3 0\n4 0\n5 0\n6 0\n",           # code 7 missing
    "0 1\n1 1\n2 0\n2 0\n3 0\n4 0\n5 0\n6 0\n7 0\n",  # code 2 twice
    "0 1\n1 1\n2 0\n3 0\n4 0\n5 0\n6 0\n7 1.5\n",     # rate above 1
    "0 1\n1 1\n2 0\n3 zero\n4 0\n5 0\n6 0\n7 0\n",    # rate unreadable
    "0 1\n1 1\n2 0\n3 0\n4 0\n5 0\n6 0\n8 0\n",       # code out of range
    "",
])
def test_garbled_profile_fails(bench, tmp_path, text):
    table = tmp_path / "garbled.txt"
    table.write_text(text)
    done = run(bench, f"+profile={table}")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_missing_profile_fails(bench, tmp_path):
    done = run(bench, f"+profile={tmp_path / 'absent.txt'}")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_no_profile_fails(bench):
    done = run(bench)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_profile_list_names_every_table():
    listed = {line.split()[1] for line in (CASES / "profiles.list").read_text().splitlines()
              if line.strip() and not line.startswith("#")}
    tables = {f"tests/cases/controller/{path.name}" for path in CASES.glob("*.txt")}
    assert listed == tables
