# ----------------------------------------------------------------------------
# test_tolerance_window.py     crossings and raw files of the window check
# ----------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

import tolerance_window


def test_crossings_are_interpolated_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.8, 0.8, 0.0, 0.0])
    assert tolerance_window.crossings(time, value, 0.4) == pytest.approx([0.5, 2.5])


def test_no_crossing_gives_none():
    time = np.linspace(0, 1, 5)
    assert len(tolerance_window.crossings(time, np.zeros(5), 0.4)) == 0


def test_ascii_raw_file_is_read(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset filetype=ascii\n")
    deck = "raw test\nv1 a 0 pwl(0 0 1n 0.8)\nr1 a 0 1k\n.tran 0.1n 1n\n.end\n"
    (tmp_path / "t.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "-r", "t.raw", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    names, values = tolerance_window.read_raw(tmp_path / "t.raw")
    assert names[0] == "time" and "v(a)" in names
    column = names.index("v(a)")
    assert values[-1, 0] == pytest.approx(1e-9)
    assert values[-1, column] == pytest.approx(0.8)
