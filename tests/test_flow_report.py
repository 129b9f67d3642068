import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from devtick import flow_report
from devtick.flow_report import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "flow_known"
LOGS = Path("logs/sky130hd/devtick_trim/base")
REPORTS = Path("reports/sky130hd/devtick_trim/base")


def work_dir(tmp_path, slack_case=None, final_ws=None):
    """A copy of the known flow run, with another slack report and the final metrics' worst slack to match."""
    work = tmp_path / "flow"
    shutil.copytree(KNOWN, work)
    if slack_case is not None:
        shutil.copy(CASES / slack_case, work / REPORTS / "6_corner_slack.rpt")
    if final_ws is not None:
        path = work / LOGS / "6_report.json"
        data = json.loads(path.read_text())
        data["finish__timing__setup__ws"], data["finish__timing__hold__ws"] = final_ws
        path.write_text(json.dumps(data))
    return work


def edit_metrics(work, name, **changes):
    path = work / LOGS / name
    data = json.loads(path.read_text())
    data.update(changes)
    path.write_text(json.dumps(data))


def run_cli(work):
    return subprocess.run([sys.executable, "-m", "devtick.flow_report", str(work)],
                          cwd=ROOT, capture_output=True, text=True)


def test_known_answer():
    result = flow_report.figures(KNOWN)
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(11.005)
    assert result["hold_slack_ns"] == pytest.approx(0.1409)
    # stdcells less the well taps; fill cells are outside the stdcell totals
    assert result["area_um2"] == pytest.approx(7420.87 - 281.52)
    assert result["cells"] == 869 - 225
    assert result["hold_slack_slow_ns"] == pytest.approx(0.4024)
    assert result["setup_slack_fast_ns"] == pytest.approx(17.4147)


def test_known_answer_printed():
    done = run_cli(KNOWN)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:5] == [
        "route_violations = 0",
        "setup_slack_ns = 11.0050",
        "hold_slack_ns = 0.1409",
        "area_um2 = 7139.35",
        "cells = 644",
    ]
    assert "hold_slack_fast_ns = 0.1409" in lines


def test_worst_is_slow(tmp_path):
    result = flow_report.figures(work_dir(tmp_path, "flow_slow_worse.rpt", (3.25, 0.08)))
    assert result["setup_slack_ns"] == pytest.approx(3.25)
    assert result["hold_slack_ns"] == pytest.approx(0.08)


def test_worst_is_fast(tmp_path):
    result = flow_report.figures(work_dir(tmp_path, "flow_fast_worse.rpt", (2.75, 0.03)))
    assert result["setup_slack_ns"] == pytest.approx(2.75)
    assert result["hold_slack_ns"] == pytest.approx(0.03)


def test_negative_slack_stays_negative(tmp_path):
    work = work_dir(tmp_path, "flow_negative.rpt", (-1.2345, -0.042))
    result = flow_report.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(-1.2345)
    assert result["hold_slack_ns"] == pytest.approx(-0.042)
    done = run_cli(work)
    assert done.returncode == 0, done.stderr
    assert "setup_slack_ns = -1.2345" in done.stdout.splitlines()
    assert "hold_slack_ns = -0.0420" in done.stdout.splitlines()


def test_route_violations_counted(tmp_path):
    work = work_dir(tmp_path)
    path = work / LOGS / "5_2_route.json"
    data = json.loads(path.read_text())
    data["detailedroute__route__drc_errors"] = 7
    path.write_text(json.dumps(data))
    assert flow_report.figures(work)["route_violations"] == 7


@pytest.mark.parametrize("case, says", [
    ("flow_garbled.rpt", "is not a number"),
    ("flow_no_fast_hold.rpt", "no hold slack for the fast corner"),
    ("flow_unconstrained.rpt", "no constrained path"),
    ("flow_fast_unconstrained.rpt", "fast setup slack 1000000000000000019884624838656.0000 means no constrained path"),
    ("flow_slow_hold_unconstrained.rpt", "slow hold slack 1000000000000000019884624838656.0000 means no constrained path"),
    ("flow_repeated.rpt", ":6: slow hold given twice"),
    ("flow_unknown_corner.rpt", ":5: unknown corner 'typ'"),
])
def test_bad_slack_report_fails(tmp_path, case, says):
    work = work_dir(tmp_path, case)
    with pytest.raises(FlowReportError, match=says):
        flow_report.figures(work)
    done = run_cli(work)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


