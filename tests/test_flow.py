# ----------------------------------------------------------------------------
# test_flow.py  tests of the flow bench's report parsers
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = bench("flow")


def sta_log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_violations_known_answers():
    assert flow.route_violations(CASES / "route_clean.json") == 0
    # the final count, not the first iteration's 41
    assert flow.route_violations(CASES / "route_three.json") == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_count_as_text.json", "route_garbled.json",
                                  "route_missing.json"])
def test_route_violations_bad_report_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(CASES / name)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_corner_slacks_known_answers():
    assert flow.corner_slacks(sta_log("sta_slow.log"), "slow") == {"setup": 0.7332, "hold": 7.7276}
    assert flow.corner_slacks(sta_log("sta_fast.log"), "fast") == {"setup": 3.0654, "hold": 6.5652}


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_garbled.log", "sta_unannotated.log",
                                  "sta_time_ps.log", "sta_unconstrained.log", "sta_infinite.log"])
def test_corner_slacks_bad_log_fails(name):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(sta_log(name), "slow")


def test_corner_slacks_empty_log_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks("", "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_in_both_orders(order):
    # setup worst at slow, hold worst at fast, then the other way round
    first = {"slow": {"setup": 1.0, "hold": 7.0}, "fast": {"setup": 3.0, "hold": 6.0}}
    second = {"slow": {"setup": 3.0, "hold": 6.0}, "fast": {"setup": 1.0, "hold": 7.0}}
    for slacks in (first, second):
        ordered = {corner: slacks[corner] for corner in order}
        assert flow.worst_slacks(ordered) == {"setup": 1.0, "hold": 6.0}


def test_worst_slacks_keeps_sign():
    slacks = {"slow": {"setup": -0.2, "hold": 0.3}, "fast": {"setup": 0.1, "hold": -0.05}}
    assert flow.worst_slacks(slacks) == {"setup": -0.2, "hold": -0.05}


def test_worst_slacks_missing_corner_fails():
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks({"slow": {"setup": 1.0, "hold": 7.0}})


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------

def run_folder(tmp_path, corners=("slow", "fast")):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    for corner in corners:
        shutil.copy(CASES / f"sta_{corner}.log", tmp_path / f"sta_{corner}.log")
    return tmp_path


def test_figures_of_a_run(tmp_path):
    results = flow.figures(run_folder(tmp_path))
    assert results["route_violations"] == 0
    assert results["setup_slack_ns"] == pytest.approx(0.7332)
    assert results["hold_slack_ns"] == pytest.approx(6.5652)


def test_figures_missing_corner_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.figures(run_folder(tmp_path, corners=("slow",)))


def test_figures_missing_route_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "logs" / flow.DESIGN / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowReportError):
        flow.figures(folder)
