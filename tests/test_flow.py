import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "benches", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
CASES = Path(ROOT, "tests", "cases")

LAID_OUT = {
    "logs/sky130hd/sequencer/base/5_2_route.json": "flow_route_metrics.json",
    "logs/sky130hd/sequencer/base/6_report.json": "flow_final_metrics.json",
    "logs/sky130hd/sequencer/base/6_report.log": "flow_report.log",
    "reports/sky130hd/sequencer/base/5_route_drc.rpt": "flow_drc.rpt",
}


def read_case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path):
    """A work folder laid out as the flow writes it, with the project's cases as reports."""
    for target, name in LAID_OUT.items():
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, path)
    (tmp_path / "results/sky130hd/sequencer/base").mkdir(parents=True)
    return tmp_path


# Timing logs

def test_slack_of_one_corner():
    assert flow.read_timing(read_case("flow_timing_slow.log"), "slow") == (2482.3438, 1.5139)
    assert flow.read_timing(read_case("flow_timing_fast.log"), "fast") == (2498.3711, 0.1480)


def test_negative_slack_stays_negative():
    setup, hold = flow.read_timing(read_case("flow_timing_negative.log"), "slow")
    assert setup == -0.4213
    assert hold == -0.0275


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    # slow is worse in setup and fast in hold, so each order has one worst first and one second
    texts = {"slow": read_case("flow_timing_slow.log"), "fast": read_case("flow_timing_fast.log")}
    figures = flow.timing_figures({corner: texts[corner] for corner in order})
    assert figures["setup_slack_ns"] == 2482.3438
    assert figures["hold_slack_ns"] == 0.1480
    assert figures["setup_slack_fast_ns"] == 2498.3711
    assert figures["hold_slack_slow_ns"] == 1.5139


def test_negative_corner_is_the_worst():
    figures = flow.timing_figures({"fast": read_case("flow_timing_fast.log"),
                                   "slow": read_case("flow_timing_negative.log")})
    assert figures["setup_slack_ns"] == -0.4213
    assert figures["hold_slack_ns"] == -0.0275


def test_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.read_timing(read_case("flow_timing_garbled.log"), "fast")


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.read_timing(read_case("flow_timing_no_hold.log"), "slow")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_timing(read_case("flow_timing_unconstrained.log"), "fast")


def test_log_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="corner slow"):
        flow.read_timing(read_case("flow_timing_slow.log"), "fast")


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing("", "slow")
    with pytest.raises(flow.FlowError):
        flow.timing_figures({})


def test_routing_counts():
    assert flow.read_routing(read_case("flow_timing_negative.log")) == {"antenna_nets": 2, "unrouted_nets": 1}


def test_missing_routing_count_fails():
    with pytest.raises(flow.FlowError, match="unrouted_nets"):
        flow.read_routing("routing antenna_nets 0\n")


def test_garbled_routing_line_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.read_routing("routing antenna_nets none\nrouting unrouted_nets 0\n")


# Liberty views of the final report

def test_liberty_views_by_corner():
    corners = flow.liberty_corners(read_case("flow_report.log"))
    assert corners["slow"].endswith("sky130_fd_sc_hd__ss_n40C_1v28.lib")
    assert corners["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_one_corner_only_fails():
    text = "read_liberty -corner slow /pdk/slow.lib\n"
    with pytest.raises(flow.FlowError, match="timed corners"):
        flow.liberty_corners(text)


def test_liberty_without_corner_fails():
    with pytest.raises(flow.FlowError, match="unexpected"):
        flow.liberty_corners("read_liberty /pdk/typical.lib\n")


# Routed violations

def test_drc_markers_counted():
    assert flow.count_drc(read_case("flow_drc.rpt")) == 3
    assert flow.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.count_drc(read_case("flow_drc_garbled.rpt"))


def test_violations_by_kind():
    routing = [flow.read_routing(read_case("flow_timing_fast.log")),
               flow.read_routing(read_case("flow_timing_negative.log"))]
    violations = flow.routed_violations(
        flow.read_json(CASES / "flow_route_metrics.json"),
        flow.read_json(CASES / "flow_final_metrics.json"),
        read_case("flow_drc.rpt"), routing)
    assert violations == {"drc_violations": 3, "antenna_violations": 2,
                          "unrouted_nets": 1, "electrical_violations": 3}


def test_drc_report_that_disagrees_with_the_metrics_fails():
    routing = [flow.read_routing(read_case("flow_timing_fast.log"))]
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.routed_violations(flow.read_json(CASES / "flow_route_metrics.json"),
                               flow.read_json(CASES / "flow_final_metrics.json"), "", routing)


@pytest.mark.parametrize("key", ["finish__timing__drv__max_slew", "finish__timing__drv__max_fanout"])
def test_missing_metric_fails(key):
    final = flow.read_json(CASES / "flow_final_metrics.json")
    del final[key]
    routing = [flow.read_routing(read_case("flow_timing_fast.log"))]
    with pytest.raises(flow.FlowError, match=key):
        flow.routed_violations(flow.read_json(CASES / "flow_route_metrics.json"), final,
                               read_case("flow_drc.rpt"), routing)


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True])
def test_metric_that_is_no_count_fails(value):
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.metric({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors", "case")


# Whole read of a work folder

def test_figures_of_a_work_folder(tmp_path):
    folders = flow.stage_folders(work_folder(tmp_path))
    logs = {"slow": read_case("flow_timing_negative.log"), "fast": read_case("flow_timing_fast.log")}
    figures = flow.flow_figures(folders, logs)
    assert figures["setup_slack_ns"] == -0.4213
    assert figures["hold_slack_ns"] == -0.0275
    assert figures["violations"] == 9


@pytest.mark.parametrize("target", sorted(LAID_OUT))
def test_missing_report_fails(tmp_path, target):
    work = work_folder(tmp_path)
    (work / target).unlink()
    logs = {"slow": read_case("flow_timing_slow.log"), "fast": read_case("flow_timing_fast.log")}
    with pytest.raises(flow.FlowError):
        folders = flow.stage_folders(work)
        flow.liberty_corners(flow.read_text(folders["logs"] / "6_report.log"))
        flow.flow_figures(folders, logs)


def test_missing_results_folder_fails(tmp_path):
    work = work_folder(tmp_path)
    shutil.rmtree(work / "results")
    with pytest.raises(flow.FlowError, match="results"):
        flow.stage_folders(work)


def test_metrics_that_are_not_json_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_json(path)


def test_bench_fails_when_the_flow_cannot_start():
    # run.sh stops on the missing FLOW_HOME before it touches build/flow
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(["/usr/bin/python3", os.path.join(ROOT, "benches", "flow.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "run.sh exited" in result.stderr
