# ----------------------------------------------------------------------------
# test_plot_replica_delay.py   parser of the replica_delay run log
# ----------------------------------------------------------------------------
import pytest

import plot_replica_delay


def log(codes=range(8), garble=None):
    lines = []
    for code in codes:
        lines.append(f"delay_c{code}_ns = {6.5 + 0.2 * code:g}")
        lines.append(f"split_c{code}_mv = {'x' if code == garble else 456 + 20 * code}")
    return "\n".join(lines) + "\n"


def test_known_log():
    codes, delay, split = plot_replica_delay.figures(log())
    assert codes == list(range(8))
    assert delay[0] == pytest.approx(6.5) and delay[7] == pytest.approx(7.9)
    assert split[3] == pytest.approx(516)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        plot_replica_delay.figures(log(codes=[0, 1, 2, 3, 4, 5, 7]))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        plot_replica_delay.figures(log(garble=4))
