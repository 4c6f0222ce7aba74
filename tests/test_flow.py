"""Tests of the flow bench's report reading."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def make_run(tmp_path, slow, fast, drc, route_log):
    """Lay out a finished run's reports as the flow leaves them."""
    work = tmp_path / "orfs"
    _, reports, logs = flow.stage_folders(work)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slow:
        shutil.copy(CASES / slow, reports / "6_timing_slow.rpt")
    if fast:
        shutil.copy(CASES / fast, reports / "6_timing_fast.rpt")
    if drc is not None:
        if drc:
            shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
        else:
            (reports / "5_route_drc.rpt").write_text("")
    if route_log:
        shutil.copy(CASES / route_log, logs / "5_2_route.log")
    return work


# Corner reports

def test_corner_slacks_of_the_routed_run():
    print("reading the slow and fast reports of a routed run")
    assert flow.corner_slacks(CASES / "flow_timing_slow.rpt", "slow") == {"setup": 11.9508, "hold": 0.347}
    assert flow.corner_slacks(CASES / "flow_timing_fast.rpt", "fast") == {"setup": 12.2743, "hold": 0.147}


def test_corner_slacks_keep_their_sign():
    print("reading negative slacks")
    assert flow.corner_slacks(CASES / "flow_timing_tight_slow.rpt", "slow") == {"setup": 2.5, "hold": -0.0125}
    assert flow.corner_slacks(CASES / "flow_timing_tight_fast.rpt", "fast") == {"setup": -0.25, "hold": 0.03}


def test_report_of_the_other_corner_fails():
    print("reading the slow report as the fast one")
    with pytest.raises(flow.FlowError, match="not the report of the fast corner"):
        flow.corner_slacks(CASES / "flow_timing_slow.rpt", "fast")


def test_missing_corner_report_fails(tmp_path):
    print("reading a report that is not there")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.corner_slacks(tmp_path / "6_timing_slow.rpt", "slow")


def test_garbled_corner_report_fails():
    print("reading a report cut in its hold line")
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.corner_slacks(CASES / "flow_timing_garbled.rpt", "fast")


def test_unconstrained_corner_report_fails():
    print("reading a report with no timed path")
    with pytest.raises(flow.FlowError, match="no path is timed"):
        flow.corner_slacks(CASES / "flow_timing_unconstrained.rpt", "fast")


# Worst over the corners

def test_worst_slacks_in_both_orders():
    print("picking the worst of unequal slacks, each corner worse once")
    slow_worse = {"slow": {"setup": 1.0, "hold": 0.4}, "fast": {"setup": 3.0, "hold": 0.2}}
    fast_worse = {"slow": {"setup": 3.0, "hold": 0.2}, "fast": {"setup": 1.0, "hold": 0.4}}
    assert flow.worst_slacks(slow_worse) == {"setup": 1.0, "hold": 0.2}
    assert flow.worst_slacks(fast_worse) == {"setup": 1.0, "hold": 0.2}
    assert flow.worst_slacks(dict(reversed(list(slow_worse.items())))) == {"setup": 1.0, "hold": 0.2}


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# Route reports

def test_drc_report_counts():
    print("counting detailed-route violations")
    assert flow.drc_violations(CASES / "flow_drc_three.rpt") == 3


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="no violation entry"):
        flow.drc_violations(CASES / "flow_drc_garbled.rpt")


def test_antenna_count_is_the_last_check():
    print("reading the router's last antenna check")
    assert flow.antenna_violations(CASES / "flow_route_antenna.log") == 1
    assert flow.antenna_violations(CASES / "flow_route_clean.log") == 0


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(CASES / "flow_route_cut.log")


# Figures of a whole run

def test_figures_of_a_clean_run(tmp_path):
    print("reading every report of a clean run")
    work = make_run(tmp_path, "flow_timing_slow.rpt", "flow_timing_fast.rpt", "", "flow_route_clean.log")
    assert flow.flow_figures(work) == {"setup_slack_ns": 11.9508, "hold_slack_ns": 0.147, "route_violations": 0}


def test_figures_of_a_failing_run(tmp_path):
    print("reading every report of a run that misses slack and routing")
    work = make_run(tmp_path, "flow_timing_tight_slow.rpt", "flow_timing_tight_fast.rpt", "flow_drc_three.rpt",
                    "flow_route_antenna.log")
    assert flow.flow_figures(work) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.0125, "route_violations": 4}


@pytest.mark.parametrize("missing", ["slow", "fast", "drc", "route_log"])
def test_figures_with_a_missing_report_fail(tmp_path, missing):
    print(f"reading a run without its {missing} report")
    files = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_fast.rpt", "drc": "", "route_log": "flow_route_clean.log"}
    files[missing] = None
    work = make_run(tmp_path, **files)
    with pytest.raises(flow.FlowError):
        flow.flow_figures(work)


def test_bench_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "=" not in capsys.readouterr().out
