# ----------------------------------------------------------------------------
# test_flow_figures.py         flow reports into route and slack figures
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

import flow_figures as figures

CASE = Path(__file__).resolve().parent / "cases" / "flow"
ROUTE_JSON = Path("logs") / figures.STAGE / "5_2_route.json"
DRC_REPORT = Path("reports") / figures.STAGE / "5_route_drc.rpt"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Known run
# ----------------------------------------------------------------------------
def test_known_run_gives_its_figures():
    values = figures.figures(CASE)
    assert values["route_violations"] == 2
    assert values["antenna_nets"] == 1
    assert values["setup_slack_slow_ns"] == pytest.approx(42.370)
    assert values["hold_slack_slow_ns"] == pytest.approx(1.850)
    assert values["setup_slack_fast_ns"] == pytest.approx(57.573)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.100)
    assert values["cpu_s"] == pytest.approx(159.75)


def test_path_slacks_are_not_taken_for_the_worst():
    setup, hold = figures.read_slack(CASE / "slack_fast.rpt")
    assert (setup, hold) == (pytest.approx(57.573), pytest.approx(0.100))
    assert setup != pytest.approx(59.333)


def test_negative_slack_keeps_its_sign(work):
    edit(work / "slack_fast.rpt", "worst slack min 0.100", "worst slack min -0.250")
    assert figures.figures(work)["hold_slack_fast_ns"] == pytest.approx(-0.250)


def test_main_prints_figures(capsys):
    assert figures.main(["flow_figures.py", str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_slow_ns = 42.370" in lines
    assert "hold_slack_fast_ns = 0.100" in lines


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["slack_slow.rpt", "slack_fast.rpt", "flow.time",
                                  str(ROUTE_JSON), str(DRC_REPORT)])
def test_missing_report_fails(work, name, capsys):
    (work / name).unlink()
    with pytest.raises(figures.ReportError, match="missing"):
        figures.figures(work)
    assert figures.main(["flow_figures.py", str(work)]) == 1
    assert "route_violations" not in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("worst slack min 1.850", "worst slack min INF"),
    ("worst slack min 1.850", "worst slack min nan"),
    ("worst slack max 42.370", "worst slack max 42.3x"),
    ("worst slack max 42.370\n", ""),
    ("worst slack min 1.850", "worst slack min 1.850\nworst slack min 0.700"),
])
def test_garbled_slack_fails(work, old, new):
    edit(work / "slack_slow.rpt", old, new)
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_garbled_route_metric_fails(work):
    edit(work / ROUTE_JSON, '"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": 2')
    with pytest.raises(figures.ReportError, match="garbled"):
        figures.figures(work)


def test_route_metric_without_count_fails(work):
    edit(work / ROUTE_JSON, '"detailedroute__route__drc_errors": 2,', "")
    with pytest.raises(figures.ReportError, match="no count"):
        figures.figures(work)


def test_route_metric_and_report_must_agree(work):
    (work / DRC_REPORT).write_text("")
    with pytest.raises(figures.ReportError, match="lists 0 violations"):
        figures.figures(work)


def test_garbled_time_record_fails(work):
    (work / "flow.time").write_text("Command terminated by signal 9\n")
    with pytest.raises(figures.ReportError):
        figures.figures(work)