def test_unparsable_line_fails(tmp_path):
    work = work_dir(tmp_path)
    path = work / REPORTS / "6_corner_slack.rpt"
    path.write_text(path.read_text() + "worst slack max 11.00\n")
    with pytest.raises(FlowReportError, match="can't parse"):
        flow_report.figures(work)


@pytest.mark.parametrize("missing", [
    LOGS / "5_2_route.json",
    LOGS / "6_report.json",
    REPORTS / "6_corner_slack.rpt",
])
def test_missing_report_fails(tmp_path, missing):
    work = work_dir(tmp_path)
    (work / missing).unlink()
    done = run_cli(work)
    assert done.returncode != 0
    assert "missing" in done.stderr and missing.name in done.stderr


def test_missing_figure_fails(tmp_path):
    work = work_dir(tmp_path)
    path = work / LOGS / "5_2_route.json"
    data = json.loads(path.read_text())
    del data["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(data))
    with pytest.raises(FlowReportError, match="no detailedroute__route__drc_errors"):
        flow_report.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = work_dir(tmp_path)
    (work / LOGS / "6_report.json").write_text('{"finish__timing__setup__ws": 11.0,')
    with pytest.raises(FlowReportError, match="not readable as JSON"):
        flow_report.figures(work)


def test_stale_report_fails(tmp_path):
    # a slack report that the final metrics don't bear out, e.g. left from another run
    work = work_dir(tmp_path, "flow_slow_worse.rpt")
    with pytest.raises(FlowReportError, match="disagrees"):
        flow_report.figures(work)


@pytest.mark.parametrize("setup, hold, agrees", [
    (11.005 + 0.0015, 0.140913, True),
    (11.005 - 0.0015, 0.1409 + 0.0015, True),
    (11.005 + 0.003, 0.140913, False),
    (11.005 - 0.003, 0.140913, False),
    (11.005, 0.1409 + 0.003, False),
    (11.005, 0.1409 - 0.003, False),
])
def test_report_and_metrics_agree_within_2_ps(tmp_path, setup, hold, agrees):
    # the report's four decimals against the metrics' own rounding, and no more
    work = work_dir(tmp_path, final_ws=(setup, hold))
    if agrees:
        assert flow_report.figures(work)["setup_slack_ns"] == pytest.approx(11.005)
    else:
        with pytest.raises(FlowReportError, match="disagrees"):
            flow_report.figures(work)


@pytest.mark.parametrize("violations, shown", [(-1, "-1.0"), (2.5, "2.5")])
def test_route_violations_must_be_a_count(tmp_path, violations, shown):
    work = work_dir(tmp_path)
    edit_metrics(work, "5_2_route.json", detailedroute__route__drc_errors=violations)
    with pytest.raises(FlowReportError, match=f"detailedroute__route__drc_errors is {shown}, not a count"):
        flow_report.figures(work)


@pytest.mark.parametrize("changes, says", [
    ({"finish__design__instance__count__stdcell": 869.5}, "cell count 644.5 is not whole"),
    ({"finish__design__instance__count__class:tap_cell": 869}, "no logic cells left"),
    ({"finish__design__instance__area__class:tap_cell": 7420.87}, "no logic cells left"),
    ({"finish__design__instance__count__stdcell": 200}, "no logic cells left"),
])
def test_logic_cells_must_be_left(tmp_path, changes, says):
    work = work_dir(tmp_path)
    edit_metrics(work, "6_report.json", **changes)
    with pytest.raises(FlowReportError, match=says):
        flow_report.figures(work)
